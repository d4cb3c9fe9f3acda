import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import power_corners  # noqa: E402
import plots  # noqa: E402
from measure import MeasureError, frame_power  # noqa: E402
from power_corners import PowerError  # noqa: E402

KINDS = {"dfrtp_1": 44, "or2_1": 1}


# A hand-written placement and parasitics of the small logic in
# tests/cases/power_corners_logic.v, kept here so that no file of the
# project looks like the flow's output.
PLACEMENT = r"""VERSION 5.8 ;
DESIGN hoist_logic ;
UNITS DISTANCE MICRONS 1000 ;
COMPONENTS 10 ;
    - FILLER_0_0 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1380 2720 ) N ;
    - FILLER_0_1 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 1840 2720 ) N ;
    - FILLER_0_2 sky130_fd_sc_hd__fill_1 + SOURCE DIST + PLACED ( 2300 2720 ) N ;
    - DECAP_0_0 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 2760 2720 ) N ;
    - DECAP_0_1 sky130_fd_sc_hd__decap_3 + SOURCE DIST + PLACED ( 4140 2720 ) N ;
    - TAP_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + SOURCE DIST + PLACED ( 5520 2720 ) N ;
    - _1_ sky130_fd_sc_hd__inv_1 + PLACED ( 5980 2720 ) N ;
    - clock_gate sky130_fd_sc_hd__or2_1 + PLACED ( 6900 2720 ) N ;
    - count\[0\]$_DFF_PN0_ sky130_fd_sc_hd__dfrtp_1 + PLACED ( 8280 2720 ) N ;
    - hold1 sky130_fd_sc_hd__dlygate4sd3_1 + PLACED ( 17020 2720 ) N ;
END COMPONENTS
END DESIGN
"""

PARASITICS = r"""*SPEF "ieee 1481-1999"
*DESIGN "hoist_logic"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER []
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP
*1 ctrl\.clk
*2 net1
*3 clk
*4 count[0]

*PORTS
busy O
clk I
cmp I
count[0] O
count[1] O
req I
rst_n I

*D_NET *1 0.0021
*CONN
*I *5:CLK I *D sky130_fd_sc_hd__dfrtp_1
*I *6:X O *D sky130_fd_sc_hd__or2_1
*CAP
1 *5:CLK 0.0021
*END

*D_NET *2 0.0004
*CONN
*I *6:B I *D sky130_fd_sc_hd__or2_1
*CAP
1 *6:B 0.0004
*END

*D_NET *3 0.0003
*CONN
*P *3 I
*I *6:A I *D sky130_fd_sc_hd__or2_1
*CAP
1 *6:A 0.0003
*END

*D_NET *4 0
*CONN
*P *4 O
*END
"""


def case(name):
    return (CASES / name).read_text()


# ANALOG PART

def test_analog_figures_of_the_ss_bench():
    found = power_corners.analog_figures(case("power_corners_bench_ss.log"))
    assert found["energy_j"] == pytest.approx(6.03654e-8)
    assert found["time_s"] == pytest.approx(0.0127133)
    assert found["idle_w"] == pytest.approx(3.9925e-13)
    assert found["width_s"] == pytest.approx(1.271335e-2 - 3.300811e-6)


def test_analog_frame_matches_the_bench_post_step():
    # post.py power printed analog_uw = 1.20731 from this log
    found = power_corners.analog_figures(case("power_corners_bench_ss.log"))
    parts = frame_power(found["energy_j"], found["time_s"], found["idle_w"], found["rate_hz"])
    assert sum(parts.values()) == pytest.approx(1.20731e-6, rel=1e-5)
    assert parts["idle_w"] == pytest.approx(3.9925e-13 * (0.05 - 0.0127133) * 20)


@pytest.mark.parametrize("old, new", [
    ("cmp_run             =  1.271335e-02\n", ""),
    ("energy_conversion = 6.03654E-08", "energy_conversion = 6.03654E-O8"),
    ("power_idle = 3.9925E-13", "power_idle = nan"),
    ("time_conversion = 0.0127133", "time_conversion = 0.0127133\ntime_conversion = 0.0127133"),
])
def test_garbled_bench_log_fails(old, new):
    text = case("power_corners_bench_ss.log")
    assert old in text
    with pytest.raises(MeasureError):
        power_corners.analog_figures(text.replace(old, new))


def test_conversion_past_the_frame_fails():
    with pytest.raises(MeasureError):
        frame_power(1e-6, 0.06, 1e-12, 20.0)


# LOGIC SWITCHING

def test_switching_leaves_out_leakage():
    ports = 0.5 * 1.8 ** 2 * (
        1.0709538995640894e-14 * 4e7
        + 2.7968653106257837e-15 * 2.35668e3
        + 3.2007020325146643e-15 * 1.17834e3
    )
    found = power_corners.liberty_window(case("flow_power_conversion.log"), 1.8)
    assert found["total_w"] == pytest.approx(5.733124999096617e-05 + ports)
    assert found["leakage_w"] == pytest.approx(1.201724497690293e-9)
    assert found["switching_w"] == pytest.approx(found["total_w"] - found["leakage_w"])


def test_stale_power_log_fails():
    with pytest.raises(PowerError):
        power_corners.liberty_window(case("flow_power_stale.log"), 1.8)


def test_liberty_voltage():
    assert power_corners.liberty_voltage(CASES / "power_corners_liberty.lib") == 1.6
    with pytest.raises(PowerError):
        power_corners.liberty_voltage(CASES / "power_corners_cells.spice")


# NETLIST

def netlist(verilog=None, stand_ins=()):
    return power_corners.logic_netlist(
        verilog or case("power_corners_logic.v"), PARASITICS,
        PLACEMENT, case("power_corners_cells.spice"), stand_ins)


def test_netlist_of_a_small_logic():
    lines, kinds, physical, ports, replaced = netlist()
    assert "xclock_gate n_clk n_net1 0 0 vpwr_or2_1 vpwr_or2_1 n_ctrl_clk sky130_fd_sc_hd__or2_1" in lines
    assert ("xcount_0___DFF_PN0_ n_ctrl_clk n_req n_rst_n 0 0 vpwr_dfrtp_1 vpwr_dfrtp_1 n_count_0_ "
            "sky130_fd_sc_hd__dfrtp_1") in lines
    assert kinds == {"or2_1": 1, "dfrtp_1": 1, "dlygate4sd3_1": 1, "inv_1": 1, "decap_3": 2}
    assert physical == {"decap_3": (2, 2), "fill_1": (3, 0), "tapvpwrvgnd_1": (1, 0)}
    assert "xdecap_3_1 0 0 vpwr_decap_3 vpwr_decap_3 sky130_fd_sc_hd__decap_3" in lines
    assert ports["count[1]"] == "output" and ports["rst_n"] == "input"
    assert replaced == {}


def test_wire_caps_in_farads():
    lines, *_ = netlist()
    caps = {line.split()[1]: float(line.split()[3]) for line in lines if line.startswith("cwire")}
    assert caps == {"n_ctrl_clk": pytest.approx(2.1e-15), "n_net1": pytest.approx(0.4e-15),
                    "n_clk": pytest.approx(0.3e-15)}


def test_stand_in_draws_from_no_supply():
    lines, kinds, _, _, replaced = netlist(stand_ins=("dlygate4sd3_1",))
    assert replaced == {"dlygate4sd3_1": 1}
    assert "dlygate4sd3_1" not in kinds
    stand_in = [line for line in lines if line.startswith("bhold1 ")]
    assert len(stand_in) == 1 and stand_in[0].startswith("bhold1 n_net1 0 v = ") and "v(n_cmp)" in stand_in[0]
    assert not any("vpwr_dlygate4sd3_1" in line for line in lines)


@pytest.mark.parametrize("old, new", [
    (".D(req),", ""),
    ("sky130_fd_sc_hd__inv_1 _1_", "sky130_fd_sc_hd__inv_8 _1_"),
    (".Y(busy)", ".Z(busy)"),
    ("endmodule", " assign busy = net1;\nendmodule"),
])
def test_broken_netlist_fails(old, new):
    text = case("power_corners_logic.v")
    assert old in text
    with pytest.raises(PowerError):
        netlist(text.replace(old, new))


def test_spef_net_outside_the_netlist_fails():
    with pytest.raises(PowerError):
        power_corners.logic_netlist(
            case("power_corners_logic.v"), PARASITICS.replace("*2 net1", "*2 net9"),
            PLACEMENT, case("power_corners_cells.spice"))


# IDLE ON TRANSISTORS

def test_leakage_of_known_log():
    found = power_corners.idle_figures(case("power_corners_idle.log"), KINDS)
    assert found["static_w"] == pytest.approx(1.9e-6 * 1.98)
    assert found["cells"] == {"dfrtp_1": pytest.approx(1.8e-6 * 1.98), "or2_1": pytest.approx(1.0e-7 * 1.98)}


@pytest.mark.parametrize("old, new", [
    # not settled between the two windows
    ("supply_static_a = -1.9e-06", "supply_static_a = -2.0e-06"),
    ("cell_static_or2_1 = 1.0e-07\n", ""),
    ("cell_static_or2_1 = 1.0e-07", "cell_static_or2_1 = 2.0e-07"),
    ("level_busy = 2.76429E-09", "level_busy = 1.98"),
    ("gated_clock_low = 1.97", "gated_clock_low = 0.01"),
    ("vdd = 1.98", "vdd = 1,98"),
])
def test_broken_idle_log_fails(old, new):
    text = case("power_corners_idle.log")
    assert old in text
    with pytest.raises((PowerError, MeasureError)):
        power_corners.idle_figures(text.replace(old, new, 1), KINDS)


def test_clock_path_of_known_log():
    found = power_corners.clock_figures(case("power_corners_clock.log"))
    assert found["clock_net_w"] == pytest.approx(1.0e-7 * 1.98)
    assert found["gate_w"] == pytest.approx(1.0e-10 * 1.98)


def test_swapped_clock_sources_fail():
    text = case("power_corners_clock.log")
    swapped = text.replace("driver", "swap").replace("reference", "driver").replace("swap", "reference")
    with pytest.raises(PowerError):
        power_corners.clock_figures(swapped)


def test_gate_returning_charge_is_kept():
    text = case("power_corners_clock.log").replace("gate_running_a = -1.5e-10", "gate_running_a = 7.0e-12")
    text = text.replace("gate_running_b = -1.5e-10", "gate_running_b = 7.0e-12")
    found = power_corners.clock_figures(text)
    assert found["gate_w"] == pytest.approx((-7.0e-12 - 5.0e-11) * 1.98)


def test_unsettled_clock_fails():
    text = case("power_corners_clock.log").replace("driver_running_a = -1.1e-07", "driver_running_a = -1.2e-07")
    with pytest.raises(PowerError):
        power_corners.clock_figures(text)


def test_clock_load_of_a_small_logic():
    assert power_corners.clock_load(PARASITICS, case("power_corners_logic.v")) \
        == pytest.approx(0.3e-15)
    with pytest.raises(PowerError):
        power_corners.clock_load(PARASITICS,
                                 case("power_corners_logic.v").replace(".A(net1)", ".A(clk)"))


def test_bound_takes_the_larger_level():
    text = "bound_low = -2e-12\nbound_high = -5e-12\nvdd = 1.62\n"
    assert power_corners.bound_figure(text) == pytest.approx(5e-12 * 1.62)
    with pytest.raises(PowerError):
        power_corners.bound_figure("bound_low = 0\nbound_high = -5e-12\nvdd = 1.62\n")


# COMPOSITION AND TABLE

def corner_parts():
    analog = {"rate_hz": 20.0, "energy_j": 4e-9, "time_s": 1e-3, "idle_w": 1e-11, "width_s": 9.2e-4}
    logic = {"time_s": 1.1e-3, "conversion": {"switching_w": 10e-6, "leakage_w": 1e-9, "total_w": 10.001e-6},
             "idle": {"leakage_w": 1e-9, "total_w": 0.12e-6}}
    idle = {"idle_w": 0.2e-6, "static_w": 0.05e-6}
    return analog, logic, idle


def test_compose_known_answer():
    record = power_corners.compose(*corner_parts())
    # logic: 10 uW switching and 0.05 uW leakage for 1.1 ms, then 0.2 uW for 48.9 ms
    assert record["logic_j"] == pytest.approx(11.055e-9)
    assert record["logic_w"] == pytest.approx(11.055e-9 * 20 + 0.2e-6 * 48.9e-3 * 20)
    assert record["analog_w"] == pytest.approx(4e-9 * 20 + 1e-11 * 49e-3 * 20)
    assert record["power_w"] == pytest.approx(record["analog_w"] + record["logic_w"])
    assert record["energy_j"] == pytest.approx(15.055e-9)
    assert record["count"] == 18402
    assert record["dominant"] == "logic conversion"


def test_table_and_plot(tmp_path):
    results = {}
    for name, temp, _ in power_corners.CORNERS:
        analog, logic, idle = corner_parts()
        record = power_corners.compose(analog, logic, idle)
        record.update({"vdd": 1.8, "analog_s": 1e-3, "logic_s": 1.1e-3, "switching_w": 10e-6,
                       "liberty_leakage_w": 1e-9, "liberty_idle_w": 0.12e-6, "static_w": 0.05e-6,
                       "gate_w": 1e-9, "clock_net_w": 0.1e-6, "cells": {"or2_1": 1e-9},
                       "kinds": {"or2_1": 1}, "physical": {"fill_1": (3, 0)}, "bounds": {}})
        results[name] = record
    table = tmp_path / "power_corners.txt"
    table.write_text(power_corners.table(results))
    assert table.read_text().splitlines()[0].startswith("# Generated by benches/power_corners.py (make power-corners)")
    rows = plots.read_power_table(table)
    assert rows["ff"]["temp_c"] == 90
    assert rows["tt"]["logic_idle_uw"] == pytest.approx(0.2)
    plots.power_corners(rows, tmp_path / "power.png")
    assert (tmp_path / "power.png").stat().st_size > 0


@pytest.mark.parametrize("old, new", [
    ("\nff ", "\nfs "),
    ("logic_idle_uw", "logic_idle"),
    ("\ntt ", "\ntt 1 "),
])
def test_garbled_table_fails(tmp_path, old, new):
    text = case("power_corners_table.txt")
    assert old in text
    table = tmp_path / "table.txt"
    table.write_text(text.replace(old, new, 1))
    with pytest.raises(plots.PlotError):
        plots.read_power_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_power_table(tmp_path / "none.txt")
