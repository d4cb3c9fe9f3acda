import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import post  # noqa: E402
from measure import (  # noqa: E402
    KELVIN,
    MeasureError,
    one_point_error,
    one_point_trim,
    read_figures,
    read_intercept,
    read_temperature,
)
from trim_table import intercept_file  # noqa: E402

CASES = ROOT / "tests" / "cases"
INTERCEPT = -26.1
GAIN = 5700.0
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


def test_written_constant_is_the_mean_and_reads_back(tmp_path):
    path = tmp_path / "intercept.txt"
    path.write_text(intercept_file({"tt": (-26.0, 5700.0), "ss": (-26.3, 5950.0), "ff": (-26.3, 5480.0)}, 25, 85))
    assert read_intercept(path) == pytest.approx(-26.2, abs=1e-12)
    figures = read_figures(path.read_text())
    assert figures["gain_ss"] == [5950.0]


def test_committed_constant_is_the_mean_of_its_corners():
    path = ROOT / "model" / "intercept.txt"
    figures = read_figures(path.read_text())
    corners = [figures[f"intercept_{name}"][0] for name in ("tt", "ss", "ff")]
    assert read_intercept(path) == pytest.approx(sum(corners) / 3, abs=1e-6)


# TRIM BENCH

def trim_log(widths, release=3.3e-6):
    lines = ["trim_t1 = 25", "trim_t2 = 85"]
    for temp, width in widths.items():
        lines += [f"release_t{temp} = {release}", f"cmp_t{temp} = {release + width}"]
    return "\n".join(lines)


def test_trim_bench_prints_both_one_point_errors(capsys, monkeypatch):
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    widths[90] = law(90.4)
    widths[0] = law(-0.3)
    monkeypatch.setattr(post, "read_intercept", lambda path: INTERCEPT)
    post.trim(read_figures(trim_log(widths)))
    printed = {name: values[0] for name, values in read_figures(capsys.readouterr().out).items()}
    assert printed["one_point_error_25_c"] == pytest.approx(0.4, rel=1e-4)
    assert printed["one_point_error_55_c"] == pytest.approx(0.4, rel=1e-4)
    widths[25] = law(25.7)
    post.trim(read_figures(trim_log(widths)))
    printed = {name: values[0] for name, values in read_figures(capsys.readouterr().out).items()}
    assert printed["one_point_error_55_c"] == pytest.approx(0.7, rel=1e-4)


def test_trim_bench_without_constant_file_fails(tmp_path, monkeypatch):
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "nominal_map.txt", tmp_path / "benches")
    monkeypatch.setattr(post, "ROOT", tmp_path)
    widths = {temp: law(temp) for temp in post.TRIM_TEMPS}
    with pytest.raises(MeasureError):
        post.trim(read_figures(trim_log(widths)))
