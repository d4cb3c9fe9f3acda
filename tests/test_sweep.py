import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import corner  # noqa: E402
import sweep  # noqa: E402
from measure import MeasureError  # noqa: E402

FCLK = 20e6


def law(temp_c):
    """Widths that follow ln(width) = -26 + 5700 / T exactly."""
    return math.exp(-26 + 5700 / (temp_c + 273.15))


def log_of(widths, release=3.3e-6):
    lines = []
    for temp, width in widths.items():
        lines.append(f"release_t{temp:g} = {release}")
        if width is not None:
            lines.append(f"cmp_t{temp:g} = {release + width}")
    return "\n".join(lines)


def test_temperature_range():
    assert sweep.parse_temperatures("0:90:10") == [0, 10, 20, 30, 40, 50, 60, 70, 80, 90]
    assert sweep.parse_temperatures("0:90:45") == [0, 45, 90]
    assert sweep.parse_temperatures("55") == [55]


@pytest.mark.parametrize("text", ["0:90", "90:0:10", "0:90:0", "a:b:c", ""])
def test_garbled_temperature_range_fails(text):
    with pytest.raises(MeasureError):
        sweep.parse_temperatures(text)


def test_count_adds_synchroniser_cycles():
    # 10.04 us is 200.8 periods at 20 MHz.
    assert sweep.count_of(10.04e-6, FCLK) == 202


def test_count_saturates_as_the_counter_does():
    # 60 ms is 1.2 million periods, past the 20-bit counter.
    assert sweep.count_of(60e-3, FCLK) == 2 ** 20 - 1
    assert sweep.count_of(52.4e-3, FCLK) == 1048002


def test_widths_read_from_log():
    text = log_of({0: 11.3e-3, 90: 14.5e-6})
    widths = sweep.widths_from_log(text, [0, 90])
    assert widths[0] == pytest.approx(11.3e-3)
    assert widths[90] == pytest.approx(14.5e-6)


def test_missing_edge_is_a_failed_row():
    widths = sweep.widths_from_log(log_of({0: 11.3e-3, 90: None}), [0, 90])
    assert widths[90] is None


def test_edge_before_release_is_a_failed_row():
    widths = sweep.widths_from_log("release_t0 = 1e-3\ncmp_t0 = 0.5e-3", [0])
    assert widths[0] is None


def test_garbled_log_fails():
    with pytest.raises(MeasureError):
        sweep.widths_from_log("cmp_t0 = nonsense", [0])


def test_trimmed_reading_of_an_exact_law():
    temps = [0, 25, 55, 85, 90]
    rows = sweep.record({temp: law(temp) for temp in temps}, FCLK, 25, 85)
    for temp, width, count, reading, error in rows:
        assert count == math.floor(width * FCLK) + 2
        assert abs(error) < 0.05
    # Trim points read back to within quantisation.
    assert abs(rows[1][4]) < 1e-6 and abs(rows[3][4]) < 1e-6


def test_error_sign_follows_a_short_pulse():
    widths = {temp: law(temp) for temp in (0, 25, 85)}
    widths[0] *= 0.9
    rows = {row[0]: row for row in sweep.record(widths, FCLK, 25, 85)}
    # A short pulse reads hot.
    assert rows[0][4] > 0.5


def test_failed_trim_point_fails_every_row():
    rows = sweep.record({0: law(0), 25: None, 85: law(85)}, FCLK, 25, 85)
    assert all(row[3] is None for row in rows)


def test_corner_header_names_the_condition():
    text = corner.header(corner.corner("ss"), "/kit", vdd=1.98, mismatch=1)
    assert ".temp 0" in text
    assert ".param corner_vdd=1.98 corner_temp=0 corner_mismatch=1" in text
    assert "parameters_fet_ss.spice" in text
    assert "res_high__cap_high.spice" in text


def test_corner_against_res_and_cap():
    text = corner.header(corner.corner("tt"), "/kit", res="low", cap="low")
    assert "parameters_res_low.spice" in text and "res_low__cap_low.spice" in text


def test_unknown_corner_fails():
    with pytest.raises(corner.CornerError):
        corner.corner("nokit")


def test_mixed_res_and_cap_without_a_kit_set_fails():
    with pytest.raises(corner.CornerError):
        corner.header(corner.corner("tt"), "/kit", res="high")


# ONE-POINT READINGS

def test_one_point_record_known_answer():
    # The law's own intercept reads every temperature back within a count's worth.
    widths = {temp: law(temp) for temp in (0, 25, 55, 90)}
    rows = sweep.one_point_record(widths, FCLK, 25, -26.0)
    assert [row[0] for row in rows] == [0, 25, 55, 90]
    assert rows[1][2] == math.floor(law(25) * FCLK) + 2
    for temp, _, _, reading, error in rows:
        assert error == pytest.approx(reading - temp)
        assert abs(error) < 0.12


def test_one_point_record_follows_the_intercept():
    # An intercept 0.05 low raises the gain by 0.05 * 298.15 K: on widths 90 C
    # reads 0.21 C low and 0 C 0.06 C high, and the count's offset is worth under 0.06 C.
    widths = {temp: law(temp) for temp in (0, 25, 55, 90)}
    rows = {row[0]: row for row in sweep.one_point_record(widths, FCLK, 25, -26.05)}
    assert rows[90][4] == pytest.approx(-0.21, abs=0.06)
    assert rows[0][4] == pytest.approx(0.06, abs=0.06)


def test_one_point_record_without_trim_width_has_no_readings():
    widths = {0: law(0), 25: None, 90: law(90)}
    rows = sweep.one_point_record(widths, FCLK, 25, -26.0)
    assert all(row[3] is None for row in rows)


def test_one_point_table_names_its_intercept():
    rows = sweep.one_point_record({temp: law(temp) for temp in (25, 85)}, FCLK, 25, -26.0)
    text = sweep.table({"tt": ({}, rows, "")}, "extracted", FCLK, 25, 85, intercept=-26.0)
    assert "one-point trim" in text and "-26.0000" in text
