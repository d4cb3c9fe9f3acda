import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from hoist_model import SLOPE_CAP_ABOVE_TRIP, Model, ModelError, count_trim, one_point_sweep, trim_sweep  # noqa: E402
from measure import MeasureError, figure, read_figures, read_intercept  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
RECORD = re.compile(r"^(leak|cap|ramp)\s+(.*)$")
INTERCEPT = ROOT / "model" / "intercept.txt"
SCALARS = ("model_temp_c", "supply_v", "fclk", "transistor_width", "vref_release_v", "sense_release_v",
           "trip_v", "mid_v", "slope_cold", "slope_hot", "noise_gain", "comparator_noise_v", "cap_above_trip")


def deck(header, netlist, temp_c, drop=("design/hoist_core.spice",)):
    """The model deck behind a header and cell netlists, at temp_c."""
    body = (ROOT / "benches" / "model.sp").read_text().splitlines()
    lines = [body[0], f".include {header}", f".include {netlist}",
             f".param model_temp={temp_c:g}", ".csparam model_temp={model_temp}"]
    for line in body[1:]:
        if any(name in line for name in drop):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


# LOG PARSING

def read_records(text):
    """The leak, cap and ramp rows of a model log, as lists of float tuples."""
    records = {"leak": [], "cap": [], "ramp": []}
    widths = {"leak": 3, "cap": 2, "ramp": 2}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if len(fields) != widths[kind]:
            raise MeasureError(f"{kind} row '{line.strip()}' has {len(fields)} fields, not {widths[kind]}")
        try:
            numbers = tuple(float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{kind} row '{line.strip()}' is not numbers")
        if not all(math.isfinite(number) for number in numbers):
            raise MeasureError(f"{kind} row '{line.strip()}' is not finite")
        records[kind].append(numbers)
    for kind, rows in records.items():
        if not rows:
            raise MeasureError(f"no {kind} rows in the log")
    return records


def parameters_from_log(text):
    """The model's parameters from one model deck's log."""
    figures = read_figures(text)
    value = {name: figure(figures, name) for name in SCALARS}
    records = read_records(text)

    temps = sorted({row[0] for row in records["leak"]})
    volts = sorted({row[1] for row in records["leak"] if row[0] == temps[0]})
    table = {(row[0], row[1]): row[2] for row in records["leak"]}
    current = []
    for temp in temps:
        row = []
        for volt in volts:
            if (temp, volt) not in table:
                raise MeasureError(f"no leakage at {temp:g} C and {volt:g} V")
            row.append(table[temp, volt])
        current.append(row)
    if len(table) != len(temps) * len(volts):
        raise MeasureError("leakage rows do not form a grid")

    return {
        "temp_c": value["model_temp_c"],
        "vdd": value["supply_v"],
        "fclk": value["fclk"],
        "vref": value["vref_release_v"],
        "injection": value["sense_release_v"] - value["vref_release_v"],
        "mid": value["mid_v"],
        "offset": value["trip_v"] - value["mid_v"],
        "leak_temps_c": temps,
        "leak_volts": volts,
        "leak_amps": current,
        "cap_volts": [row[0] for row in records["cap"]],
        "cap_farads": [row[1] for row in records["cap"]],
        "ramp_slopes": [row[0] for row in records["ramp"]],
        "ramp_delays": [row[1] for row in records["ramp"]],
        "comparator_noise_v": value["comparator_noise_v"],
        "transistor_width": value["transistor_width"],
    }


# FIGURES

def noise_estimate_c(model, temp_c):
    """Estimated reading spread in C from comparator noise and kT/C on SENSE at the trip."""
    ktc = BOLTZMANN * (temp_c + KELVIN) / model.capacitance(model.trip + SLOPE_CAP_ABOVE_TRIP)
    sigma_t = math.sqrt(model.comparator_noise ** 2 + ktc) / model.slope(temp_c)
    low = max(temp_c - 0.5, model.leak_temps[0])
    high = min(temp_c + 0.5, model.leak_temps[-1])
    dt_dtemp = (model.pulse_width(high) - model.pulse_width(low)) / (high - low)
    return sigma_t / abs(dt_dtemp)


def figures(parameters, t1, t2, common_intercept):
    """Bench figures, with the one-point trim at t1 through the common intercept."""
    model = Model(parameters)
    temp = parameters["temp_c"]
    width = model.pulse_width(temp)
    reference = parameters["transistor_width"]
    error = (width - reference) / reference * 100
    sweep = trim_sweep(model, t1, t2)
    one_point = one_point_sweep(model, t1, common_intercept)
    intercept, _ = count_trim(model, t1, t2)
    noise = noise_estimate_c(model, temp)
    return {
        # Printed as a magnitude: a lone max would pass any negative error.
        "pulse_error_pct": abs(error),
        "pulse_error_signed_pct": error,
        "model_width_us": width * 1e6,
        "transistor_width_us": reference * 1e6,
        "trim_error_c": max(abs(row["error_c"]) for row in sweep),
        "one_point_error_c": max(abs(row["error_c"]) for row in one_point),
        "intercept": intercept,
        "intercept_shift": abs(intercept - common_intercept),
        "offset_mv": model.offset * 1e3,
        "injection_mv": model.injection * 1e3,
        "delay_ns": model.delay(model.slope(temp)) * 1e9,
        "noise_estimate_c": noise,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    t1 = float(os.environ["SIGNOFF_TRIM_T1"])
    t2 = float(os.environ["SIGNOFF_TRIM_T2"])
    (folder / "model_run.sp").write_text(deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temp))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    # ngspice's notes on stderr would break rows of stdout, so they go to their own file.
    log = folder / "model_run.log"
    notes = folder / "model_run.err"
    with log.open("w") as output, notes.open("w") as errors:
        result = subprocess.run(["ngspice", "-b", "model_run.sp"], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text()
    if result.returncode != 0 or "Error" in text or "Error" in notes.read_text():
        print(f"model.py: ngspice failed, see {log} and {notes}", file=sys.stderr)
        return 1
    try:
        parameters = parameters_from_log(text)
        if abs(parameters["vdd"] - vdd) > 1e-6 or abs(parameters["temp_c"] - temp) > 1e-6:
            raise MeasureError(f"deck ran at {parameters['vdd']:g} V and {parameters['temp_c']:g} C,"
                               f" not {vdd:g} V and {temp:g} C")
        parameters.update(corner=os.environ.get("SIGNOFF_CORNER", ""), seed=os.environ.get("SIGNOFF_SEED", ""))
        (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
        results = figures(parameters, t1, t2, read_intercept(INTERCEPT))
    except (MeasureError, ModelError) as failure:
        print(f"model.py: {failure}", file=sys.stderr)
        return 1
    for name, number in results.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
