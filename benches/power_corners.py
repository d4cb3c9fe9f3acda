import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

from corner import CornerError, corner, header, spice_options
from measure import MeasureError, count_of, figure, frame_power, pulse_width, read_figures

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

from logic_power import window_power  # noqa: E402
from report import KIT_LIB, RESULTS, FlowError  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
CELLS = KIT / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
CONFIG = ROOT / "signoff" / "hoist_therm.toml"
BENCH_RUNS = ROOT / "build" / "signoff" / "hoist_therm.sim.power" / "spec" / "power"
WORK = ROOT / "build" / "power_corners"
PREFIX = "sky130_fd_sc_hd__"

# corner, temperature, nearest Liberty of the kit for the switching energy
CORNERS = (
    ("ss", 0, "ss_n40C_1v60"),
    ("tt", 27, "tt_025C_1v80"),
    ("ff", 90, "ff_100C_1v95"),
)
# The power bench's post step rewrites build/flow/power with its own count at
# tt_025C_1v80, so tt runs last and leaves there what the tt bench leaves.
BENCH_ORDER = ("ss", "ff", "tt")

POWER_PINS = ("VGND", "VNB", "VPB", "VPWR")
OUTPUT_PINS = ("X", "Y", "Q", "Q_N", "GCLK", "COUT", "SUM", "HI", "LO")
OUTPUT_LOAD_F = 10e-15  # set_load of the SDC

# IDLE TRANSIENT
# Reset is held for four clock periods and the clock runs for STOP periods,
# enough to release the reset synchronisers and close the first clock gate.
# The clock is then held low, and the leakage is averaged over two windows
# (seconds), of which the second is the figure once both agree.
PERIOD_S = 50e-9
RESET_END = 4.25
STOP = 20
STATIC_S = (250e-6, 500e-6, 1e-3)
SETTLE_TOLERANCE = 0.02
EDGE_S = 100e-12

# The whole netlist keeps the project's gmin, abstol and Gear integration but
# loosens reltol and chgtol. At the project's own values its running clock
# advanced 55 ns in 7 minutes, and at the looser ones the charge of the one
# cell that the clock reaches in idle is lost in the integration error (its
# mean supply current read -0.12 nA at ss), while a leakage needs neither.
LOOSER = {"reltol": "1e-3", "chgtol": "1e-16"}

# CLOCK PATH
# In idle the clock reaches only the first gate (an or2 with B held high), so
# what the running clock costs is taken from the driver, the clk net and that
# gate alone, at the project's own tolerances. Periods of the clock.
CLOCK_RUNNING = (10, 30, 50)
CLOCK_STATIC = (60, 100)

# The kit's ss corner narrows the hvt pfet of W 0.42 and L 0.5 um (bin 45)
# until its pclm is negative, which ngspice refuses, and of the cells used
# only dlygate4sd3_1 holds that device. At ss each is replaced by an ideal
# buffer that draws nothing from the logic's supply, and its leakage is
# bounded from above on the tt models at the same supply and temperature.
STAND_INS = {"ss": ("dlygate4sd3_1",)}

IDLE_LEVELS = (("busy", 0), ("valid", 0), ("en", 0), ("pre_n", 1))


class PowerError(Exception):
    pass


# COMMANDS

def run(command, log, cwd=ROOT, env=None):
    """Runs a command into its log and returns its exit code and the CPU seconds of it and its children."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                       env={**os.environ, **(env or {})})
        except OSError as failure:
            raise PowerError(f"{command[0]}: {failure}") from failure
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


# ANALOG PART

def analog_figures(text):
    """Energy and time of one conversion and idle power of the core, from the power bench's log."""
    figures = read_figures(text)
    found = {
        "rate_hz": figure(figures, "rate_hz"),
        "energy_j": figure(figures, "energy_conversion"),
        "time_s": figure(figures, "time_conversion"),
        "idle_w": figure(figures, "power_idle"),
        "width_s": pulse_width(figure(figures, "release_run"), figure(figures, "cmp_run")),
    }
    if found["energy_j"] <= 0 or found["time_s"] <= 0 or found["idle_w"] < 0:
        raise PowerError(f"conversion of {found['energy_j']:g} J in {found['time_s']:g} s,"
                         f" idle {found['idle_w']:g} W")
    return found


def run_analog(name, temp, folder):
    """The power bench at one corner, its logs copied out before the next run empties the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in BENCH_RUNS.glob(f"{name}_temp_*"):
        shutil.rmtree(stale)
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "power", "--corner", name,
               "--at", f"temp={temp}", "-j", "1"]
    _, cpu = run(command, folder / "signoff.log")
    runs = sorted(BENCH_RUNS.glob(f"{name}_temp_*"))
    if len(runs) != 1:
        raise PowerError(f"power bench left {len(runs)} run folders for {name}, see {folder / 'signoff.log'}")
    for part in ("run.sp", "run.log", "post.log"):
        if (runs[0] / part).exists():
            shutil.copy(runs[0] / part, folder / part)
    # The row may miss its limit away from tt, so the figures decide, not the exit code.
    return analog_figures((folder / "run.log").read_text()), cpu


# LOGIC SWITCHING

def liberty_voltage(path):
    match = re.search(r"^\s*nom_voltage\s*:\s*([0-9.]+)\s*;", Path(path).read_text(), re.M)
    if not match:
        raise PowerError(f"{Path(path).name} gives no nom_voltage")
    return float(match.group(1))


def liberty_window(text, vdd):
    """Total, leakage and switching power of one report_power window, input port nets included."""
    try:
        total = window_power(text, vdd)
    except FlowError as failure:
        raise PowerError(str(failure)) from failure
    found = re.findall(r"^power (\S+) (\S+) (\S+) (\S+)$", text, re.M)
    leakage = float(found[0][2])
    if not (math.isfinite(leakage) and 0 <= leakage < total):
        raise PowerError(f"leakage of {leakage:g} W against {total:g} W in all")
    return {"total_w": total, "leakage_w": leakage, "switching_w": total - leakage}


def run_logic(count, liberty, folder):
    """report_power of one conversion of this count and of an idle window, at one Liberty."""
    folder.mkdir(parents=True, exist_ok=True)
    library = KIT_LIB / f"sky130_fd_sc_hd__{liberty}.lib"
    vdd = liberty_voltage(library)
    command = [sys.executable, str(ROOT / "flow" / "logic_power.py"), "--cycles", str(count),
               "--liberty", str(library), "--vdd", f"{vdd:g}", "--work", str(folder)]
    code, cpu = run(command, folder / "logic_power.log")
    text = (folder / "logic_power.log").read_text()
    if code != 0:
        raise PowerError(f"logic power at {liberty}: {text.strip()[-300:]}")
    figures = read_figures(text)
    found = {
        "liberty": liberty,
        "vdd": vdd,
        "time_s": figure(figures, "logic_conversion_us") * 1e-6,
        "conversion": liberty_window((folder / "conversion_power.log").read_text(), vdd),
        "idle": liberty_window((folder / "idle_power.log").read_text(), vdd),
    }
    return found, cpu


# LOGIC IDLE ON TRANSISTORS

def node(name):
    """A SPICE node for a Verilog or SPEF net name."""
    plain = name.strip().lstrip("\\").replace("\\", "")
    if not plain:
        raise PowerError("empty net name")
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", plain)


def subckt_ports(text):
    """Ports and device count of every subcircuit in a cell library."""
    cells = {}
    current = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1]
            cells[current] = {"ports": [field for field in fields[2:] if "=" not in field], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] in "xmrcd":
            cells[current]["devices"] += 1
    return cells


INSTANCE = re.compile(r"^\s*(" + PREFIX + r"\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
PIN = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]+)?\s*\)")


def verilog_instances(text):
    """Kind, name and pin to net of every cell instance in a flat gate netlist."""
    if re.search(r"^\s*assign\b", text, re.M):
        raise PowerError("the netlist has assign statements")
    found = []
    for kind, name, pins in INSTANCE.findall(text):
        connections = {pin: net for pin, net in PIN.findall(pins)}
        if not connections:
            raise PowerError(f"instance {name.strip()} has no pins")
        found.append((kind, name.strip().lstrip("\\"), connections))
    if not found:
        raise PowerError("no cell instances in the netlist")
    return found


def verilog_ports(text):
    ports = {}
    for direction, bus, names in re.findall(r"^\s*(input|output)\s+(\[\d+:\d+\])?\s*([^;]+);", text, re.M):
        for name in names.split(","):
            name = name.strip()
            if bus:
                high, low = (int(value) for value in bus[1:-1].split(":"))
                for bit in range(min(high, low), max(high, low) + 1):
                    ports[f"{name}[{bit}]"] = direction
            else:
                ports[name] = direction
    return ports


def def_components(text):
    """Count of each cell kind in a DEF's components."""
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not section:
        raise PowerError("the DEF has no components")
    counts = {}
    for kind in re.findall(r"^\s*-\s+\S+\s+(\S+)", section.group(1), re.M):
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def wire_caps(text):
    """Total capacitance of every net in a SPEF, in farads, by net name."""
    unit = re.search(r"^\*C_UNIT\s+(\S+)\s+(FF|PF|NF|UF)\b", text, re.M)
    if not unit:
        raise PowerError("the SPEF has no capacitance unit")
    scale = float(unit.group(1)) * {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}[unit.group(2)]
    names = dict(re.findall(r"^(\*\d+)\s+(\S+)$", text, re.M))
    caps = {}
    for net, total in re.findall(r"^\*D_NET\s+(\S+)\s+(\S+)", text, re.M):
        caps[names.get(net, net).replace("\\", "")] = float(total) * scale
    if not caps:
        raise PowerError("the SPEF has no nets")
    return caps


def logic_netlist(verilog, spef, defs, library, stand_ins=()):
    """Lines of the routed logic on the kit's cells, with the count of each kind, the cells that
    only the DEF holds, the ports and the stand-ins."""
    cells = subckt_ports(library)
    ports = verilog_ports(verilog)
    lines = []
    kinds = {}
    replaced = {}
    used = set()
    for kind, name, connections in verilog_instances(verilog):
        if kind not in cells:
            raise PowerError(f"{kind} is not in the kit's cell netlists")
        short = kind[len(PREFIX):]
        instance = "x" + node(name)[2:]
        if instance in used:
            raise PowerError(f"two instances map to {instance}")
        used.add(instance)
        for pin in connections:
            if pin not in cells[kind]["ports"]:
                raise PowerError(f"{name} connects {pin}, which {kind} does not have")
        if short in stand_ins:
            if set(cells[kind]["ports"]) != set(POWER_PINS) | {"A", "X"} or not connections.get("A"):
                raise PowerError(f"{kind} is no buffer, so no ideal buffer can stand in for it")
            replaced[short] = replaced.get(short, 0) + 1
            output = node(connections["X"]) if connections.get("X") else f"open_{instance}_X"
            lines.append(f"b{instance[1:]} {output} 0 v = {{supply / 2}} * "
                         f"(1 + tanh(20 * (v({node(connections['A'])}) - {{supply / 2}})))")
            continue
        kinds[short] = kinds.get(short, 0) + 1
        nodes = []
        for pin in cells[kind]["ports"]:
            if pin in ("VGND", "VNB"):
                nodes.append("0")
            elif pin in ("VPB", "VPWR"):
                nodes.append(f"vpwr_{short}")
            elif connections.get(pin):
                nodes.append(node(connections[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(f"open_{instance}_{pin}")
            else:
                raise PowerError(f"input {pin} of {name} is not connected")
        lines.append(f"{instance} {' '.join(nodes)} {kind}")

    # Cells that only the DEF holds connect to the rails alone.
    physical = {}
    for kind, number in sorted(def_components(defs).items()):
        short = kind[len(PREFIX):]
        if short in kinds or short in replaced:
            continue
        if kind not in cells:
            raise PowerError(f"{kind} of the DEF is not in the kit's cell netlists")
        if any(pin not in POWER_PINS for pin in cells[kind]["ports"]):
            raise PowerError(f"{kind} is in the DEF alone but has signal pins")
        physical[short] = (number, cells[kind]["devices"])
        if cells[kind]["devices"]:
            kinds[short] = number
            for index in range(number):
                rails = ["0" if pin in ("VGND", "VNB") else f"vpwr_{short}" for pin in cells[kind]["ports"]]
                lines.append(f"x{short}_{index} {' '.join(rails)} {kind}")

    caps = wire_caps(spef)
    nets = {node(net) for _, _, connections in verilog_instances(verilog) for net in connections.values() if net}
    nets |= {node(port) for port in ports}
    for index, (net, farads) in enumerate(sorted(caps.items())):
        if node(net) not in nets:
            raise PowerError(f"SPEF net {net} is not in the netlist")
        if farads > 0:
            lines.append(f"cwire{index} {node(net)} 0 {farads:.6g}")
    for port, direction in sorted(ports.items()):
        if direction == "output":
            lines.append(f"cload_{node(port)[2:]} {node(port)} 0 {OUTPUT_LOAD_F:g}")
    missing = set(stand_ins) - set(replaced)
    if missing:
        raise PowerError(f"no {', '.join(sorted(missing))} in the netlist to replace")
    return lines, kinds, physical, ports, replaced


def logic_options(options):
    for name, value in LOOSER.items():
        options, found = re.subn(rf"\b{name}=\S+", f"{name}={value}", options)
        if not found:
            options += f" {name}={value}"
    return options


def clock_points(vdd, periods):
    """PWL of a clock that rises at every period from zero and stops low after that many periods."""
    points = ["0 0"]
    for index in range(periods):
        rise = index * PERIOD_S
        fall = rise + PERIOD_S / 2
        points += [f"{rise + EDGE_S:g} {vdd}", f"{fall:g} {vdd}", f"{fall + EDGE_S:g} 0",
                   f"{rise + PERIOD_S:g} 0"]
    return points


def pwl_lines(name, plus, minus, points):
    lines = [f"{name} {plus} {minus} pwl("]
    lines += [f"+ {' '.join(points[index:index + 8])}" for index in range(0, len(points), 8)]
    return lines + ["+ )"]


def echo_meas(name, expression):
    """A measurement printed once as a figure line, since ngspice prints some of its own that way."""
    return [f"meas tran measured_{name} {expression}", f"echo \"{name} = $&measured_{name}\""]


def driver_lines(clk):
    """The SDC's driving cell on clk and an unloaded copy, each on its own supply."""
    return [
        "* The SDC's driving cell takes the clock onto clk from its own supply, and",
        "* an unloaded copy beside it gives the part that is its own, so that their",
        "* difference is what charging the clk net costs.",
        "vdriver driver_supply 0 {supply}",
        f"xdriver clock_source 0 0 driver_supply driver_supply {clk} {PREFIX}buf_2",
        "vreference reference_supply 0 {supply}",
        f"xreference clock_source 0 0 reference_supply reference_supply reference_out {PREFIX}buf_2",
    ]


def idle_deck(corner_header, logic_lines, kinds, ports, vdd):
    """The whole netlist: reset released, no request, the clock run for a while and then held low."""
    for port in ("clk", "rst_n", "req", "cmp"):
        if ports.get(port) != "input":
            raise PowerError(f"the netlist has no input {port}")
    reset_end = RESET_END * PERIOD_S
    stop = STOP * PERIOD_S
    lines = [
        "hoist-therm logic idle: routed gate netlist on the kit's cells",
        corner_header.rstrip(),
        f".include {CELLS}",
        f".param supply={vdd}",
        "",
        "* LOGIC",
        "vsupply supply 0 {supply}",
    ]
    lines += [f"vmeter_{kind} supply vpwr_{kind} 0" for kind in sorted(kinds)]
    lines += logic_lines
    lines += ["", "* CLOCK AND INPUTS"]
    lines += pwl_lines("vclock", "clock_source", "0", clock_points(vdd, STOP))
    lines += driver_lines(node("clk"))
    lines += [
        f"vreset {node('rst_n')} 0 pwl(0 0 {reset_end:g} 0 {reset_end + EDGE_S:g} {{supply}})",
        f"vrequest {node('req')} 0 0",
        f"vcompare {node('cmp')} 0 0",
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(["i(vsupply)"] + [f"i(vmeter_{kind})" for kind in sorted(kinds)]
                           + [f"v({node(port)})" for port, _ in IDLE_LEVELS] + [f"v({node('counter.clk')})"]),
        f"tran 5n {STATIC_S[-1]:g} 0 20u",
    ]

    # Idle state before the clock stops, and the gated clock held high once the gate has closed
    for port, _ in IDLE_LEVELS:
        lines += echo_meas(f"level_{port}", f"find v({node(port)}) at={stop:g}")
    lines += echo_meas("gated_clock_low", f"min v({node('counter.clk')}) from={stop / 2:g} to={stop:g}")

    windows = {"a": STATIC_S[:2], "b": STATIC_S[1:]}
    for label, (start, end) in windows.items():
        lines += echo_meas(f"supply_static_{label}", f"avg i(vsupply) from={start:g} to={end:g}")
    start, end = windows["b"]
    for kind in sorted(kinds):
        lines += echo_meas(f"cell_static_{kind}", f"avg i(vmeter_{kind}) from={start:g} to={end:g}")
    lines += [f"echo \"vdd = {vdd}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settled(first, second, what):
    if not (math.isfinite(first) and math.isfinite(second)):
        raise PowerError(f"{what} is not a number")
    if abs(second - first) > SETTLE_TOLERANCE * abs(second):
        raise PowerError(f"{what} moved from {first:.4g} to {second:.4g} A between its windows")


def idle_figures(text, kinds):
    """Leakage of the logic on transistors, clock stopped, in all and by cell kind, from the idle log."""
    figures = read_figures(text)
    vdd = figure(figures, "vdd")
    for port, level in IDLE_LEVELS:
        if abs(figure(figures, f"level_{port}") - level * vdd) > 0.1 * vdd:
            raise PowerError(f"{port} is not {level} in idle")
    if figure(figures, "gated_clock_low") < 0.9 * vdd:
        raise PowerError("the gated clock runs in idle")

    # Sources deliver negative current.
    supply = {label: -figure(figures, f"supply_static_{label}") for label in ("a", "b")}
    settled(supply["a"], supply["b"], "supply current")
    if supply["b"] <= 0:
        raise PowerError("the logic draws no supply current")
    cells = {kind: figure(figures, f"cell_static_{kind}") * vdd for kind in kinds}
    total = sum(cells.values())
    if abs(total - supply["b"] * vdd) > 1e-3 * supply["b"] * vdd:
        raise PowerError(f"cells add up to {total:g} W of {supply['b'] * vdd:g} W")
    return {"vdd": vdd, "static_w": supply["b"] * vdd, "cells": cells}


def clock_deck(corner_header, clk_farads, vdd):
    """Driver, clk net and the first clock gate with its B input high, as in idle."""
    lines = [
        "hoist-therm logic idle: the clock path",
        corner_header.rstrip(),
        f".include {CELLS}",
        f".param supply={vdd}",
        "",
        "vgate gate_supply 0 {supply}",
        f"xgate clk gate_closed 0 0 gate_supply gate_supply gated {PREFIX}or2_1",
        "vclosed gate_closed 0 {supply}",
        f"cwire clk 0 {clk_farads:.6g}",
    ]
    lines += pwl_lines("vclock", "clock_source", "0", clock_points(vdd, CLOCK_RUNNING[-1]))
    lines += driver_lines("clk")
    lines += [".control", "set num_threads=1", "save i(vgate) i(vdriver) i(vreference)",
              f"tran 0.1n {CLOCK_STATIC[-1] * PERIOD_S:g}"]
    windows = {"running_a": CLOCK_RUNNING[:2], "running_b": CLOCK_RUNNING[1:], "static": CLOCK_STATIC}
    for label, (start, end) in windows.items():
        span = f"from={start * PERIOD_S:g} to={end * PERIOD_S:g}"
        for source in ("gate", "driver", "reference"):
            if label == "static" and source != "gate":
                continue
            lines += echo_meas(f"{source}_{label}", f"avg i(v{source}) {span}")
    lines += [f"echo \"vdd = {vdd}\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_figures(text):
    """What the running clock adds in idle: the clk net's charge and the first gate's own, in watts."""
    figures = read_figures(text)
    vdd = figure(figures, "vdd")
    net = {label: figure(figures, f"reference_{label}") - figure(figures, f"driver_{label}")
           for label in ("running_a", "running_b")}
    gate = {label: -figure(figures, f"gate_{label}") for label in ("running_a", "running_b", "static")}

    # Part of the clock's charge reaches the gate's supply through its input
    # pfet, so the gate alone may read a little below its stopped current.
    extra = {label: net[label] + gate[label] - gate["static"] for label in net}
    settled(extra["running_a"], extra["running_b"], "clock current")
    if net["running_b"] <= 0 or extra["running_b"] <= 0:
        raise PowerError("the running clock draws no current")
    return {"clock_net_w": net["running_b"] * vdd, "gate_w": (gate["running_b"] - gate["static"]) * vdd}


def bound_deck(corner_header, kind, ports, vdd):
    """One cell of a buffer kind with its input low and one with it high, for its leakage."""
    lines = [
        f"hoist-therm logic idle: leakage bound of {kind}",
        corner_header.rstrip(),
        f".include {CELLS}",
    ]
    for level in ("low", "high"):
        pins = {"A": "0" if level == "low" else f"supply_{level}", "X": f"out_{level}",
                "VGND": "0", "VNB": "0", "VPB": f"supply_{level}", "VPWR": f"supply_{level}"}
        lines.append(f"v{level} supply_{level} 0 {vdd}")
        lines.append(f"x{level} {' '.join(pins[pin] for pin in ports)} {PREFIX}{kind}")
    lines += [
        ".control",
        "set num_threads=1",
        "op",
        "echo \"bound_low = $&i(vlow)\"",
        "echo \"bound_high = $&i(vhigh)\"",
        f"echo \"vdd = {vdd}\"",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bound_figure(text):
    """Leakage of one cell, the larger of its two input levels, in watts."""
    figures = read_figures(text)
    vdd = figure(figures, "vdd")
    currents = [-figure(figures, f"bound_{level}") for level in ("low", "high")]
    if min(currents) <= 0:
        raise PowerError("a bound cell draws no current")
    return max(currents) * vdd


def run_ngspice(folder, deck, text):
    (folder / deck).write_text(text)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    log = folder / deck.replace(".sp", ".log")
    code, cpu = run(["ngspice", "-b", deck], log, cwd=folder)
    output = log.read_text()
    if code != 0 or re.search(r"^\s*(Error|Fatal)", output, re.M | re.I):
        raise PowerError(f"ngspice exit {code}, see {log}")
    return output, cpu


def clock_load(spef, verilog):
    """Wire capacitance of clk, once the netlist shows that in idle only the first clock gate sees it."""
    loads = [(kind, name, pin) for kind, name, connections in verilog_instances(verilog)
             for pin, net in connections.items() if net and net.strip() == "clk"]
    if loads != [(PREFIX + "or2_1", "clock_gate", "A")]:
        raise PowerError(f"clk reaches {loads}, not the first clock gate alone")
    caps = wire_caps(spef)
    if "clk" not in caps:
        raise PowerError("the SPEF has no clk net")
    return caps["clk"]


def run_idle(name, temp, folder):
    folder.mkdir(parents=True, exist_ok=True)
    entry = corner(name)
    vdd = entry["vdd"]
    for path in (CELLS, RESULTS / "6_final.v", RESULTS / "6_final.spef", RESULTS / "6_final.def"):
        if not path.is_file():
            raise PowerError(f"{path} is missing")
    library = CELLS.read_text()
    cells = subckt_ports(library)
    verilog = (RESULTS / "6_final.v").read_text()
    spef = (RESULTS / "6_final.spef").read_text()
    logic, kinds, physical, ports, replaced = logic_netlist(
        verilog, spef, (RESULTS / "6_final.def").read_text(), library, STAND_INS.get(name, ()))
    options = spice_options()
    cpu = {}

    text, cpu["netlist"] = run_ngspice(folder, "idle.sp", idle_deck(
        header(entry, KIT, temp=temp, options=logic_options(options)), logic, kinds, ports, vdd))
    found = idle_figures(text, kinds)

    text, cpu["clock path"] = run_ngspice(folder, "clock.sp", clock_deck(
        header(entry, KIT, temp=temp, options=options), clock_load(spef, verilog), vdd))
    found.update(clock_figures(text))

    bounds = {}
    for kind, number in replaced.items():
        text, cpu[f"{kind} bound"] = run_ngspice(folder, f"bound_{kind}.sp", bound_deck(
            header(entry, KIT, temp=temp, options=options, process="tt"), kind, cells[PREFIX + kind]["ports"], vdd))
        bounds[kind] = bound_figure(text) * number
        found["cells"][kind] = bounds[kind]
        found["static_w"] += bounds[kind]
    found["cells_w"] = found["static_w"] + found["gate_w"]
    found["idle_w"] = found["cells_w"] + found["clock_net_w"]
    found["kinds"] = {**kinds, **replaced}
    found["physical"] = physical
    found["bounds"] = bounds
    return found, cpu


# COMPOSITION

def compose(analog, logic, idle):
    """One corner's record. The logic's conversion takes report_power's switching at its Liberty and the
    transistor leakage, and its idle the transistor leakage and what the running clock costs."""
    rate = analog["rate_hz"]
    switching_j = logic["conversion"]["switching_w"] * logic["time_s"]
    logic_j = switching_j + idle["static_w"] * logic["time_s"]
    shares = {}
    for part, (energy, busy, idle_w) in {"analog": (analog["energy_j"], analog["time_s"], analog["idle_w"]),
                                          "logic": (logic_j, logic["time_s"], idle["idle_w"])}.items():
        composed = frame_power(energy, busy, idle_w, rate)
        shares[f"{part} conversion"] = composed["conversion_w"]
        shares[f"{part} idle"] = composed["idle_w"]
    return {
        "count": count_of(analog["width_s"], 1 / PERIOD_S),
        "analog_j": analog["energy_j"],
        "logic_j": logic_j,
        "energy_j": analog["energy_j"] + logic_j,
        "analog_w": shares["analog conversion"] + shares["analog idle"],
        "logic_w": shares["logic conversion"] + shares["logic idle"],
        "power_w": sum(shares.values()),
        "analog_idle_w": analog["idle_w"],
        "logic_idle_w": idle["idle_w"],
        "dominant": max(shares, key=shares.get),
        "shares": shares,
    }


# TABLE

MAIN_COLUMNS = ("corner", "temp_c", "vdd_v", "count", "analog_us", "logic_us", "energy_nj", "analog_nj",
                "logic_nj", "power_uw", "analog_uw", "logic_uw", "analog_idle_uw", "logic_idle_uw", "dominant")
LOGIC_COLUMNS = ("corner", "liberty", "switching_uw", "liberty_leakage_uw", "liberty_idle_uw",
                 "leakage_uw", "clock_gate_uw", "clock_net_uw", "idle_uw")


def row(values, widths):
    first, *rest = values
    return (f"{first:<{widths[0]}}" + "".join(f"{value:>{width}}" for value, width in zip(rest, widths[1:]))).rstrip()


def table(results):
    lines = [
        "# Generated by benches/power_corners.py (make power-corners); do not edit.",
        "# Each corner at its own supply and temperature, one conversion in a 50 ms frame (20 a second), each part",
        "# over its own conversion time (analog_us, logic_us). Records only, no row reads them.",
        "# analog: the power bench's transient of the extracted core (signoff sim power --corner C --at temp=T).",
        "# logic, converting: report_power's switching at the Liberty below, with the activity of one conversion of",
        "# that corner's own count, plus the transistor leakage. logic, idle: transistor leakage of the routed gate",
        "# netlist on the kit's cell netlists with the clock held low, plus what the running clock costs on",
        "# transistors in the clk net and the first clock gate, the only cell that it reaches in idle.",
        "# dominant: the largest of analog and logic, each converting and in idle, within power_uw.",
    ]
    widths = (7, 7, 7, 8, 11, 11, 11, 11, 10, 10, 11, 10, 16, 15, 19)
    lines.append(row(MAIN_COLUMNS, widths))
    for name, temp, _ in CORNERS:
        record = results[name]
        lines.append(row((
            name, temp, f"{record['vdd']:.2f}", record["count"],
            f"{record['analog_s'] * 1e6:.1f}", f"{record['logic_s'] * 1e6:.1f}",
            f"{record['energy_j'] * 1e9:.4g}", f"{record['analog_j'] * 1e9:.4g}", f"{record['logic_j'] * 1e9:.4g}",
            f"{record['power_w'] * 1e6:.4g}", f"{record['analog_w'] * 1e6:.4g}", f"{record['logic_w'] * 1e6:.4g}",
            f"{record['analog_idle_w'] * 1e6:.3g}", f"{record['logic_idle_w'] * 1e6:.4g}",
            record["dominant"].replace(" ", "_"),
        ), widths))

    lines += [
        "",
        "# Logic in detail, uW. switching: report_power over the conversion less its leakage, input port nets",
        "# included. liberty_leakage and liberty_idle: report_power's leakage and whole idle power at that Liberty,",
        "# for comparison only. leakage, clock_gate and clock_net: the transistor idle figures, whose sum is idle.",
    ]
    widths = (7, 15, 14, 20, 17, 12, 15, 14, 12)
    lines.append(row(LOGIC_COLUMNS, widths))
    for name, _, liberty in CORNERS:
        record = results[name]
        lines.append(row((
            name, liberty, f"{record['switching_w'] * 1e6:.4g}", f"{record['liberty_leakage_w'] * 1e6:.4g}",
            f"{record['liberty_idle_w'] * 1e6:.4g}", f"{record['static_w'] * 1e6:.4g}",
            f"{record['gate_w'] * 1e6:.4g}", f"{record['clock_net_w'] * 1e6:.4g}",
            f"{record['logic_idle_w'] * 1e6:.4g}",
        ), widths))

    hot = CORNERS[-1][0]
    kinds = results[hot]["kinds"]
    order = sorted(kinds, key=lambda kind: -results[hot]["cells"][kind])
    lines += ["", f"# Transistor leakage of the logic by cell kind, clock held low, nW, largest at {hot} first."]
    widths = (18, 7) + (11,) * len(CORNERS)
    lines.append(row(("cell", "number") + tuple(f"{name}_nw" for name, _, _ in CORNERS), widths))
    for kind in order:
        lines.append(row((kind, kinds[kind]) + tuple(
            f"{results[name]['cells'][kind] * 1e9:.4g}" for name, _, _ in CORNERS), widths))
    for name, _, _ in CORNERS:
        for kind in results[name].get("bounds", {}):
            lines.append(f"# {kind} at {name}: ideal buffers in the netlist, and the leakage above is a bound")
            lines.append("# from above on the tt models, because the kit's ss models of its hvt pfet (W 0.42, L 0.5 um)")
            lines.append("# fail ngspice's parameter check.")
    held = [f"{number} {kind}" for kind, (number, devices) in sorted(results[hot]["physical"].items())
            if not devices]
    if held:
        lines.append(f"# The DEF also places {', '.join(held)}, which hold no devices.")
    return "\n".join(lines) + "\n"


# MAIN

def measure_corner(name, temp, liberty, cpu):
    analog, cpu[f"{name} power bench"] = run_analog(name, temp, WORK / name / "analog")
    count = count_of(analog["width_s"], 1 / PERIOD_S)
    logic, cpu[f"{name} report_power"] = run_logic(count, liberty, WORK / name / "logic")
    return analog, logic


def main(argv):
    parser = argparse.ArgumentParser(description="power records at ss, 0 C, tt, 27 C and ff, 90 C")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    temps = {name: temp for name, temp, _ in CORNERS}
    libraries = {name: liberty for name, _, liberty in CORNERS}
    cpu = {}
    idle = {}
    failures = []

    # Transistor idle beside the bench, so that two ngspice runs at most share the machine.
    def idle_runs():
        for name, temp, _ in CORNERS:
            try:
                idle[name], seconds = run_idle(name, temp, WORK / name / "idle")
                cpu.update({f"{name} idle, {step}": value for step, value in seconds.items()})
            except (PowerError, MeasureError, CornerError, OSError) as failure:
                failures.append(f"{name} idle: {failure}")

    worker = threading.Thread(target=idle_runs)
    started = time.monotonic()
    worker.start()
    parts = {}
    for name in BENCH_ORDER:
        try:
            parts[name] = measure_corner(name, temps[name], libraries[name], cpu)
        except (PowerError, MeasureError, OSError) as failure:
            failures.append(f"{name}: {failure}")
    worker.join()
    for step, seconds in cpu.items():
        print(f"cpu {step}: {seconds:.1f} s")
    print(f"wall {time.monotonic() - started:.0f} s")
    if failures:
        for failure in failures:
            print(f"power_corners.py: {failure}", file=sys.stderr)
        return 1

    results = {}
    for name, temp, _ in CORNERS:
        analog, logic = parts[name]
        record = compose(analog, logic, idle[name])
        record.update({
            "vdd": idle[name]["vdd"],
            "analog_s": analog["time_s"],
            "logic_s": logic["time_s"],
            "switching_w": logic["conversion"]["switching_w"],
            "liberty_leakage_w": logic["idle"]["leakage_w"],
            "liberty_idle_w": logic["idle"]["total_w"],
            "static_w": idle[name]["static_w"],
            "gate_w": idle[name]["gate_w"],
            "clock_net_w": idle[name]["clock_net_w"],
            "cells": idle[name]["cells"],
            "kinds": idle[name]["kinds"],
            "physical": idle[name]["physical"],
            "bounds": idle[name]["bounds"],
        })
        results[name] = record
    text = table(results)
    Path(args.out).write_text(text)
    (WORK / "cpu.txt").write_text("".join(f"{step}: {seconds:.1f} s\n" for step, seconds in cpu.items()))
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
