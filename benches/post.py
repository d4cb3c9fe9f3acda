import os
import re
import subprocess
import sys
from pathlib import Path

from measure import (
    MeasureError,
    c_per_count,
    count_error,
    count_of,
    count_from_levels,
    count_line,
    counted_width,
    figure,
    frame_power,
    intercept_shift,
    one_point_error,
    pulse_width,
    read_figures,
    read_intercepts,
    read_temperature,
    slope_per_c,
    spread_c,
    trim_error,
    worst_shift_c,
    TRIM_POINTS,
)

ROOT = Path(__file__).resolve().parents[1]
INTERCEPT = ROOT / "model" / "intercept.txt"
COUNT_BITS = 20
TRIM_READ_AT = (0, 25, 55, 90)
TRIM_TEMPS = (0, 25, 55, 85, 90)
ONE_POINT_READ_AT = {25: (0, 55, 90), 55: (0, 25, 90)}
RIPPLE_PHASES = 4
MID_RATIO = 0.5

# Cycles that the logic adds to the pulse, worst case: two flag synchroniser
# stages, one to open the gate, one to start, two comparator synchroniser
# stages, one to stop and one for the sampling phase.
LOGIC_OVERHEAD_CYCLES = 8


def precharge_cycles():
    source = (ROOT / "rtl" / "hoist_ctrl.sv").read_text()
    match = re.search(r"PRECHARGE_CYCLES\s*=\s*(\d+)", source)
    if not match:
        raise MeasureError("PRECHARGE_CYCLES not found in hoist_ctrl.sv")
    return int(match.group(1))


def width(figures, label):
    return pulse_width(figure(figures, f"release_{label}"), figure(figures, f"cmp_{label}"))


def emit(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


# BENCHES

def sensor(figures):
    vdd = figure(figures, "supply")
    fclk = figure(figures, "fclk")
    levels = [figure(figures, f"bit_{bit}") for bit in range(COUNT_BITS)]
    count = count_from_levels(levels, vdd)
    pulse = width(figures, "run")
    emit("count", count)
    emit("width_us", pulse * 1e6)
    emit("count_error", count_error(count, pulse, fclk))
    emit("precharge_mv", precharge_mv(figures, "run"))
    flags = {name: count_from_levels([figure(figures, f"{name}_level")], vdd)
             for name in ("valid", "error", "overflow")}
    emit("flag_faults", (1 - flags["valid"]) + flags["error"] + flags["overflow"])
    latency = (figure(figures, "valid_run") - figure(figures, "request_run")) * fclk
    emit("overhead_cycles", latency - pulse * fclk - precharge_cycles())


def precharge_mv(figures, label):
    return (figure(figures, f"vref_{label}") - figure(figures, f"sense_{label}")) * 1e3


def ratio_error_pct(mid, vref):
    """MID against half of VREF, in percent; positive when MID sits high."""
    if vref <= 0:
        raise MeasureError(f"VREF at {vref:g} V")
    return (mid / vref / MID_RATIO - 1) * 100


def trim(figures):
    t1 = figure(figures, "trim_t1")
    t2 = figure(figures, "trim_t2")
    widths = {temp: width(figures, f"t{temp}") for temp in TRIM_TEMPS}
    for temp, pulse in widths.items():
        emit(f"width_{temp}c_us", pulse * 1e6)
    emit("error_c", trim_error(widths, t1, t2, TRIM_READ_AT))
    # Untrimmed: the sample's 55 C width read through the map of the typical
    # corner without mismatch, whose spread over samples is the figure of interest.
    emit("untrimmed_c", read_temperature(nominal_map(), widths[55]) - 55)

    # One-point trim through the common intercept, read on counts as the tester reads them
    fclk = figure(figures, "fclk")
    committed = read_intercepts(INTERCEPT)
    counted = {temp: counted_width(pulse, fclk) for temp, pulse in widths.items()}
    for point, read_at in ONE_POINT_READ_AT.items():
        emit(f"one_point_error_{point}_c", one_point_error(counted, point, committed["common_intercept"], read_at))

    # Own intercept against the one committed for this corner
    intercept, gain = count_line(widths, fclk, *TRIM_POINTS)
    emit("intercept", intercept, digits=9)
    emit("gain", gain)
    name = f"intercept_{os.environ.get('SIGNOFF_CORNER', '')}"
    if name in committed:
        emit("intercept_shift", intercept_shift(widths, fclk, committed[name]))


def nominal_map():
    path = ROOT / "benches" / "nominal_map.txt"
    try:
        figures = read_figures(path.read_text())
    except OSError:
        raise MeasureError(f"{path.name} is missing; run make nominal")
    return figure(figures, "offset"), figure(figures, "gain")


def resolution(figures):
    fclk = figure(figures, "fclk")
    hot = width(figures, "t90")
    hotter = width(figures, "t91")
    emit("width_90c_us", hot * 1e6)
    emit("c_per_count", c_per_count(hot, hotter, 1.0, fclk))
    errors = [ratio_error_pct(figure(figures, f"mid_{label}"), figure(figures, f"vref_{label}"))
              for label in ("t90", "t91")]
    emit("mid_ratio_error_pct", max(abs(error) for error in errors))


def supply(figures):
    slope = slope_per_c(width(figures, "nominal"), width(figures, "warmer"), 1.0)
    widths = [width(figures, label) for label in ("low", "nominal", "high")]
    for label, pulse in zip(("low", "nominal", "high"), widths):
        emit(f"width_{label}_us", pulse * 1e6)
    emit("shift_c", spread_c(widths, slope))


def ripple(figures):
    clean = width(figures, "clean")
    slope = slope_per_c(clean, width(figures, "warmer"), 1.0)
    rippled = [width(figures, f"phase{phase}") for phase in range(RIPPLE_PHASES)]
    emit("width_clean_us", clean * 1e6)
    emit("shift_c", worst_shift_c(clean, rippled, slope))


def conversion(figures):
    fclk = figure(figures, "fclk")
    pulse = width(figures, "run")
    cycles = precharge_cycles() + LOGIC_OVERHEAD_CYCLES
    emit("width_ms", pulse * 1e3)
    emit("precharge_mv", precharge_mv(figures, "run"))
    emit("time_ms", (pulse + cycles / fclk) * 1e3)


def power(figures):
    rate = figure(figures, "rate_hz")
    energy = figure(figures, "energy_conversion")
    busy = figure(figures, "time_conversion")
    idle = figure(figures, "power_idle")
    analog = sum(frame_power(energy, busy, idle, rate).values()) * 1e6
    emit("analog_uw", analog)
    emit("analog_idle_uw", idle * 1e6)

    # The routed logic runs one conversion of this run's own count.
    logic = logic_power(count_of(width(figures, "run"), clock_hz()), rate)
    emit("logic_uw", logic)
    emit("total_uw", analog + logic)


def clock_hz():
    value = os.environ.get("SIGNOFF_FCLK")
    if value is None:
        raise MeasureError("SIGNOFF_FCLK is not set")
    return float(value)


def logic_power(count, rate):
    command = [sys.executable, str(ROOT / "flow" / "logic_power.py"),
               "--cycles", str(count), "--rate-hz", f"{rate:g}"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as failure:
        raise MeasureError(f"logic power: {failure}") from failure
    if done.returncode != 0:
        raise MeasureError(f"logic power: {done.stderr.strip()}")
    figures = read_figures(done.stdout)
    for name in ("logic_conversion_uw", "logic_idle_uw"):
        emit(name, figure(figures, name))
    return figure(figures, "logic_uw")


BENCHES = {
    "sensor": sensor,
    "resolution": resolution,
    "supply": supply,
    "ripple": ripple,
    "conversion": conversion,
    "power": power,
}


# CO-SIMULATION MESSAGES
# d_cosim and the Icarus shim report a late or lost logic event only in the
# log, and the run still ends with figures.
COSIM_ERRORS = (
    "XSPICE time is behind vtime",
    "time reversal",
    "Icarus shim failed",
    "d_cosim failed",
    "Error unloading co-simulation",
    "requested output in the past",
    "simulated event is in the past",
    "output scheduled with impossible delay",
    "mismatched XSPICE/co-simulator",
    "no entry function",
    "Event queue overflow",
    "Cannot open shared library",
)


def cosim_check(text):
    for line in text.splitlines():
        if any(message in line for message in COSIM_ERRORS):
            raise MeasureError(f"co-simulation error in the log: '{line.strip()}'")


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        text = log.read_text()
        if argv[1] == "sensor":
            cosim_check(text)
        BENCHES[argv[1]](read_figures(text))
    except (OSError, MeasureError) as failure:
        print(f"post.py {argv[1]}: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
