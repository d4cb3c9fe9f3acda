import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("ss", "tt", "ff")
NEEDED = ("temp_c", "vdd_v", "power_uw", "analog_uw", "logic_uw", "analog_idle_uw", "logic_idle_uw")
COLOURS = {"analog": "#1e88e5", "logic": "#e53935", "total": "#424242"}


class PlotError(Exception):
    pass


# TABLE

def read_table(path):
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
            if fields[0] != "corner" or any(name not in fields for name in NEEDED):
                raise PlotError(f"{path}: unexpected header '{line}'")
            columns = fields
            continue
        if len(fields) != len(columns):
            raise PlotError(f"{path}: unexpected line '{line}'")
        values = dict(zip(columns, fields))
        try:
            rows[fields[0]] = {name: float(values[name]) for name in NEEDED}
        except ValueError:
            raise PlotError(f"{path}: unexpected line '{line}'")
    missing = [corner for corner in CORNERS if corner not in rows]
    if missing:
        raise PlotError(f"{path}: no rows for {', '.join(missing)}")
    return rows


# PLOT

def draw(table_path, png_path):
    rows = read_table(table_path)
    temps = [rows[corner]["temp_c"] for corner in CORNERS]
    figure, (busy, idle) = plt.subplots(1, 2, figsize=(9, 4), dpi=100)

    series = (("total", "power_uw", "-"), ("analog", "analog_uw", "--"), ("logic", "logic_uw", "--"))
    for part, column, style in series:
        busy.plot(temps, [rows[corner][column] for corner in CORNERS], style, marker="o",
                  color=COLOURS[part], label=part)
    busy.set_title("At 20 conversions a second", fontsize=9)
    busy.set_ylabel("Power (uW)")

    for part, column in (("analog", "analog_idle_uw"), ("logic", "logic_idle_uw")):
        idle.plot(temps, [rows[corner][column] for corner in CORNERS], "--", marker="o",
                  color=COLOURS[part], label=part)
    idle.set_title("Idle", fontsize=9)

    labels = [f"{temp:g}\n{corner}, {rows[corner]['vdd_v']:.2f} V" for corner, temp in zip(CORNERS, temps)]
    for axes in (busy, idle):
        axes.set_xticks(temps, labels, fontsize=8)
        axes.set_yscale("log")
        axes.set_xlabel("Temperature (C) and corner")
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description="Power at 20 conversions a second and idle against temperature.")
    parser.add_argument("table")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        draw(args.table, args.png)
    except PlotError as failure:
        print(f"power_plot.py: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
