"""Readings against temperature at every corner, for make sweep."""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from corner import CornerError, corner, header, spice_options
from measure import (SYNC_COUNTS, MeasureError, count_of, fit_trim, one_point_trim, read_figures, read_intercept,
                     read_temperature)
from trim import deck

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
LEAVES = ("hoist_switch", "hoist_array", "hoist_cap", "hoist_divider", "hoist_comparator")
STDCELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"



def parse_temperatures(text):
    """'0:90:10' gives 0, 10, ... 90; a lone number gives itself."""
    parts = text.split(":")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise MeasureError(f"temperatures '{text}' are not numbers")
    if len(numbers) == 1:
        return numbers
    if len(numbers) != 3 or numbers[2] <= 0 or numbers[1] < numbers[0]:
        raise MeasureError(f"temperatures '{text}' are not FIRST:LAST:STEP")
    first, last, step = numbers
    count = int(math.floor((last - first) / step + 1e-9)) + 1
    return [first + step * index for index in range(count)]


def widths_from_log(text, temperatures):
    """Pulse width at each temperature; None where the run gave no edge."""
    figures = read_figures(text)
    widths = {}
    for temp in temperatures:
        label = f"{temp:g}"
        release = figures.get(f"release_t{label}")
        edge = figures.get(f"cmp_t{label}")
        if not release or not edge or edge[0] <= release[0]:
            widths[temp] = None
        else:
            widths[temp] = edge[0] - release[0]
    return widths


def record(widths, fclk, t1, t2):
    """Rows of (temperature, width, count, reading, error) for one corner.

    The trim takes the counts at t1 and t2, so quantisation is in the reading.
    Rows without a width, or all rows when a trim point failed, carry None.
    """
    counts = {temp: count_of(width, fclk) if width else None for temp, width in widths.items()}
    trim = None
    if counts.get(t1) and counts.get(t2):
        trim = fit_trim(t1, counts[t1] / fclk, t2, counts[t2] / fclk)
    rows = []
    for temp in sorted(widths):
        if counts[temp] is None or trim is None:
            rows.append((temp, widths[temp], counts[temp], None, None))
            continue
        reading = read_temperature(trim, counts[temp] / fclk)
        rows.append((temp, widths[temp], counts[temp], reading, reading - temp))
    return rows


def one_point_record(widths, fclk, t1, intercept):
    """Rows as record() gives them, read through a one-point trim on the count at t1 and the common intercept."""
    counts = {temp: count_of(width, fclk) if width else None for temp, width in widths.items()}
    trim = one_point_trim(t1, counts[t1] / fclk, intercept) if counts.get(t1) else None
    rows = []
    for temp in sorted(widths):
        if counts[temp] is None or trim is None:
            rows.append((temp, widths[temp], counts[temp], None, None))
            continue
        reading = read_temperature(trim, counts[temp] / fclk)
        rows.append((temp, widths[temp], counts[temp], reading, reading - temp))
    return rows


def run_corner(name, temperatures, netlist_kind, folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    entry = corner(name)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(entry, kit, options=spice_options()))
    includes = [kit / STDCELLS] + [ROOT / "build" / "xschem" / f"{leaf}.spice" for leaf in LEAVES]
    drop = ()
    if netlist_kind == "extracted":
        includes.append(ROOT / "build" / "extracted" / "hoist_core.spice")
        drop = ("design/hoist_core.spice",)
    for path in includes:
        if not path.exists():
            raise MeasureError(f"{path} is missing")
    (folder / "cells.spice").write_text("".join(f".include {path}\n" for path in includes))
    (folder / "sweep.sp").write_text(deck(folder / "header.spice", folder / "cells.spice", temperatures, drop))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with (folder / "sweep.log").open("w") as output:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = (folder / "sweep.log").read_text()
    return entry, result.returncode, text


def table(results, netlist_kind, fclk, t1, t2, intercept=None):
    """The sweep's table; with intercept, its readings are those of a one-point trim at t1."""
    if intercept is None:
        reading = f"Reading: two-point trim of that corner's counts at {t1:g} and {t2:g} C."
    else:
        reading = (f"Reading: one-point trim of that corner's count at {t1:g} C through the common intercept"
                   f" {intercept:.4f} of model/intercept.txt.")
    lines = [
        "# Generated by benches/sweep.py (make sweep); do not edit.",
        f"# Netlist: {netlist_kind}. Each corner at its own supply, without mismatch.",
        f"# Count: floor(width * fclk) + {SYNC_COUNTS} at {fclk / 1e6:g} MHz. {reading}",
        f"{'corner':<7}{'temp_c':>7}{'width_us':>13}{'count':>9}{'reading_c':>11}{'error_c':>9}",
    ]
    worst = {}
    for name, (entry, rows, failure) in results.items():
        if failure:
            lines.append(f"{name:<7}failed: {failure}")
        for temp, width, count, reading, error in rows:
            if width is None:
                lines.append(f"{name:<7}{temp:>7g}  failed: no comparator edge after release")
                continue
            if reading is None:
                lines.append(f"{name:<7}{temp:>7g}{width * 1e6:>13.4f}{count:>9d}  failed: no trim")
                continue
            lines.append(f"{name:<7}{temp:>7g}{width * 1e6:>13.4f}{count:>9d}{reading:>11.3f}{error:>9.3f}")
            worst[name] = max(worst.get(name, 0.0), abs(error))
    for name, value in worst.items():
        lines.append(f"# worst |error| at {name}: {value:.3f} C")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temps", default="0:90:10")
    parser.add_argument("--netlist", choices=("schematic", "extracted"), default="schematic")
    parser.add_argument("--out", required=True)
    parser.add_argument("--one-point-out", help="table of the same runs read through a one-point trim")
    args = parser.parse_args(argv)
    try:
        intercept = read_intercept(ROOT / "model" / "intercept.txt") if args.one_point_out else None
        temperatures = parse_temperatures(args.temps)
        params = corner("tt").get("params", {})
        fclk, t1, t2 = float(params["fclk"]), float(params["trim_t1"]), float(params["trim_t2"])
        runs = sorted(set(temperatures) | {t1, t2})
        base = ROOT / "build" / "sweep" / args.netlist
        with ThreadPoolExecutor(len(CORNERS)) as pool:
            futures = {name: pool.submit(run_corner, name, runs, args.netlist, base / name)
                       for name in CORNERS}
        results = {}
        one_point = {}
        for name, future in futures.items():
            entry, code, text = future.result()
            failure = f"ngspice exit {code}" if code else ""
            widths = widths_from_log(text, runs)
            rows = [row for row in record(widths, fclk, t1, t2) if row[0] in temperatures]
            results[name] = (entry, rows, failure)
            if intercept is not None:
                rows = [row for row in one_point_record(widths, fclk, t1, intercept) if row[0] in temperatures]
                one_point[name] = (entry, rows, failure)
    except (CornerError, MeasureError, OSError, KeyError) as failure:
        print(f"sweep.py: {failure}", file=sys.stderr)
        return 1
    text = table(results, args.netlist, fclk, t1, t2)
    Path(args.out).write_text(text)
    sys.stdout.write(text)
    if intercept is not None:
        text = table(one_point, args.netlist, fclk, t1, t2, intercept)
        Path(args.one_point_out).write_text(text)
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
