import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import core_report  # noqa: E402
from core_report import ReportError  # noqa: E402

NETLIST = """* test core
.subckt hoist_core VDD VSS SENSE MID
X0 SENSE VSS sky130_fd_pr__cap_mim_m3_1 l=6.5 w=6.5
Cw0 SENSE VSS 2e-14
Cw1 MID SENSE 1.5f
Cw2 VDD SENSE 500a
Cw3 MID VSS 4e-15
Cw4 VDD VSS 9e-15
.ends
"""


def test_sense_wiring_known_answer():
    # 20 fF + 1.5 fF + 0.5 fF, with the MIM device left out.
    assert core_report.wiring_farads(NETLIST, "SENSE") == pytest.approx(22e-15)


def test_mid_wiring_known_answer():
    assert core_report.wiring_farads(NETLIST, "MID") == pytest.approx(5.5e-15)


def test_values_with_units():
    assert core_report.value_of("1.5f") == pytest.approx(1.5e-15)
    assert core_report.value_of("2p") == pytest.approx(2e-12)
    assert core_report.value_of("1meg") == pytest.approx(1e6)


def test_garbled_value_fails():
    with pytest.raises(ReportError):
        core_report.wiring_farads(NETLIST.replace("2e-14", "twenty"), "SENSE")


def test_net_without_capacitor_fails():
    with pytest.raises(ReportError):
        core_report.wiring_farads(NETLIST, "IBIAS")


def test_ports_of_the_core():
    assert core_report.ports(NETLIST, "hoist_core") == ["VDD", "VSS", "SENSE", "MID"]
    with pytest.raises(ReportError):
        core_report.ports(NETLIST, "nokit_core")


def test_schematic_figure_missing_fails():
    assert core_report.schematic_node_ff("c_avg_ff = 382.2\n") == pytest.approx(382.2)
    with pytest.raises(ReportError):
        core_report.schematic_node_ff("c_1v0_ff = 387\n")


def test_missing_netlist_fails(tmp_path):
    gds = tmp_path / "none.gds"
    assert core_report.main(["--gds", str(gds), "--netlist", str(tmp_path / "none.spice"),
                             "--sense-cv", str(tmp_path / "none.log")]) == 1
