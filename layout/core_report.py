"""Area of the drawn core and the wiring capacitance of its SENSE and MID nets."""
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, figure, read_figures  # noqa: E402

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$")


class ReportError(Exception):
    pass


def value_of(text):
    match = NUMBER.match(text)
    if not match:
        raise ReportError(f"'{text}' is not a value")
    number, unit = match.groups()
    unit = unit.lower()
    scale = 1e6 if unit.startswith("meg") else SUFFIX.get(unit[:1])
    if scale is None:
        raise ReportError(f"'{text}' has an unknown unit")
    return float(number) * scale


def wiring_farads(netlist_text, net):
    """Sum of the two-terminal capacitors that touch net, in farads."""
    total = 0.0
    found = False
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) < 4 or not words[0][:1].upper() == "C":
            continue
        if net in (words[1], words[2]) and words[1] != words[2]:
            total += value_of(words[3])
            found = True
    if not found:
        raise ReportError(f"no capacitor on {net} in the extracted netlist")
    return total


def ports(netlist_text, cell):
    for line in netlist_text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise ReportError(f"no .subckt {cell} in the extracted netlist")


def schematic_node_ff(log_text):
    try:
        return figure(read_figures(log_text), "c_avg_ff")
    except MeasureError as failure:
        raise ReportError(f"sense_cv log: {failure}")


def area_um2(gds, cell):
    import klayout.db as kdb
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as failure:
        raise ReportError(f"cannot read {gds}: {failure}")
    top = layout.cell(cell)
    if top is None:
        raise ReportError(f"no cell {cell} in {gds}")
    box = top.dbbox()
    return box.width(), box.height()


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--sense-cv", required=True, help="log of the sense_cv block bench at tt")
    parser.add_argument("--cell", default="hoist_core")
    args = parser.parse_args(argv)
    try:
        text = Path(args.netlist).read_text()
        names = ports(text, args.cell)
        for net in ("SENSE", "MID"):
            if net not in names:
                raise ReportError(f"{net} is not a port of {args.cell}")
        sense = wiring_farads(text, "SENSE") * 1e15
        mid = wiring_farads(text, "MID") * 1e15
        schematic = schematic_node_ff(Path(args.sense_cv).read_text())
        width, height = area_um2(args.gds, args.cell)
    except (OSError, ReportError) as failure:
        print(f"core_report.py: {failure}", file=sys.stderr)
        return 1
    print(f"core_width_um = {width:.2f}")
    print(f"core_height_um = {height:.2f}")
    print(f"core_area_um2 = {width * height:.0f}")
    print(f"sense_wiring_ff = {sense:.2f}")
    print(f"mid_wiring_ff = {mid:.2f}")
    print(f"sense_node_schematic_ff = {schematic:.1f}")
    print(f"sense_node_share_pct = {sense / schematic * 100:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
