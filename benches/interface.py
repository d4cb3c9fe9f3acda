"""Reading shift of the extracted core with VREF or IBIAS moved after a two-point trim, for make interface."""
import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corner import CornerError, corner, header, spice_options
from crossings import run_condition
from measure import MeasureError, figure, fit_trim, read_figures, read_temperature
from post import TRIM_READ_AT, TRIM_TEMPS, width

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss")
SEEDS = (1, 2)          # sign-off's first two samples
WORKERS = 3
NOMINAL = "nominal"
REPEAT = "nominal_repeat"

# name, parameter of the corner, move in percent
CASES = (
    ("vref-5%", "vref", -5),
    ("vref-1%", "vref", -1),
    ("vref+1%", "vref", 1),
    ("vref+5%", "vref", 5),
    ("ibias-30%", "ibias", -30),
    ("ibias+30%", "ibias", 30),
)
PERCENTS = {case: percent for case, _, percent in CASES}

# name, case moved up, case moved down, step in percent
SENSITIVITIES = (
    ("vref_c_per_pct", "vref+1%", "vref-1%", 1),
    ("vref_c_per_pct_5", "vref+5%", "vref-5%", 1),
    ("ibias_c_per_10pct", "ibias+30%", "ibias-30%", 10),
)

# A second seed must move some width by more than this, or the samples
# carry no mismatch of their own.
SEED_SPREAD_MIN = 1e-3


# RUNS

def case_header(entry, kit, seed, parameter=None, percent=0):
    """The corner's header for one mismatch sample, with one of its parameters moved by percent."""
    params = dict(entry.get("params", {}))
    if parameter:
        if parameter not in params:
            raise CornerError(f"corner {entry['name']} has no parameter {parameter}")
        params[parameter] = float(f"{params[parameter] * (1 + percent / 100):.12g}")
    moved = dict(entry, params=params)
    return header(moved, kit, mismatch=1, options=f"seed={seed} {spice_options()}")


def run_case(folder, header_text, kit):
    """Trim points and widths of one run, or None and the reason it failed."""
    try:
        run_condition(folder, header_text, kit)
        return log_widths(folder / "trim.log"), ""
    except (MeasureError, OSError) as failure:
        return None, str(failure)


def plan():
    """Every run as (corner, seed, case, parameter, percent)."""
    runs = []
    for name in CORNERS:
        for seed in SEEDS:
            runs.append((name, seed, NOMINAL, None, 0))
            runs.append((name, seed, REPEAT, None, 0))
            runs += [(name, seed, case, parameter, percent) for case, parameter, percent in CASES]
    return runs


def folder_name(name, seed, case):
    return f"{name}_seed{seed}_{case.replace('%', '')}"


# FIGURES

def log_widths(path):
    """Trim points and pulse width at each temperature of one trim log."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise MeasureError(f"cannot read {path.name}: {failure.strerror}")
    if "Error" in text:
        raise MeasureError(f"{path.name} reports an ngspice error")
    figures = read_figures(text)
    points = (figure(figures, "trim_t1"), figure(figures, "trim_t2"))
    return points, {temp: width(figures, f"t{temp}") for temp in TRIM_TEMPS}


def shifts(nominal, moved, read_at=TRIM_READ_AT):
    """Reading of the moved run less the nominal one at each temperature, both through the nominal trim."""
    (t1, t2), reference = nominal
    points, widths = moved
    if points != (t1, t2):
        raise MeasureError(f"trim points {points} differ from the nominal run's {(t1, t2)}")
    for temp in (t1, t2, *read_at):
        if temp not in reference or temp not in widths:
            raise MeasureError(f"no width at {temp:g} C")
    trim = fit_trim(t1, reference[t1], t2, reference[t2])
    return {temp: read_temperature(trim, widths[temp]) - read_temperature(trim, reference[temp])
            for temp in read_at}


def worst(values):
    """The entry of largest magnitude as (key, value), its sign kept."""
    if not values:
        raise MeasureError("no shifts to compare")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"shift at {key} is {value}")
    key = max(values, key=lambda item: abs(values[item]))
    return key, values[key]


def per_step(moved_up, moved_down, span_pct, step_pct):
    """Shift for step_pct of a parameter, from two cases span_pct apart."""
    if span_pct <= 0:
        raise MeasureError("the two cases must be moved apart")
    return (moved_up - moved_down) * step_pct / span_pct


def width_difference(first, second):
    """Largest relative difference between the widths of two runs, and its temperature."""
    if not first or first.keys() != second.keys():
        raise MeasureError("the runs hold different temperatures")
    return worst({temp: abs(second[temp] / first[temp] - 1) for temp in first})


# TABLE

def sample_shifts(results):
    """Shifts of every case and sample that ran, and the failures."""
    found, failed = {}, []
    for (name, seed, case), (_, failure) in results.items():
        if failure:
            failed.append(f"{name} seed {seed} {case}: {failure}")
    for name in CORNERS:
        for seed in SEEDS:
            nominal, _ = results.get((name, seed, NOMINAL), (None, ""))
            for case, _, _ in CASES:
                moved, _ = results.get((name, seed, case), (None, ""))
                if nominal is None or moved is None:
                    continue
                try:
                    found[name, seed, case] = shifts(nominal, moved)
                except MeasureError as failure:
                    failed.append(f"{name} seed {seed} {case}: {failure}")
    return found, failed


def sampling_checks(results):
    """Lines on the repeat of each nominal run and on the spread between seeds, and the faults among them."""
    lines, faults = [], []
    for name in CORNERS:
        for seed in SEEDS:
            first, _ = results.get((name, seed, NOMINAL), (None, ""))
            second, _ = results.get((name, seed, REPEAT), (None, ""))
            if first is None or second is None:
                faults.append(f"{name} seed {seed}: no repeat to compare")
                continue
            temp, difference = width_difference(first[1], second[1])
            lines.append(f"# {name} seed {seed}: repeat of the nominal run, largest width difference {difference:.1e}")
            if difference != 0:
                faults.append(f"{name} seed {seed}: the repeat differs by {difference:.1e} at {temp:g} C")
        runs = [results.get((name, seed, NOMINAL), (None, ""))[0] for seed in SEEDS]
        if any(run is None for run in runs):
            continue
        temp, spread = width_difference(runs[0][1], runs[1][1])
        lines.append(f"# {name} seeds {SEEDS[0]} and {SEEDS[1]}: nominal widths differ by up to {spread * 100:.2f}%"
                     f" ({temp:g} C)")
        if spread < SEED_SPREAD_MIN:
            faults.append(f"{name}: seeds {SEEDS[0]} and {SEEDS[1]} give the same widths")
    return lines, faults


def table(results, supplies):
    found, failed = sample_shifts(results)
    temps = "".join(f"{f'{temp}c':>11}" for temp in TRIM_READ_AT)
    lines = [
        "# Generated by benches/interface.py (make interface); do not edit.",
        "# Extracted core with mismatch (seeds " + " and ".join(str(seed) for seed in SEEDS) + ") at "
        + " and ".join(f"{name} ({supplies[name]:.2f} V)" for name in CORNERS) + " on the trim deck."
        " Records only, no row reads them.",
        "# Each sample's analog widths are read through its own two-point trim at 25 and 85 C with VREF 1.0 V"
        " and IBIAS 1 uA.",
        "# A shift is the reading with VREF or IBIAS moved after the trim less the nominal reading, in C. Each row"
        " holds the worst",
        "# over samples (largest magnitude, sign kept), and worst_c the worst of the row.",
        f"{'corner':<8}{'case':<12}{temps}{'worst_c':>11}",
    ]
    case_worst = {}
    for name in CORNERS:
        for case, _, _ in CASES:
            samples = {seed: found[name, seed, case] for seed in SEEDS if (name, seed, case) in found}
            if len(samples) < len(SEEDS):
                lines.append(f"{name:<8}{case:<12}  failed")
                continue
            row = {}
            for temp in TRIM_READ_AT:
                seed, row[temp] = worst({seed: shift[temp] for seed, shift in samples.items()})
                case_worst.setdefault(case, {})[name, seed, temp] = row[temp]
            lines.append(f"{name:<8}{case:<12}" + "".join(f"{row[temp]:>+11.4f}" for temp in TRIM_READ_AT)
                         + f"{worst(row)[1]:>+11.4f}")

    lines += [
        "",
        "# Shift per percent of VREF (from the 1% and the 5% cases) and per 10% of IBIAS (from the 30% cases), in C,",
        "# worst over samples.",
        f"{'corner':<8}{'sensitivity':<20}{temps}{'worst':>11}",
    ]
    for name in CORNERS:
        for label, up, down, step in SENSITIVITIES:
            span = PERCENTS[up] - PERCENTS[down]
            keys = [(name, seed) for seed in SEEDS]
            if any((*key, case) not in found for key in keys for case in (up, down)):
                lines.append(f"{name:<8}{label:<20}  failed")
                continue
            row = {temp: worst({seed: per_step(found[name, seed, up][temp], found[name, seed, down][temp], span, step)
                                for seed in SEEDS})[1] for temp in TRIM_READ_AT}
            lines.append(f"{name:<8}{label:<20}" + "".join(f"{row[temp]:>+11.4f}" for temp in TRIM_READ_AT)
                         + f"{worst(row)[1]:>+11.4f}")

    lines.append("")
    for case, values in case_worst.items():
        (name, seed, temp), value = worst(values)
        lines.append(f"# worst {case}: {value:+.4f} C at {name}, seed {seed}, {temp} C")
    checks, faults = sampling_checks(results)
    lines += checks
    failed += faults
    if failed:
        lines += [f"# failed: {line}" for line in failed]
    return "\n".join(lines) + "\n", failed


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    base = ROOT / "build" / "interface"
    try:
        entries = {name: corner(name) for name in CORNERS}
        headers = {(name, seed, case): case_header(entries[name], kit, seed, parameter, percent)
                   for name, seed, case, parameter, percent in plan()}
    except (CornerError, KeyError, OSError) as failure:
        print(f"interface.py: {failure}", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {key: pool.submit(run_case, base / folder_name(*key), text, kit) for key, text in headers.items()}
    results = {key: future.result() for key, future in futures.items()}

    text, failed = table(results, {name: entry["vdd"] for name, entry in entries.items()})
    Path(args.out).write_text(text)
    sys.stdout.write(text)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
