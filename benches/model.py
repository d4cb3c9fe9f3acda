import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

from hoist_model import SLOPE_CAP_ABOVE_TRIP, Model, ModelError, one_point_sweep, trim_sweep  # noqa: E402
from measure import MeasureError, figure, read_figures, read_intercept  # noqa: E402

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19
KELVIN = 273.15
INTERCEPT = ROOT / "model" / "intercept.txt"
SCALARS = ("model_temp_c", "supply_v", "fclk", "mismatch_switch", "vref_release_v", "sense_release_v")
SWEEP_TEMPS = (0.0, 90.0)  # C, the ends of the model's sweep

# Record names and their fields after the temperature
RECORDS = {"width": 1, "trip": 2, "cap": 2, "ramp": 2, "noise": 2, "leak": 2}
RECORD = re.compile(rf"^({'|'.join(RECORDS)})\s+(.*)$")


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
    """Every record of a model log by name, as tuples of floats that start with the temperature."""
    records = {kind: [] for kind in RECORDS}
    for line in text.splitlines():
        match = RECORD.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        fields = rest.split()
        if len(fields) != RECORDS[kind] + 1:
            raise MeasureError(f"{kind} row '{line.strip()}' has {len(fields)} fields, not {RECORDS[kind] + 1}")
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


def by_temperature(rows):
    """Rows of one record grouped by temperature, in rising order of temperature."""
    groups = {}
    for row in rows:
        groups.setdefault(row[0], []).append(row[1:])
    return dict(sorted(groups.items()))


def single(kind, groups):
    """The one row of a record at each temperature."""
    for temp, rows in groups.items():
        if len(rows) != 1:
            raise MeasureError(f"{kind} is given {len(rows)} times at {temp:g} C")
    return {temp: rows[0] for temp, rows in groups.items()}


def leak_grid(rows):
    """Leakage temperatures, voltages and currents (one row a temperature) from the leak records."""
    temps = sorted({row[0] for row in rows})
    volts = sorted({row[1] for row in rows if row[0] == temps[0]})
    table = {(row[0], row[1]): row[2] for row in rows}
    current = []
    for temp in temps:
        row = []
        for volt in volts:
            if (temp, volt) not in table:
                raise MeasureError(f"no leakage at {temp:g} C and {volt:g} V")
            row.append(table[temp, volt])
        current.append(row)
    if len(table) != len(temps) * len(volts) or len(rows) != len(table):
        raise MeasureError("leakage rows do not form a grid")
    return temps, volts, current


def parameters_from_log(text):
    """The model's parameters and the transistor widths from one model deck's log."""
    figures = read_figures(text)
    value = {name: figure(figures, name) for name in SCALARS}
    records = read_records(text)
    if value["mismatch_switch"] not in (0, 1):
        raise MeasureError(f"mismatch_switch is {value['mismatch_switch']:g}, not 0 or 1")
    mismatch = value["mismatch_switch"] == 1

    # block quantities, each on the same temperatures
    trip = single("trip", by_temperature(records["trip"]))
    noise = single("noise", by_temperature(records["noise"]))
    caps = by_temperature(records["cap"])
    ramps = by_temperature(records["ramp"])
    temps = list(trip)
    for kind, groups in (("noise", noise), ("cap", caps), ("ramp", ramps)):
        if list(groups) != temps:
            raise MeasureError(f"{kind} rows are at {_listed(groups)} C, trip rows at {_listed(temps)} C")
    if len(temps) < 2:
        raise MeasureError(f"block quantities at {_listed(temps)} C alone")

    # transistor widths, the run's own and the sweep's ends
    widths = single("width", by_temperature(records["width"]))
    own = value["model_temp_c"]
    if own not in widths:
        raise MeasureError(f"no transistor width at the run's own {own:g} C")
    expected = {own} if mismatch else {own, *SWEEP_TEMPS}
    if set(widths) != expected:
        raise MeasureError(f"transistor widths at {_listed(widths)} C in a run with"
                           f"{'' if mismatch else 'out'} mismatch, not at {_listed(sorted(expected))} C")
    for temp, (width,) in widths.items():
        if width <= 0:
            raise MeasureError(f"transistor width at {temp:g} C is not positive")

    leak_temps, leak_volts, leak_amps = leak_grid(records["leak"])
    return {
        "temp_c": own,
        "vdd": value["supply_v"],
        "fclk": value["fclk"],
        "mismatch": mismatch,
        "block_temps_c": temps,
        "vref": value["vref_release_v"],
        "injection": value["sense_release_v"] - value["vref_release_v"],
        "mid": [trip[temp][1] for temp in temps],
        "offset": [trip[temp][0] - trip[temp][1] for temp in temps],
        "comparator_noise_v": [noise[temp][1] for temp in temps],
        "leak_temps_c": leak_temps,
        "leak_volts": leak_volts,
        "leak_amps": leak_amps,
        "cap_volts": [[row[0] for row in caps[temp]] for temp in temps],
        "cap_farads": [[row[1] for row in caps[temp]] for temp in temps],
        "ramp_slopes": [[row[0] for row in ramps[temp]] for temp in temps],
        "ramp_delays": [[row[1] for row in ramps[temp]] for temp in temps],
        "transistor_width": widths[own][0],
        "sweep_temps_c": [] if mismatch else list(SWEEP_TEMPS),
        "sweep_widths": [] if mismatch else [widths[temp][0] for temp in SWEEP_TEMPS],
    }


def _listed(temps):
    return ", ".join(f"{temp:g}" for temp in temps) or "none"


# FIGURES

def noise_estimate_c(model, temp_c):
    """Estimated reading spread in C from three voltage variances on SENSE at the trip.

    comparator: the comparator's input-referred noise over its bandwidth.
    kT/C: the precharge's sampled noise on SENSE.
    shot: q Q / C^2, for the charge Q = integral of C dV that the array removes
    from the release to the trip. The array runs in weak inversion with VDS far
    above kT/q, so its drain current carries full shot noise 2 q I, and SENSE
    integrates it over the whole pulse. For a fixed C it is q dV / C, larger
    than kT/C by q dV / kT.
    The sigma in time is that in voltage over the slope at the trip, and in
    temperature that over the pulse's own temperature slope.
    """
    trip = model.trip(temp_c)
    cap = model.capacitance(trip + SLOPE_CAP_ABOVE_TRIP, temp_c)  # the slope's own capacitance
    comparator = model.block_value(model.comparator_noise, temp_c)
    ktc = BOLTZMANN * (temp_c + KELVIN) / cap
    shot = ELEMENTARY_CHARGE * model.discharge_charge(trip, model.release, temp_c) / cap ** 2
    sigma_t = math.sqrt(comparator ** 2 + ktc + shot) / model.slope(temp_c)
    low = max(temp_c - 0.5, model.leak_temps[0], model.block_temps[0])
    high = min(temp_c + 0.5, model.leak_temps[-1], model.block_temps[-1])
    dt_dtemp = (model.pulse_width(high) - model.pulse_width(low)) / (high - low)
    return sigma_t / abs(dt_dtemp)


def sweep_errors(model, temps, widths):
    """Signed error of the model's width against each transistor width, in percent, by temperature."""
    if not temps or len(temps) != len(widths):
        raise MeasureError("the sweep needs one transistor width a temperature")
    errors = {}
    for temp, width in zip(temps, widths):
        if not (math.isfinite(width) and width > 0):
            raise MeasureError(f"transistor width at {temp:g} C is {width!r}")
        errors[temp] = (model.pulse_width(temp) - width) / width * 100
    return errors


def figures(parameters, t1, t2, common_intercept):
    """Bench figures, with the one-point trim at t1 through the common intercept."""
    model = Model(parameters)
    temp = parameters["temp_c"]
    width = model.pulse_width(temp)
    reference = parameters["transistor_width"]
    error = (width - reference) / reference * 100
    sweep = trim_sweep(model, t1, t2)
    one_point = one_point_sweep(model, t1, common_intercept)
    noise = noise_estimate_c(model, temp)
    results = {
        # Printed as a magnitude: a lone max would pass any negative error.
        "pulse_error_pct": abs(error),
        "pulse_error_signed_pct": error,
        "model_width_us": width * 1e6,
        "transistor_width_us": reference * 1e6,
        "trim_error_c": max(abs(row["error_c"]) for row in sweep),
        "one_point_error_c": max(abs(row["error_c"]) for row in one_point),
        "offset_mv": model.block_value(model.offset, temp) * 1e3,
        "injection_mv": model.injection * 1e3,
        "delay_ns": model.delay(model.slope(temp), temp) * 1e9,
        "noise_estimate_c": noise,
    }
    if parameters.get("sweep_temps_c"):
        errors = sweep_errors(model, parameters["sweep_temps_c"], parameters["sweep_widths"])
        results["sweep_error_pct"] = max(abs(error) for error in errors.values())
        for sweep_temp, sweep_error in errors.items():
            results[f"sweep_error_{sweep_temp:g}c_pct"] = sweep_error
    return results


def check_run(parameters, vdd, temp, seed):
    """The deck's supply, temperature and mismatch against those of the run."""
    if abs(parameters["vdd"] - vdd) > 1e-6 or abs(parameters["temp_c"] - temp) > 1e-6:
        raise MeasureError(f"deck ran at {parameters['vdd']:g} V and {parameters['temp_c']:g} C,"
                           f" not {vdd:g} V and {temp:g} C")
    # A sample is seeded and loads the kit's mismatch section, so both must agree.
    if parameters["mismatch"] != bool(seed):
        raise MeasureError(f"the kit's mismatch switch is {int(parameters['mismatch'])} in a run"
                           f" {'with seed ' + seed if seed else 'without a seed'}")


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
        check_run(parameters, vdd, temp, os.environ.get("SIGNOFF_SEED", ""))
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
