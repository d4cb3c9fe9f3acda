import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import post  # noqa: E402
from intercept import corner_widths, intercept_file  # noqa: E402
from measure import (  # noqa: E402
    KELVIN,
    MeasureError,
    count_line,
    counted_width,
    intercept_shift,
    mean_count,
    one_point_error,
    one_point_trim,
    read_figures,
    read_intercept,
    read_intercepts,
    read_temperature,
)
from measure import fit_trim  # noqa: E402

CASES = ROOT / "tests" / "cases"
INTERCEPT = -26.1
GAIN = 5700.0
FCLK = 2e7
FAST = 1e12  # a clock fast enough that one count is worth nothing
# three corners 0.04 apart, ff lowest
SPREAD = {"tt": (-26.10, 5700.0), "ss": (-26.06, 5950.0), "ff": (-26.14, 5480.0)}
READ_AT_25 = (0, 55, 90)


def law(temp_c, intercept=INTERCEPT, gain=GAIN):
    return math.exp(intercept + gain / (temp_c + KELVIN))


# ARITHMETIC

def test_known_line_reads_back_exactly():
    trim = one_point_trim(25, law(25), INTERCEPT)
    assert trim[0] == INTERCEPT
    assert trim[1] == pytest.approx(GAIN, rel=1e-12)
    for temp in (0, 55, 90):
        assert read_temperature(trim, law(temp)) == pytest.approx(temp, abs=1e-9)


def test_trim_at_55_c_gives_the_same_line():
    trim = one_point_trim(55, law(55), INTERCEPT)
    assert trim[1] == pytest.approx(GAIN, rel=1e-12)
    for temp in (0, 25, 90):
        assert read_temperature(trim, law(temp)) == pytest.approx(temp, abs=1e-9)


def test_gain_known_answer():
    # 1 ms at 25 C over an intercept of -26: 298.15 K * (ln 1e-3 + 26)
    assert one_point_trim(25, 1e-3, -26.0)[1] == pytest.approx(5692.3528, rel=1e-7)
    # 200 us at 55 C: 328.15 K * (ln 2e-4 + 26)
    assert one_point_trim(55, 2e-4, -26.0)[1] == pytest.approx(5736.9831, rel=1e-7)


def test_stale_intercept_moves_the_reading_away_from_the_trim_point():
    # A 5% longer pulse at the same gain is an intercept 0.049 above the common one.
    widths = {temp: law(temp, INTERCEPT + math.log(1.05)) for temp in (0, 25, 55, 90)}
    trim = one_point_trim(25, widths[25], INTERCEPT)
    gain = GAIN + 298.15 * math.log(1.05)
    expected = gain / (GAIN / (90 + KELVIN) + math.log(1.05)) - KELVIN
    assert read_temperature(trim, widths[90]) == pytest.approx(expected, abs=1e-9)
    assert read_temperature(trim, widths[25]) == pytest.approx(25, abs=1e-9)
    assert one_point_error(widths, 25, INTERCEPT, READ_AT_25) == pytest.approx(abs(expected - 90), abs=1e-9)


def test_error_of_known_displacement():
    widths = {temp: law(temp) for temp in (0, 25, 55, 90)}
    widths[55] = law(56.0)
    assert one_point_error(widths, 25, INTERCEPT, READ_AT_25) == pytest.approx(1.0, abs=1e-9)


def test_error_picks_worst_in_both_orders():
    base = {temp: law(temp) for temp in (0, 25, 55, 90)}
    first = {**base, 0: law(0.5), 90: law(88.8)}
    second = {**base, 0: law(-1.2), 90: law(90.5)}
    assert one_point_error(first, 25, INTERCEPT, READ_AT_25) == pytest.approx(1.2, abs=1e-9)
    assert one_point_error(second, 25, INTERCEPT, READ_AT_25) == pytest.approx(1.2, abs=1e-9)
    assert one_point_error(first, 25, INTERCEPT, (90, 0)) == pytest.approx(1.2, abs=1e-9)


def test_missing_width_fails():
    with pytest.raises(MeasureError):
        one_point_error({25: law(25), 55: law(55)}, 25, INTERCEPT, READ_AT_25)
    with pytest.raises(MeasureError):
        one_point_error({0: law(0), 55: law(55), 90: law(90)}, 25, INTERCEPT, READ_AT_25)


@pytest.mark.parametrize("width, intercept", [(0.0, INTERCEPT), (-1e-3, INTERCEPT), (1e-12, INTERCEPT),
                                              (1e-3, float("nan"))])
def test_impossible_trim_fails(width, intercept):
    with pytest.raises(MeasureError):
        one_point_trim(25, width, intercept)


# CONSTANT FILE

def test_constant_file_is_read():
    assert read_intercept(CASES / "intercept_good.txt") == -26.1


def test_missing_constant_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_intercept(tmp_path / "intercept.txt")


@pytest.mark.parametrize("case", ["doubled", "empty", "missing_line", "nan", "not_number", "stray_line",
                                  "trailing_text", "truncated"])
def test_garbled_constant_file_fails(case):
    with pytest.raises(MeasureError):
        read_intercept(CASES / f"intercept_{case}.txt")


@pytest.mark.parametrize("case", ["other_points", "no_points", "near_points"])
def test_constant_file_of_other_trim_points_is_refused(case):
    with pytest.raises(MeasureError, match="trim"):
        read_intercept(CASES / f"intercept_{case}.txt")


def corner_runs(intercepts, scale=1.0, fclk=FAST):
    """Clock and widths of each corner, each on its own line through its own intercept."""
    return {name: (fclk, {temp: scale * law(temp, intercept, gain) for temp in post.TRIM_TEMPS})
            for name, (intercept, gain) in intercepts.items()}


def test_written_constant_is_the_mean_and_reads_back(tmp_path):
    path = tmp_path / "intercept.txt"
    path.write_text(intercept_file(corner_runs(SPREAD)))
    figures = read_intercepts(path)
    assert figures["intercept_ss"] == pytest.approx(-26.06, abs=1e-4)
    assert figures["gain_ss"] == pytest.approx(5950.0, rel=1e-4)
    assert read_intercept(path) == pytest.approx(-26.10, abs=1e-4)
    assert (figures["trim_t1"], figures["trim_t2"]) == (25, 85)


def test_written_constant_refuses_mixed_clocks():
    runs = corner_runs(SPREAD)
    runs["ff"] = (1e7, runs["ff"][1])
    with pytest.raises(MeasureError):
        intercept_file(runs)


def test_committed_constant_is_the_mean_of_its_corners():
    path = ROOT / "model" / "intercept.txt"
    figures = read_intercepts(path)
    corners = [figures[f"intercept_{name}"] for name in ("tt", "ss", "ff")]
    assert read_intercept(path) == pytest.approx(sum(corners) / 3, abs=1e-6)
    assert path.read_text().startswith("# Generated by benches/intercept.py")


# COUNTS

def test_counted_width_known_answer():
    # 10.03 us at 20 MHz is 200.6 periods: the logic counts 200 + 2
    assert counted_width(10.03e-6, FCLK) == pytest.approx(202 / FCLK, rel=1e-12)
    assert counted_width(10.0e-6, 2 * FCLK) == pytest.approx(402 / (2 * FCLK), rel=1e-12)
    assert mean_count(10.03e-6, FCLK) == pytest.approx(202.1, rel=1e-12)


@pytest.mark.parametrize("width, fclk", [(0.0, FCLK), (-1e-6, FCLK), (1e-6, 0.0)])
def test_count_of_impossible_width_fails(width, fclk):
    with pytest.raises(MeasureError):
        counted_width(width, fclk)
    with pytest.raises(MeasureError):
        mean_count(width, fclk)


def test_one_point_error_on_counts_keeps_the_offset():
    # Widths of exactly the law's counts less the logic's offset read back exactly.
    widths = {temp: law(temp) for temp in (0, 25, 55, 90)}
    exact = {temp: (math.floor(width * FCLK) + 2) / FCLK for temp, width in widths.items()}
    assert {temp: counted_width(width, FCLK) for temp, width in widths.items()} == exact
    analog = one_point_error(widths, 25, INTERCEPT, READ_AT_25)
    counted = one_point_error(exact, 25, INTERCEPT, READ_AT_25)
    # At 90 C the law gives 605 periods, where the offset is worth about 0.07 C.
    assert analog < 1e-9
    assert counted > 0.05


# OWN INTERCEPT

def test_count_line_known_answer():
    fclk, widths = corner_runs({"tt": (INTERCEPT, GAIN)})["tt"]
    intercept, gain = count_line(widths, fclk, 25, 85)
    assert intercept == pytest.approx(INTERCEPT, abs=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)


def test_count_line_takes_the_mean_count():
    # At 85 C the law gives 753 periods; 1.5 counts more move the intercept by about 6 * 1.5 / 753.
    fclk, widths = corner_runs({"tt": (INTERCEPT, GAIN)}, fclk=FCLK)["tt"]
    intercept, _ = count_line(widths, fclk, 25, 85)
    expected = fit_trim(25, widths[25] + 1.5 / fclk, 85, widths[85] + 1.5 / fclk)[0]
    assert intercept == pytest.approx(expected, abs=1e-12)
    assert intercept - INTERCEPT > 0.01


def test_three_corners_apart_each_hold_to_their_own(tmp_path):
    path = tmp_path / "intercept.txt"
    runs = corner_runs(SPREAD)
    path.write_text(intercept_file(runs))
    committed = read_intercepts(path)
    for name, (fclk, widths) in runs.items():
        assert intercept_shift(widths, fclk, committed[f"intercept_{name}"]) < 1e-6
        assert abs(committed[f"intercept_{name}"] - committed["common_intercept"]) == pytest.approx(0.04, abs=1e-3) \
            or name == "tt"


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_pulse_scaled_by_3_1_percent_fails_the_row(tmp_path, name):
    path = tmp_path / "intercept.txt"
    path.write_text(intercept_file(corner_runs(SPREAD)))
    committed = read_intercepts(path)[f"intercept_{name}"]
    fclk, widths = corner_runs({name: SPREAD[name]}, scale=1.031)[name]
    shift = intercept_shift(widths, fclk, committed)
    assert shift == pytest.approx(math.log(1.031), abs=2e-3)
    assert shift > 0.03
    fclk, widths = corner_runs({name: SPREAD[name]}, scale=1 / 1.031)[name]
    assert intercept_shift(widths, fclk, committed) > 0.03


def test_trim_log_without_clock_fails():
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    with pytest.raises(MeasureError):
        corner_widths(trim_log(widths, fclk=None))


# TRIM BENCH

def trim_log(widths, release=3.3e-6, fclk=FCLK):
    lines = ["trim_t1 = 25", "trim_t2 = 85"] + ([] if fclk is None else [f"fclk = {fclk:g}"])
    for temp, width in widths.items():
        lines += [f"release_t{temp} = {release}", f"cmp_t{temp} = {release + width}"]
    return "\n".join(lines)


def committed(intercept=INTERCEPT, **corners):
    return {"trim_t1": 25, "trim_t2": 85, "common_intercept": intercept,
            **{f"intercept_{name}": value for name, value in corners.items()}}


def trim_printed(capsys, monkeypatch, widths, corner="tt", fclk=FAST, **corners):
    monkeypatch.setattr(post, "read_intercepts", lambda path: committed(**corners))
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    post.trim(read_figures(trim_log(widths, fclk=fclk)))
    return {name: values[0] for name, values in read_figures(capsys.readouterr().out).items()}


def test_trim_bench_prints_both_one_point_errors_on_counts(capsys, monkeypatch):
    # Widths whose count is the law's width in periods to the nearest count,
    # which is worth at most 0.03 C at 90 C.
    def counted(temp_c):
        return (round(law(temp_c) * FCLK) - 2 + 0.5) / FCLK
    widths = {temp: counted(temp) for temp in post.TRIM_TEMPS}
    widths[90] = counted(90.4)
    widths[0] = counted(-0.3)
    printed = trim_printed(capsys, monkeypatch, widths, fclk=FCLK)
    assert printed["one_point_error_25_c"] == pytest.approx(0.4, abs=0.03)
    assert printed["one_point_error_55_c"] == pytest.approx(0.4, abs=0.03)
    widths[25] = counted(25.7)
    printed = trim_printed(capsys, monkeypatch, widths, fclk=FCLK)
    assert printed["one_point_error_55_c"] == pytest.approx(0.7, abs=0.03)


def test_trim_bench_one_point_error_reads_the_count_not_the_width(capsys, monkeypatch):
    # At 20 MHz the count's offset at 90 C is worth about 0.07 C.
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    printed = trim_printed(capsys, monkeypatch, widths, fclk=FCLK)
    assert printed["one_point_error_25_c"] == pytest.approx(0.067, abs=0.01)


def test_trim_bench_prints_its_own_intercept_shift(capsys, monkeypatch):
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    own = count_line(widths, FAST, 25, 85)[0]
    printed = trim_printed(capsys, monkeypatch, widths, corner="ss", ss=own - 0.02, tt=own + 0.5)
    assert printed["intercept"] == pytest.approx(own, abs=1e-6)
    assert printed["intercept_shift"] == pytest.approx(0.02, abs=1e-6)
    printed = trim_printed(capsys, monkeypatch, widths, corner="ss", ss=own + 0.02)
    assert printed["intercept_shift"] == pytest.approx(0.02, abs=1e-6)


def test_trim_bench_prints_no_shift_for_a_corner_without_intercept(capsys, monkeypatch):
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    printed = trim_printed(capsys, monkeypatch, widths, corner="fs", tt=INTERCEPT)
    assert "intercept_shift" not in printed


def test_trim_bench_without_constant_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "INTERCEPT", tmp_path / "intercept.txt")
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    with pytest.raises(MeasureError):
        post.trim(read_figures(trim_log(widths)))


def test_trim_bench_with_constant_of_other_points_fails(monkeypatch):
    monkeypatch.setattr(post, "INTERCEPT", CASES / "intercept_other_points.txt")
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    with pytest.raises(MeasureError):
        post.trim(read_figures(trim_log(widths)))
