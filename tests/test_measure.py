import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import (  # noqa: E402
    KELVIN,
    MeasureError,
    c_per_count,
    count_error,
    count_from_levels,
    figure,
    fit_trim,
    pulse_width,
    read_figures,
    read_temperature,
    slope_per_c,
    spread_c,
    trim_error,
    worst_shift_c,
)

VDD = 1.8


def law(temp_c, offset=-30.0, gain=6000.0):
    """Width in seconds of an ideal sensor whose ln(width) is linear in 1/T."""
    return math.exp(offset + gain / (temp_c + KELVIN))


# LOG PARSING

def test_figures_parsed_by_name():
    figures = read_figures("noise\nt_cmp_s = 1.5e-05\n  vdd_v = 1.8 \nNote: done\n")
    assert figure(figures, "t_cmp_s") == pytest.approx(1.5e-05)
    assert figure(figures, "vdd_v") == pytest.approx(1.8)


def test_missing_figure_fails():
    with pytest.raises(MeasureError):
        figure(read_figures("t_cmp_s = 1e-5\n"), "t_release_s")


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        read_figures("t_cmp_s = 1.5e-0x5\n")


def test_repeated_figure_fails():
    with pytest.raises(MeasureError):
        figure(read_figures("t_cmp_s = 1e-5\nt_cmp_s = 2e-5\n"), "t_cmp_s")


def test_nan_figure_fails():
    with pytest.raises(MeasureError):
        figure(read_figures("t_cmp_s = nan\n"), "t_cmp_s")


# PULSE AND COUNT

def test_width_known_answer():
    assert pulse_width(3.85e-6, 13.85e-6) == pytest.approx(10e-6, rel=1e-9)


def test_width_swapped_edges_fail():
    with pytest.raises(MeasureError):
        pulse_width(13.85e-6, 3.85e-6)


def test_count_bit_order():
    # 6 is 0b110: LSB first the levels read low, high, high
    assert count_from_levels([0.0, VDD, VDD], VDD) == 6
    assert count_from_levels([VDD, VDD, 0.0], VDD) == 3


def test_count_twenty_bits():
    levels = [VDD if (201 >> bit) & 1 else 0.02 for bit in range(20)]
    assert count_from_levels(levels, VDD) == 201


def test_count_mid_rail_bit_fails():
    with pytest.raises(MeasureError):
        count_from_levels([VDD, 0.9, 0.0], VDD)


def test_count_without_bits_fails():
    with pytest.raises(MeasureError):
        count_from_levels([], VDD)


def test_count_error_known_answer():
    # 10 us at 20 MHz is 200 periods
    assert count_error(201, 10e-6, 20e6) == pytest.approx(1.0)
    assert count_error(199, 10e-6, 20e6) == pytest.approx(-1.0)


# TEMPERATURE READING

def test_trim_reads_exact_law_back():
    trim = fit_trim(25, law(25), 85, law(85))
    for temp in (0, 25, 55, 90):
        assert read_temperature(trim, law(temp)) == pytest.approx(temp, abs=1e-9)


def test_trim_error_of_known_displacement():
    widths = {temp: law(temp) for temp in (0, 25, 55, 85, 90)}
    widths[55] = law(56.0)          # reads one degree hot
    assert trim_error(widths, 25, 85, (0, 25, 55, 90)) == pytest.approx(1.0, abs=1e-9)


def test_trim_error_picks_worst_in_both_orders():
    base = {temp: law(temp) for temp in (0, 25, 55, 85, 90)}
    first = {**base, 0: law(0.5), 90: law(88.8)}
    second = {**base, 0: law(-1.2), 90: law(90.5)}
    assert trim_error(first, 25, 85, (0, 25, 55, 90)) == pytest.approx(1.2, abs=1e-9)
    assert trim_error(second, 25, 85, (0, 25, 55, 90)) == pytest.approx(1.2, abs=1e-9)


def test_trim_rising_width_fails():
    with pytest.raises(MeasureError):
        fit_trim(25, 1e-5, 85, 1e-3)


def test_trim_missing_temperature_fails():
    with pytest.raises(MeasureError):
        trim_error({25: law(25), 85: law(85)}, 25, 85, (0,))


def test_slope_known_answer():
    assert slope_per_c(10e-6, 10e-6 * math.exp(-0.04), 1.0) == pytest.approx(-0.04)


def test_slope_swapped_fails():
    with pytest.raises(MeasureError):
        slope_per_c(10e-6 * math.exp(-0.04), 10e-6, 1.0)


def test_resolution_known_answer():
    # 0.4 us less at 91 C is 8 counts at 20 MHz
    assert c_per_count(10e-6, 9.6e-6, 1.0, 20e6) == pytest.approx(0.125)


def test_resolution_swapped_fails():
    with pytest.raises(MeasureError):
        c_per_count(9.6e-6, 10e-6, 1.0, 20e6)


def test_shift_picks_worst_in_both_orders():
    slope = -0.04
    small = 10e-6 * math.exp(0.004)     # 0.1 C
    large = 10e-6 * math.exp(-0.02)     # 0.5 C
    assert worst_shift_c(10e-6, [small, large], slope) == pytest.approx(0.5)
    assert worst_shift_c(10e-6, [large, small], slope) == pytest.approx(0.5)


def test_shift_without_widths_fails():
    with pytest.raises(MeasureError):
        worst_shift_c(10e-6, [], -0.04)


def test_spread_known_answer_in_any_order():
    slope = -0.04
    widths = [10e-6, 10e-6 * math.exp(0.008), 10e-6 * math.exp(-0.012)]
    assert spread_c(widths, slope) == pytest.approx(0.5)
    assert spread_c(list(reversed(widths)), slope) == pytest.approx(0.5)


def test_spread_of_one_width_fails():
    with pytest.raises(MeasureError):
        spread_c([10e-6], -0.04)
