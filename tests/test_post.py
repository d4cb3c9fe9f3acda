import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import post  # noqa: E402
from measure import MeasureError, read_figures  # noqa: E402

VDD = 1.8


def sensor_log(count=201, width=10e-6, valid=VDD, error=0.0):
    lines = [
        "fclk = 2e7",
        f"supply = {VDD}",
        "request_run = 5.005e-7",
        "release_run = 3.8e-6",
        f"cmp_run = {3.8e-6 + width}",
        f"valid_run = {3.8e-6 + width + 1.5e-7}",
        "sense_run = 0.9995",
        "vref_run = 1.0",
        f"valid_level = {valid}",
        f"error_level = {error}",
        "overflow_level = 0",
    ]
    lines += [f"bit_{bit} = {VDD if (count >> bit) & 1 else 0.0}" for bit in range(20)]
    return "\n".join(lines)


def printed(capsys):
    return {name: values[0] for name, values in read_figures(capsys.readouterr().out).items()}


def test_sensor_known_answer(capsys):
    post.sensor(read_figures(sensor_log()))
    figures = printed(capsys)
    assert figures["count"] == 201
    assert figures["width_us"] == pytest.approx(10.0)
    assert figures["count_error"] == pytest.approx(1.0)
    assert figures["precharge_mv"] == pytest.approx(0.5)
    assert figures["flag_faults"] == 0


def test_sensor_flags_error(capsys):
    post.sensor(read_figures(sensor_log(error=VDD)))
    assert printed(capsys)["flag_faults"] == 1


def test_sensor_missing_bit_fails():
    text = "\n".join(line for line in sensor_log().splitlines() if not line.startswith("bit_7 "))
    with pytest.raises(MeasureError):
        post.sensor(read_figures(text))


def test_conversion_adds_logic_cycles(capsys):
    text = "fclk = 2e7\nrelease_run = 3.3e-6\ncmp_run = 10.0033e-3\nsense_run = 1.0\nvref_run = 1.0\n"
    post.conversion(read_figures(text))
    cycles = post.precharge_cycles() + post.LOGIC_OVERHEAD_CYCLES
    assert printed(capsys)["time_ms"] == pytest.approx(10.0 + cycles / 2e7 * 1e3)


POWER_LOG = ("rate_hz = 20\nenergy_conversion = 1e-8\ntime_conversion = 1e-3\npower_idle = 1e-7\n"
             "release_run = 1e-4\ncmp_run = 9.449e-4\n")


def test_power_known_answer(capsys, monkeypatch):
    # 10 nJ a conversion of 1 ms, 100 nW idle, 20 conversions a second, and
    # a pulse of 844.9 us, which the logic counts as 16898 + 2 periods
    counts = []
    monkeypatch.setenv("SIGNOFF_FCLK", "2e7")
    monkeypatch.setattr(post, "logic_power", lambda count, rate: counts.append(count) or 2.0)
    post.power(read_figures(POWER_LOG))
    figures = printed(capsys)
    analog = (1e-8 + 1e-7 * 0.049) * 20 * 1e6
    assert figures["analog_uw"] == pytest.approx(analog)
    assert figures["logic_uw"] == pytest.approx(2.0)
    assert figures["total_uw"] == pytest.approx(analog + 2.0)
    assert counts == [16900]


def test_power_without_clock_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    monkeypatch.setattr(post, "logic_power", lambda count, rate: 2.0)
    with pytest.raises(MeasureError):
        post.power(read_figures(POWER_LOG))


def test_power_conversion_longer_than_frame_fails():
    text = POWER_LOG.replace("time_conversion = 1e-3", "time_conversion = 0.06")
    with pytest.raises(MeasureError):
        post.power(read_figures(text))


def resolution_log(mid90=0.5, mid91=0.5, vref=1.0):
    return ("fclk = 2e7\nrelease_t90 = 0\ncmp_t90 = 10e-6\nrelease_t91 = 0\ncmp_t91 = 9.6e-6\n"
            f"mid_t90 = {mid90}\nvref_t90 = {vref}\nmid_t91 = {mid91}\nvref_t91 = {vref}\n")


def test_resolution_known_answer(capsys):
    post.resolution(read_figures(resolution_log()))
    figures = printed(capsys)
    assert figures["c_per_count"] == pytest.approx(0.125)
    assert figures["mid_ratio_error_pct"] == pytest.approx(0.0)


def test_mid_ratio_error_known_answer(capsys):
    # One strip of twenty moved across the tap: MID at 0.55 VREF is 10% high.
    post.resolution(read_figures(resolution_log(mid90=0.55, mid91=0.55)))
    assert printed(capsys)["mid_ratio_error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("mid90, mid91", [(0.5, 0.49), (0.49, 0.5)])
def test_mid_ratio_error_takes_the_worst_in_either_order(capsys, mid90, mid91):
    post.resolution(read_figures(resolution_log(mid90=mid90, mid91=mid91)))
    assert printed(capsys)["mid_ratio_error_pct"] == pytest.approx(2.0)


def test_mid_ratio_without_mid_fails():
    text = "fclk = 2e7\nrelease_t90 = 0\ncmp_t90 = 10e-6\nrelease_t91 = 0\ncmp_t91 = 9.6e-6\n"
    with pytest.raises(MeasureError):
        post.resolution(read_figures(text))


def test_post_without_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post.py", "sensor"]) == 1


def test_post_unknown_bench_fails():
    assert post.main(["post.py", "nokit"]) == 2


# CO-SIMULATION MESSAGES

def run_sensor_post(tmp_path, monkeypatch, extra=""):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("error                                        0\n" + sensor_log() + "\n" + extra)
    return post.main(["post.py", "sensor"])


def test_clean_cosim_log_passes(tmp_path, monkeypatch, capsys):
    assert run_sensor_post(tmp_path, monkeypatch) == 0
    assert printed(capsys)["count"] == 201


@pytest.mark.parametrize("message", [
    "Instance: xlogic   Message: XSPICE time is behind vtime:\nXSPICE 1.2e-05\nCosim  1.3e-05",
    "Error: time reversal (1.2e-05->1.1e-05) in Icarus Shim VPI!",
    "Icarus shim failed in function vpi_get_time: no value",
    "Warning simulated event is in the past:\nXSPICE 1e-05\nEvent  9e-06\nCosim  1e-05",
    "WARNING: client simulator requested output in the past: 1e-05 < 2e-05",
    "d_cosim failed to load simulation binary hoist_cosim.vvp.",
])
def test_cosim_error_in_log_fails(tmp_path, monkeypatch, message):
    assert run_sensor_post(tmp_path, monkeypatch, message) == 1


def test_cosim_error_is_named():
    with pytest.raises(MeasureError, match="behind vtime"):
        post.cosim_check("fclk = 2e7\nXSPICE time is behind vtime:\n")
