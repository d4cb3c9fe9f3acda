import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from report import KIT_LIB, RESULTS, ROOT, SDC, WORK, FlowError, emit, fresh, run_openroad  # noqa: E402

CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
TYPICAL_LIB = KIT_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib"
TESTBENCH = ROOT / "tb" / "hoist_activity_tb.sv"
SCOPE = "hoist_activity_tb/dut"
PERIOD_S = 50e-9


# ACTIVITY

def simulate(window, cycles, folder):
    vcd = folder / f"{window}.vcd"
    vcd.unlink(missing_ok=True)
    command = ["vvp", "-n", str(folder / "activity.vvp"), f"+window={window}", f"+vcd={vcd}"]
    if window == "conversion":
        command.append(f"+cycles={cycles}")
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as failure:
        raise FlowError(f"{window} simulation: {failure}") from failure
    text = done.stdout + done.stderr
    (folder / f"{window}_sim.log").write_text(text)
    if done.returncode != 0:
        raise FlowError(f"{window} simulation exited with {done.returncode}")
    return sim_results(text), vcd


def sim_results(text):
    found = {}
    for name in ("failures", "window_ns"):
        values = re.findall(rf"^{name} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise FlowError(f"simulation printed {name} {len(values)} times")
        found[name] = float(values[0])
    if found["failures"] != 0:
        raise FlowError(f"simulation failed {found['failures']:.0f} checks")
    return found


def vcd_span(path):
    """Seconds between the first and last timestamp of a VCD file."""
    unit = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    scale = None
    first = last = None
    with open(path) as vcd:
        header = ""
        for line in vcd:
            header += line
            if "$enddefinitions" in line:
                break
        match = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", header)
        if match:
            scale = int(match.group(1)) * unit[match.group(2)]
        for line in vcd:
            if line.startswith("#"):
                stamp = int(line[1:])
                first = stamp if first is None else first
                last = stamp
    if scale is None or first is None or last == first:
        raise FlowError(f"{path.name} has no timescale or no time span")
    return (last - first) * scale


# POWER

def window_power(text, vdd):
    """Power of one window in watts: cells from report_power plus the input port nets."""
    if not re.search(r"^vcd\s+[1-9]\d*$", text, re.M):
        raise FlowError("no pin took its activity from the VCD")
    unannotated = re.findall(r"^unannotated\s+(\d+)$", text, re.M)
    if len(unannotated) != 1:
        raise FlowError("activity annotation not reported")
    if int(unannotated[0]) != 0:
        raise FlowError(f"{unannotated[0]} pins have no activity from the VCD")
    warning = re.search(r"\[WARNING STA-145\d\].*", text)
    if warning:
        raise FlowError(f"VCD does not match the netlist: {warning.group(0)}")

    ports = re.findall(r"^port (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if not ports:
        raise FlowError("no input port activity reported")
    port_w = 0.0
    for name, density, origin, load in ports:
        if origin not in ("vcd", "clock"):
            raise FlowError(f"port {name} has {origin} activity")
        port_w += net_power(float(load), vdd, float(density))

    totals = re.findall(r"^power (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    if len(totals) != 1:
        raise FlowError("total power not reported once")
    cells_w = float(totals[0][3])
    if not math.isfinite(cells_w) or cells_w <= 0:
        raise FlowError(f"cell power is {cells_w}")
    return cells_w + port_w


def net_power(load_f, vdd, transitions_per_s):
    """Switching power of a net: half C V^2 for every transition."""
    if not (load_f >= 0 and transitions_per_s >= 0 and vdd > 0):
        raise FlowError(f"net of {load_f} F at {transitions_per_s} transitions/s")
    return 0.5 * load_f * vdd * vdd * transitions_per_s


def frame_power(conversion_w, conversion_s, idle_w, frame_s):
    """Mean power over a frame that holds one conversion and idles for the rest."""
    for name, value in (("conversion power", conversion_w), ("conversion time", conversion_s),
                        ("idle power", idle_w), ("frame", frame_s)):
        if value is None or not math.isfinite(value) or value < 0:
            raise FlowError(f"{name} is {value}")
    if not 0 < conversion_s < frame_s:
        raise FlowError(f"a conversion of {conversion_s:g} s does not fit a {frame_s:g} s frame")
    energy = conversion_w * conversion_s
    return (energy + idle_w * (frame_s - conversion_s)) / frame_s


# BENCH

def main(argv=None):
    parser = argparse.ArgumentParser(description="routed logic power over one frame")
    parser.add_argument("--cycles", type=int, required=True,
                        help="clock periods from release to the comparator edge")
    parser.add_argument("--rate-hz", type=float, default=20.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--liberty", type=Path, default=TYPICAL_LIB,
                        help="cell library that report_power reads")
    parser.add_argument("--work", type=Path, default=WORK / "power",
                        help="folder for the simulations and power logs")
    args = parser.parse_args(argv)
    if args.cycles < 4 or args.rate_hz <= 0:
        raise FlowError(f"{args.cycles} cycles at {args.rate_hz} Hz is no conversion")
    if not args.liberty.is_file():
        raise FlowError(f"{args.liberty} is missing")

    netlist = fresh(RESULTS / "6_final.v")
    odb = fresh(RESULTS / "6_final.odb")
    spef = fresh(RESULTS / "6_final.spef")

    folder = args.work.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compile_command = [
        "iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1",
        "-o", str(folder / "activity.vvp"), "-s", "hoist_activity_tb",
        str(CELL_VERILOG / "primitives.v"), str(CELL_VERILOG / "sky130_fd_sc_hd.v"),
        str(netlist), str(TESTBENCH),
    ]
    done = subprocess.run(compile_command, capture_output=True, text=True)
    if done.returncode != 0:
        raise FlowError(f"iverilog failed: {done.stderr.strip()[-500:]}")

    power_w = {}
    span_s = {}
    for window in ("conversion", "idle"):
        found, vcd = simulate(window, args.cycles, folder)
        span_s[window] = vcd_span(vcd)
        if abs(span_s[window] - found["window_ns"] * 1e-9) > PERIOD_S:
            raise FlowError(f"{vcd.name} spans {span_s[window]:g} s, not the simulated window")
        env = {
            "HOIST_LIB": str(args.liberty),
            "HOIST_ODB": str(odb),
            "HOIST_SPEF": str(spef),
            "HOIST_SDC": str(SDC),
            "HOIST_VCD": str(vcd),
            "HOIST_SCOPE": SCOPE,
        }
        text = run_openroad(ROOT / "flow" / "power.tcl", env, folder / f"{window}_power.log")
        power_w[window] = window_power(text, args.vdd)

    logic_w = frame_power(power_w["conversion"], span_s["conversion"], power_w["idle"],
                          1.0 / args.rate_hz)
    emit("logic_conversion_uw", power_w["conversion"] * 1e6)
    emit("logic_conversion_us", span_s["conversion"] * 1e6)
    emit("logic_idle_uw", power_w["idle"] * 1e6)
    emit("logic_uw", logic_w * 1e6)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, FlowError) as failure:
        print(f"logic power: {failure}", file=sys.stderr)
        sys.exit(1)
