import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import plot_layout  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "#1e88e5", "ss": "#e53935", "ff": "#43a047"}
COLUMNS = ("corner", "temp_c", "width_us", "count", "reading_c", "error_c")
POWER_CORNERS = ("ss", "tt", "ff")
POWER_COLUMNS = ("temp_c", "vdd_v", "power_uw", "analog_uw", "logic_uw", "analog_idle_uw", "logic_idle_uw")
PART_COLOURS = {"analog": "#1e88e5", "logic": "#e53935", "total": "#424242"}


class PlotError(Exception):
    pass


# TABLES

def read_table(path):
    """Rows of a sweep or trim table, by corner, as (temp_c, width_us, error_c)."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise PlotError(f"cannot read {path}: {failure}")
    rows = {}
    header_seen = False
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if tuple(fields) == COLUMNS:
            header_seen = True
            continue
        if not header_seen or len(fields) != len(COLUMNS):
            raise PlotError(f"{path}: unexpected line '{line}'")
        try:
            temp, width, error = float(fields[1]), float(fields[2]), float(fields[5])
        except ValueError:
            raise PlotError(f"{path}: unexpected line '{line}'")
        rows.setdefault(fields[0], []).append((temp, width, error))
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise PlotError(f"{path}: no rows for {', '.join(missing)}")
    return rows


def read_power_table(path):
    """The first table of doc/power_corners.txt, by corner, as a dict of its figures."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise PlotError(f"cannot read {path}: {failure}")
    columns = None
    rows = {}
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        if not line.strip():
            if rows:
                break
            continue
        fields = line.split()
        if columns is None:
            if fields[0] != "corner" or any(name not in fields for name in POWER_COLUMNS):
                raise PlotError(f"{path}: unexpected header '{line}'")
            columns = fields
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}: unexpected line '{line}'")
        values = dict(zip(columns, fields))
        try:
            rows[fields[0]] = {name: float(values[name]) for name in POWER_COLUMNS}
        except ValueError:
            raise PlotError(f"{path}: unexpected line '{line}'")
    missing = [corner for corner in POWER_CORNERS if corner not in rows]
    if missing:
        raise PlotError(f"{path}: no rows for {', '.join(missing)}")
    return rows


# PLOTS

def pulse_width(transistors, model, png):
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner in CORNERS:
        temps, widths, _ = zip(*model[corner])
        axes.plot(temps, widths, color=COLOURS[corner], label=f"{corner} model")
        temps, widths, _ = zip(*transistors[corner])
        axes.plot(temps, widths, "o", color=COLOURS[corner], label=f"{corner} transistors")
    axes.set_yscale("log")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Pulse width (us)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def trim_error(transistors, transistors_one_point, model, one_point, png):
    figure, axes = plt.subplots(figsize=(6, 5.4), dpi=100)
    for corner in CORNERS:
        temps, _, errors = zip(*model[corner])
        axes.plot(temps, errors, color=COLOURS[corner], label=f"{corner} model, two-point")
        temps, _, errors = zip(*one_point[corner])
        axes.plot(temps, errors, "--", color=COLOURS[corner], label=f"{corner} model, one-point")
        temps, _, errors = zip(*transistors[corner])
        axes.plot(temps, errors, "o", color=COLOURS[corner], label=f"{corner} transistors, two-point")
        temps, _, errors = zip(*transistors_one_point[corner])
        axes.plot(temps, errors, "s", markerfacecolor="none", color=COLOURS[corner],
                  label=f"{corner} transistors, one-point")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Error after trim (C)")
    axes.set_title("Two-point trim at 25 and 85 C, one-point at 25 C through A*, model in 1 C steps", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.13))
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def power_corners(rows, png):
    temps = [rows[corner]["temp_c"] for corner in POWER_CORNERS]
    figure, (busy, idle) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)

    series = (("total", "power_uw", "-"), ("analog", "analog_uw", "--"), ("logic", "logic_uw", "--"))
    for part, column, style in series:
        busy.plot(temps, [rows[corner][column] for corner in POWER_CORNERS], style, marker="o",
                  color=PART_COLOURS[part], label=part)
    busy.set_title("At 20 conversions a second", fontsize=9)
    busy.set_ylabel("Power (uW)")

    for part, column in (("analog", "analog_idle_uw"), ("logic", "logic_idle_uw")):
        idle.plot(temps, [rows[corner][column] for corner in POWER_CORNERS], "--", marker="o",
                  color=PART_COLOURS[part], label=part)
    idle.set_title("Idle", fontsize=9)

    labels = [f"{temp:g}\n{corner}, {rows[corner]['vdd_v']:.2f} V" for corner, temp in zip(POWER_CORNERS, temps)]
    for axes in (busy, idle):
        axes.set_xticks(temps, labels, fontsize=8)
        axes.set_yscale("log")
        axes.set_xlabel("Temperature (C) and corner")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from the recorded runs.")
    parser.add_argument("--sweep", default=str(ROOT / "doc" / "sweep_extracted.txt"))
    parser.add_argument("--sweep-one-point", default=str(ROOT / "doc" / "sweep_extracted_one_point.txt"))
    parser.add_argument("--trim", default=str(ROOT / "doc" / "trim_model.txt"))
    parser.add_argument("--one-point", default=str(ROOT / "doc" / "trim_one_point.txt"))
    parser.add_argument("--power", default=str(ROOT / "doc" / "power_corners.txt"))
    parser.add_argument("--gds", default=str(ROOT / "build" / "layout" / "hoist_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        transistors = read_table(args.sweep)
        transistors_one_point = read_table(args.sweep_one_point)
        model = read_table(args.trim)
        one_point = read_table(args.one_point)
        power = read_power_table(args.power)
    except PlotError as failure:
        print(f"plots.py: {failure}", file=sys.stderr)
        return 1
    pulse_width(transistors, model, out / "pulse_width.png")
    trim_error(transistors, transistors_one_point, model, one_point, out / "trim_error.png")
    power_corners(power, out / "power_corners.png")
    return plot_layout.main([args.gds, str(out / "hoist_core_layout.png")])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
