import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_figures
from post import trim

ROOT = Path(__file__).resolve().parents[1]


def deck(header, netlist, temperatures=None, drop=()):
    """The trim deck behind a header and cell netlists.

    temperatures replaces the deck's own list, and lines naming a file in
    drop are left out, for a netlist that already defines that cell.
    """
    body = (ROOT / "benches" / "trim.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    for line in body[1:]:
        if any(name in line for name in drop):
            continue
        if temperatures is not None and line.strip().startswith("foreach celsius"):
            line = "foreach celsius " + " ".join(f"{temp:g}" for temp in temperatures)
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    # Sign-off's netlist already holds hoist_core, extracted or schematic.
    netlist = deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], drop=("design/hoist_core.spice",))
    (folder / "trim_run.sp").write_text(netlist)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    log = folder / "trim_run.log"
    with log.open("w") as output:
        result = subprocess.run(["ngspice", "-b", "trim_run.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text:
        print(f"trim.py: ngspice failed, see {log}", file=sys.stderr)
        return 1
    try:
        trim(read_figures(text))
    except MeasureError as failure:
        print(f"trim.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
