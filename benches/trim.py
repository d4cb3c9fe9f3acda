import os
import subprocess
import sys
from pathlib import Path

from measure import MeasureError, read_figures
from post import trim

ROOT = Path(__file__).resolve().parents[1]


def deck(header, netlist):
    """The trim deck behind sign-off's header and cell netlists."""
    body = (ROOT / "benches" / "trim.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [line.replace("$ROOT", str(ROOT)) for line in body[1:]]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "trim_run.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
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
