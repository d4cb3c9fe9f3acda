import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/hoist_counter.sv", "rtl/hoist_ctrl.sv", "rtl/hoist_logic.sv"]
BENCHES = {
    "logic": ("tb/hoist_logic_tb.sv", "hoist_logic_tb"),
    "reset": ("tb/hoist_reset_tb.sv", "hoist_reset_tb"),
}

SUMMARY_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
FINISH_LINE = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


# LOG PARSING

def read_log(text, report_prefix, names):
    """Report lines and summary integers of one bench log.

    Every line must be a report line starting with report_prefix, a summary
    line 'name = integer' for one of names, or the closing $finish line.
    """
    reports = []
    summary = {}
    finished = False
    for line in text.splitlines():
        line = line.rstrip()
        if not line:
            continue
        if finished:
            raise MeasureError(f"output after $finish: '{line}'")
        if line.startswith(report_prefix + " "):
            reports.append(line)
            continue
        if FINISH_LINE.match(line):
            finished = True
            continue
        match = SUMMARY_LINE.match(line)
        if not match or match.group(1) not in names:
            raise MeasureError(f"unparsed line: '{line}'")
        name, value = match.groups()
        if name in summary:
            raise MeasureError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name}: '{value}' is not a count")
        summary[name] = int(value)
    if not finished:
        raise MeasureError("the bench did not reach $finish")
    for name in names:
        if name not in summary:
            raise MeasureError(f"{name} is missing from the log")
    return reports, summary


def logic_figures(text):
    """Failed and total checks of the self-checking bench."""
    reports, summary = read_log(text, "FAIL", ("cycles", "checks", "failures"))
    if summary["checks"] == 0:
        raise MeasureError("the bench made no checks")
    if summary["failures"] > summary["checks"]:
        raise MeasureError(f"{summary['failures']} failures in {summary['checks']} checks")
    if summary["failures"] != len(reports):
        raise MeasureError(f"failures = {summary['failures']} but {len(reports)} FAIL lines")
    return summary


def reset_figures(text):
    """Output bits found unknown after reset, and the number of samples."""
    reports, summary = read_log(text, "UNKNOWN", ("samples", "unknown_outputs"))
    if summary["samples"] == 0:
        raise MeasureError("the reset test took no samples")
    if summary["unknown_outputs"] != len(reports):
        raise MeasureError(f"unknown_outputs = {summary['unknown_outputs']} but {len(reports)} UNKNOWN lines")
    return summary


# BUILD AND RUN

def cell_models():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    folder = kit / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [str(folder / "primitives.v"), str(folder / "sky130_fd_sc_hd.v")]


def run_bench(folder, name):
    """Compile and run one bench; its log text, or None when a tool failed."""
    source, top = BENCHES[name]
    image = folder / f"{name}_tb.vvp"
    log = folder / f"{name}_tb.log"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", str(image), "-s", top,
                       *cell_models(), *RTL, source]
    compiled = subprocess.run(compile_command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(f"logic.py: {name} bench does not compile:\n{compiled.stderr}", file=sys.stderr)
        return None
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        print(f"logic.py: vvp exits with {ran.returncode} on the {name} bench, see {log}", file=sys.stderr)
        return None
    return ran.stdout + ran.stderr


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    texts = {}
    for name in BENCHES:
        text = run_bench(folder, name)
        if text is None:
            return 1
        texts[name] = text
    try:
        logic = logic_figures(texts["logic"])
        reset = reset_figures(texts["reset"])
    except MeasureError as failure:
        print(f"logic.py: {failure}", file=sys.stderr)
        return 1

    # Failed checks go to stderr, so that stdout holds figures alone.
    for line in texts["logic"].splitlines() + texts["reset"].splitlines():
        if line.startswith(("FAIL ", "UNKNOWN ")):
            print(line, file=sys.stderr)
    print(f"checks = {logic['checks']}")
    print(f"failures = {logic['failures']}")
    print(f"reset_samples = {reset['samples']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
