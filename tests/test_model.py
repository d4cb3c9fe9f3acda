import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import model as bench  # noqa: E402
import trim_table  # noqa: E402
from hoist_model import (  # noqa: E402
    KELVIN,
    Model,
    ModelError,
    count_trim,
    integrate,
    load_parameters,
    trim_sweep,
    worst_error,
)
from measure import MeasureError  # noqa: E402
from trim_table import corner_rows, one_point_rows, one_point_table, table  # noqa: E402

CASES = ROOT / "tests" / "cases"
VOLTS = [0.40 + 0.01 * k for k in range(71)]  # 0.40 to 1.10 V
TEMPS = [0.0, 30.0, 60.0, 90.0]
BLOCK_TEMPS = [0.0, 90.0]


def held(value):
    """A block quantity that does not move with temperature."""
    return [value for _ in BLOCK_TEMPS]


def parameters(current=lambda volts, temp: 1e-12, cap=100e-15, delays=(0.0, 0.0), **changes):
    table = {
        "temp_c": 27.0,
        "fclk": 20e6,
        "vref": 1.0,
        "injection": 0.0,
        "block_temps_c": list(BLOCK_TEMPS),
        "mid": held(0.5),
        "offset": held(0.0),
        "leak_temps_c": list(TEMPS),
        "leak_volts": list(VOLTS),
        "leak_amps": [[current(volts, temp) for volts in VOLTS] for temp in TEMPS],
        "cap_volts": held(list(VOLTS)),
        "cap_farads": held([cap] * len(VOLTS)),
        "ramp_slopes": held([1.0, 1e6]),
        "ramp_delays": held(list(delays)),
        "comparator_noise_v": held(0.0),
    }
    table.update(changes)
    return table


def recorded(path):
    """A recorded parameter file of one temperature, its block quantities held from 0 to 90 C."""
    table = load_parameters(path)
    for name in ("mid", "offset", "cap_volts", "cap_farads", "ramp_slopes", "ramp_delays", "comparator_noise_v"):
        table[name] = held(table[name])
    table["block_temps_c"] = list(BLOCK_TEMPS)
    return table


def arrhenius(energy_k=6000.0, scale=1e-12):
    """Current that is exactly exp(-E/kT), normalised to scale at 27 C."""
    return lambda volts, temp: scale * math.exp(energy_k / (27 + KELVIN) - energy_k / (temp + KELVIN))


def arrhenius_intercept(cap, energy_k=6000.0, scale=1e-12):
    """Intercept of ln(width) against 1/T for arrhenius() on cap over the 0.5 V window."""
    return math.log(cap * 0.5 / scale) - energy_k / (27 + KELVIN)


# INTEGRAL

def test_constant_current_and_capacitance_give_c_dv_over_i():
    model = Model(parameters())
    assert model.pulse_width(27) == pytest.approx(100e-15 * 0.5 / 1e-12, rel=1e-12)


def test_exponential_current_matches_closed_form():
    i0, v0 = 1e-13, 0.05
    model = Model(parameters(current=lambda volts, temp: i0 * math.exp(volts / v0)))
    exact = 100e-15 * v0 / i0 * (math.exp(-0.5 / v0) - math.exp(-1.0 / v0))
    assert model.pulse_width(27) == pytest.approx(exact, rel=1e-5)


def test_limits_in_falling_order_give_the_negative_integral():
    forward = integrate(lambda x: x * x, 0.0, 2.0)
    assert forward == pytest.approx(8 / 3, rel=1e-12)
    assert integrate(lambda x: x * x, 2.0, 0.0) == pytest.approx(-8 / 3, rel=1e-12)


def test_release_below_the_trip_fails():
    with pytest.raises(ModelError):
        Model(parameters(injection=-0.6))


def test_injection_and_offset_move_the_window_their_own_way():
    base = Model(parameters()).pulse_width(27)
    higher_release = Model(parameters(injection=0.01)).pulse_width(27)
    higher_trip = Model(parameters(offset=held(0.01))).pulse_width(27)
    step = 100e-15 * 0.01 / 1e-12
    assert higher_release - base == pytest.approx(step, rel=1e-9)
    assert base - higher_trip == pytest.approx(step, rel=1e-9)


def test_capacitance_varies_with_voltage_linearly():
    volts = list(VOLTS)
    caps = [100e-15 + 100e-15 * volt for volt in volts]
    model = Model(parameters(cap_farads=held(caps)))
    # integral of (100f + 100f V) dV from 0.5 to 1.0, over 1 pA
    assert model.pulse_width(27) == pytest.approx((50e-15 + 100e-15 * 0.375) / 1e-12, rel=1e-9)


# TEMPERATURE AND DELAY

def test_leakage_between_grid_temperatures_follows_arrhenius():
    model = Model(parameters(current=arrhenius()))
    assert model.leakage(0.7, 45.0) == pytest.approx(arrhenius()(0.7, 45.0), rel=1e-9)


def test_outside_the_grid_fails():
    model = Model(parameters())
    with pytest.raises(ModelError):
        model.leakage(0.7, 95.0)
    with pytest.raises(ModelError):
        model.capacitance(1.2, 27.0)
    with pytest.raises(ModelError):
        Model(parameters(block_temps_c=[10.0, 80.0])).pulse_width(5.0)


def test_delay_is_added_at_the_slope_of_the_ramp():
    # 1 pA on 100 fF is 10 V/s, a tenth of the way from 1 to 1e6 V/s in ln(slope)
    model = Model(parameters(delays=(1e-6, 7e-6)))
    assert model.slope(27) == pytest.approx(10.0, rel=1e-12)
    assert model.delay(10.0, 27.0) == pytest.approx(1e-6 + 6e-6 / 6, rel=1e-9)
    assert model.pulse_width(27) == pytest.approx(0.05 + 2e-6, rel=1e-9)


def test_delay_holds_its_end_values_and_takes_ramps_in_any_order():
    model = Model(parameters(ramp_slopes=held([1e6, 1.0]), ramp_delays=held([7e-6, 1e-6])))
    assert model.delay(0.01, 27.0) == pytest.approx(1e-6)
    assert model.delay(1e9, 27.0) == pytest.approx(7e-6)


def test_trip_follows_mid_and_offset_linearly_in_temperature():
    model = Model(parameters(mid=[0.5, 0.503], offset=[0.0, 0.009]))
    assert model.trip(30.0) == pytest.approx(0.504, rel=1e-12)
    assert model.pulse_width(30.0) == pytest.approx(100e-15 * (1.0 - 0.504) / 1e-12, rel=1e-9)


def test_capacitance_is_linear_in_temperature():
    model = Model(parameters(cap_farads=[[100e-15] * len(VOLTS), [190e-15] * len(VOLTS)]))
    assert model.pulse_width(0.0) == pytest.approx(100e-15 * 0.5 / 1e-12, rel=1e-9)
    assert model.pulse_width(30.0) == pytest.approx(130e-15 * 0.5 / 1e-12, rel=1e-9)
    assert model.pulse_width(90.0) == pytest.approx(190e-15 * 0.5 / 1e-12, rel=1e-9)


def test_capacitance_curves_may_lie_on_their_own_voltage_grids():
    # 100 fF + 100 fF/V at 0 C and 200 fF + 100 fF/V at 90 C, so at 45 C the
    # integral from 0.5 to 1.0 V is 150 fF * 0.5 V + 100 fF/V * 0.375 V^2
    coarse = [0.40, 0.70, 1.10]
    model = Model(parameters(
        cap_volts=[list(VOLTS), coarse],
        cap_farads=[[100e-15 + 100e-15 * volts for volts in VOLTS], [200e-15 + 100e-15 * volts for volts in coarse]],
    ))
    assert model.capacitance(0.55, 45.0) == pytest.approx(205e-15, rel=1e-9)
    assert model.pulse_width(45.0) == pytest.approx((75e-15 + 37.5e-15) / 1e-12, rel=1e-9)


def test_delay_is_linear_in_ln_slope_and_in_temperature():
    # 10 V/s at every temperature: 2 us on the 0 C ramps, 4 us on the 90 C ramps
    model = Model(parameters(ramp_delays=[[1e-6, 7e-6], [4e-6, 4e-6]]))
    assert model.delay(10.0, 0.0) == pytest.approx(2e-6, rel=1e-9)
    assert model.delay(10.0, 90.0) == pytest.approx(4e-6, rel=1e-9)
    assert model.pulse_width(45.0) == pytest.approx(0.05 + 3e-6, rel=1e-9)


def test_block_temperatures_of_any_count_interpolate_piecewise():
    temps = [0.0, 30.0, 60.0, 90.0]
    model = Model(parameters(block_temps_c=temps, mid=[0.5] * 4, offset=[0.0, 0.003, 0.003, 0.012],
                             comparator_noise_v=[0.0] * 4, cap_volts=[list(VOLTS)] * 4,
                             cap_farads=[[100e-15] * len(VOLTS)] * 4, ramp_slopes=[[1.0, 1e6]] * 4,
                             ramp_delays=[[0.0, 0.0]] * 4))
    assert model.trip(15.0) == pytest.approx(0.5015, rel=1e-12)
    assert model.trip(45.0) == pytest.approx(0.503, rel=1e-12)
    assert model.trip(80.0) == pytest.approx(0.509, rel=1e-12)


# PARAMETERS

def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError):
        load_parameters(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters())[:-40])
    with pytest.raises(ModelError):
        load_parameters(path)


@pytest.mark.parametrize("change", [
    {"offset": None},
    {"mid": [0.5, float("nan")]},
    {"mid": [0.5]},
    {"block_temps_c": [90.0, 0.0]},
    {"leak_amps": [[1e-12] * len(VOLTS)] * 3},
    {"leak_amps": [[-1e-12] * len(VOLTS)] * len(TEMPS)},
    {"cap_volts": held(list(reversed(VOLTS)))},
    {"cap_farads": [[100e-15] * len(VOLTS)]},
    {"cap_farads": [[100e-15] * len(VOLTS), [100e-15] * 3]},
    {"ramp_delays": held([0.0])},
    {"ramp_slopes": [1.0, 1e6]},
    {"comparator_noise_v": 0.0},
    {"offset": [0.0, 0.6]},
    {"fclk": "20e6"},
])
def test_bad_parameters_fail(change):
    with pytest.raises(ModelError):
        Model(parameters(**change))


def test_missing_parameter_fails():
    table = parameters()
    del table["injection"]
    with pytest.raises(ModelError):
        Model(table)


def test_recorded_parameters_held_in_temperature_give_their_width():
    model = Model(recorded(CASES / "model_parameters_tt_27c.json"))
    assert model.pulse_width(27) * 1e6 == pytest.approx(845.11, rel=1e-4)


def test_parameters_of_one_temperature_alone_fail():
    with pytest.raises(ModelError):
        Model(load_parameters(CASES / "model_parameters_tt_27c.json"))


# TRIM

def test_exactly_arrhenius_widths_trim_to_quantisation_only():
    # 10 fF gives widths of 0.16 to 36 ms, inside the counter's range, and one
    # count at 90 C is 0.007 C
    model = Model(parameters(current=arrhenius(), cap=10e-15))
    assert abs(worst_error(trim_sweep(model, 25, 85))["error_c"]) < 0.01


def test_trim_sees_a_width_that_is_off_the_law():
    # a width 5% long at 40 C reads low by ln(1.05) over |d ln(t) / dT|
    model = _scaled(Model(parameters(current=arrhenius(), cap=10e-15)), 40, 1.05)
    row = [row for row in trim_sweep(model, 25, 85) if row["temp_c"] == 40][0]
    assert row["error_c"] == pytest.approx(-math.log(1.05) * (40 + KELVIN) ** 2 / 6000.0, rel=0.02)


def _scaled(model, temp_c, factor):
    width = model.pulse_width

    class Scaled(type(model)):
        def pulse_width(self, temp):
            return width(temp) * (factor if temp == temp_c else 1.0)

    scaled = Scaled.__new__(Scaled)
    scaled.__dict__.update(model.__dict__)
    return scaled


def test_counts_past_the_counter_read_as_its_full_scale():
    # 10 nF gives 36 s at 0 C, so every count up to past 85 C saturates and
    # the trim points have equal counts.
    model = Model(parameters(current=arrhenius(), cap=10e-9))
    assert model.count(0) == 2 ** 20 - 1
    with pytest.raises(ModelError):
        trim_sweep(model, 25, 85)


def test_worst_error_is_picked_in_either_order():
    rows = [{"error_c": 0.3}, {"error_c": -0.7}, {"error_c": 0.5}]
    assert worst_error(rows)["error_c"] == -0.7
    assert worst_error(list(reversed(rows)))["error_c"] == -0.7


def test_no_readings_fail():
    with pytest.raises(ModelError):
        worst_error([])


# BENCH FIGURES

def test_pulse_error_is_printed_as_a_magnitude_with_its_sign_apart():
    table = parameters(current=arrhenius(), transistor_width=0.05 * 1.02)
    short = bench.figures(table, 25, 85, arrhenius_intercept(100e-15))
    assert short["pulse_error_signed_pct"] == pytest.approx((1 / 1.02 - 1) * 100, rel=1e-6)
    assert short["pulse_error_pct"] == pytest.approx(abs(short["pulse_error_signed_pct"]))
    table = parameters(current=arrhenius(), transistor_width=0.05 / 1.02)
    long = bench.figures(table, 25, 85, arrhenius_intercept(100e-15))
    assert long["pulse_error_pct"] == pytest.approx(2.0, rel=1e-6)
    assert long["pulse_error_signed_pct"] > 0


def test_noise_estimate_has_its_closed_form():
    # t = Q / I with Q the integral of C dV from the trip (0.5 V) to the release
    # (1.0 V) and I ~ exp(-E/kT), so |dt/dT| = t E / T^2. The three voltage
    # variances at the trip are sigma^2, kT / Cs and q Q / Cs^2, with Cs the
    # capacitance 20 mV above the trip, and the slope there is I / Cs, so
    # sigma_T = sqrt(sigma^2 Cs^2 + kT Cs + q Q) / Q * T^2 / E.
    # C = C0 (1 + V) makes Q = 0.875 C0 differ from Cs dV = 0.76 C0, and the
    # three terms are of one size: 5.8e-35, 6.3e-36 and 1.4e-34 C^2.
    base, sigma, kelvin = 1e-15, 5e-3, 27 + KELVIN
    model = Model(parameters(current=arrhenius(), comparator_noise_v=held(sigma),
                             cap_farads=held([base * (1 + volts) for volts in VOLTS])))
    charge, cap = 0.875 * base, 1.52 * base
    variance = (sigma * cap) ** 2 + bench.BOLTZMANN * kelvin * cap + bench.ELEMENTARY_CHARGE * charge
    expected = math.sqrt(variance) / charge * kelvin ** 2 / 6000.0
    assert bench.noise_estimate_c(model, 27.0) == pytest.approx(expected, rel=1e-3)


def test_shot_noise_exceeds_ktc_by_q_dv_over_kt():
    # At a fixed C and a silent comparator the estimate is that of kT/C alone,
    # sqrt(kT / C) / (dV / T^2 * E), times sqrt(1 + q dV / kT): about 4.5 at 27 C.
    cap, kelvin = 100e-15, 27 + KELVIN
    model = Model(parameters(current=arrhenius(), cap=cap))
    ktc_alone = math.sqrt(bench.BOLTZMANN * kelvin / cap) / 0.5 * kelvin ** 2 / 6000.0
    ratio = math.sqrt(1 + bench.ELEMENTARY_CHARGE * 0.5 / (bench.BOLTZMANN * kelvin))
    assert ratio == pytest.approx(4.51, abs=0.01)
    assert bench.noise_estimate_c(model, 27.0) == pytest.approx(ktc_alone * ratio, rel=1e-3)


# ONE-POINT TRIM AND INTERCEPT

def counted_intercept(cap, t1=25, t2=85, fclk=20e6):
    """Intercept of the line through the counts of arrhenius() on cap at t1 and t2, by hand."""
    x1, x2 = 1 / (t1 + KELVIN), 1 / (t2 + KELVIN)
    base = arrhenius_intercept(cap)
    w1, w2 = ((math.floor(math.exp(base + 6000.0 * x) * fclk) + 2) / fclk for x in (x1, x2))
    return (x1 * math.log(w2) - x2 * math.log(w1)) / (x1 - x2)


def test_one_point_trim_of_a_known_law():
    # Quantisation at 85 C moves the counted intercept 0.003 off the law's own,
    # so the expected value is taken on the counts.
    table = parameters(current=arrhenius(), cap=10e-15, transistor_width=5e-3)
    expected = counted_intercept(10e-15)
    assert abs(expected - arrhenius_intercept(10e-15)) < 0.005
    own, _ = count_trim(Model(table), 25, 85)
    assert own == pytest.approx(expected, abs=1e-9)
    assert bench.figures(table, 25, 85, expected)["one_point_error_c"] < 0.02


def test_longer_pulse_at_fixed_gain_moves_the_intercept():
    table = recorded(CASES / "model_parameters_tt_27c.json")
    own, _ = count_trim(Model(table), 25, 85)
    scaled = dict(table, cap_farads=[[cap * 1.05 for cap in row] for row in table["cap_farads"]])
    assert Model(scaled).pulse_width(27) / Model(table).pulse_width(27) == pytest.approx(1.05, abs=0.002)
    assert count_trim(Model(scaled), 25, 85)[0] - own > 0.03


# SWEEP AGAINST THE TRANSISTORS

def swept(error_0, error_90, **changes):
    """Parameters whose transistor widths at 0 and 90 C lie error_0 and error_90 percent below the model's."""
    table = parameters(current=arrhenius(), cap=10e-15, transistor_width=5e-3, **changes)
    model = Model(table)
    table["sweep_temps_c"] = [0.0, 90.0]
    table["sweep_widths"] = [model.pulse_width(0.0) / (1 + error_0 / 100),
                             model.pulse_width(90.0) / (1 + error_90 / 100)]
    return table


@pytest.mark.parametrize("error_0, error_90", [(0.6, 0.1), (0.1, 0.6), (-0.6, 0.1), (0.1, -0.6)])
def test_sweep_error_reads_the_worse_end_in_either_order(error_0, error_90):
    printed = bench.figures(swept(error_0, error_90), 25, 85, counted_intercept(10e-15))
    assert printed["sweep_error_pct"] == pytest.approx(0.6, rel=1e-9)
    assert not printed["sweep_error_pct"] <= 0.5
    assert printed["sweep_error_0c_pct"] == pytest.approx(error_0, rel=1e-9)
    assert printed["sweep_error_90c_pct"] == pytest.approx(error_90, rel=1e-9)


def test_sweep_error_within_the_bar_reads_its_own_size():
    printed = bench.figures(swept(-0.2, 0.3), 25, 85, counted_intercept(10e-15))
    assert printed["sweep_error_pct"] == pytest.approx(0.3, rel=1e-9)


def test_run_with_mismatch_prints_no_sweep_error():
    table = swept(0.6, 0.1)
    table.update(sweep_temps_c=[], sweep_widths=[])
    printed = bench.figures(table, 25, 85, counted_intercept(10e-15))
    assert not any(name.startswith("sweep_error") for name in printed)


@pytest.mark.parametrize("temps, widths", [
    ([0.0, 90.0], [5e-3]),
    ([0.0, 90.0], [5e-3, 0.0]),
    ([0.0, 90.0], [5e-3, float("nan")]),
    ([], []),
])
def test_missing_or_bad_transistor_width_fails(temps, widths):
    model = Model(parameters(current=arrhenius(), cap=10e-15))
    with pytest.raises(MeasureError):
        bench.sweep_errors(model, temps, widths)


# LOG PARSING

LOG = """
Circuit: hoist-therm model: block parameters and transistor transients of the core

model_temp_c = 27
supply_v = 1.8
fclk = 2E+07
mismatch_switch = 0
release_t           =  3.300661e-06
cmp_t               =  8.481737e-04
width 27 0.000844873
vref_release_v      =  9.983800e-01
sense_release_v     =  9.989430e-01
width 0 0.00536042
width 90 3.02987E-05
coarse              =  5.005000e-01
trip_v              =  5.004205e-01
mid_v               =  4.992530e-01
trip 0 0.500421 0.499253
cap 0 0.490421 4.9E-13
cap 0 0.500421 5.8E-13
cap 0 0.510421 4.0E-13
ramp 0 90.6421 4.451E-07
ramp 0 362.568 4.326E-07
noise 0 4371.22 8.13625E-05
trip_v              =  5.013392e-01
mid_v               =  4.993090e-01
trip 90 0.501339 0.499309
cap 90 0.491339 5.1E-13
cap 90 0.501339 5.9E-13
cap 90 0.511339 4.1E-13
ramp 90 1014.17 3.6784E-07
ramp 90 4056.7 2.79091E-07
noise 90 19531 0.000114103
leak 0 0.47 1.0E-13
leak 0 0.49 1.2E-13
leak 90 0.47 2.0E-11
leak 90 0.49 2.5E-11
"""

# A sample: the kit's mismatch switch is set and the core is timed at 27 C alone.
SAMPLE_LOG = (LOG.replace("mismatch_switch = 0", "mismatch_switch = 1")
              .replace("width 0 0.00536042\n", "").replace("width 90 3.02987E-05\n", ""))


def test_log_gives_the_parameters():
    parsed = bench.parameters_from_log(LOG)
    assert parsed["mismatch"] is False
    assert parsed["vref"] == pytest.approx(0.99838)
    assert parsed["injection"] == pytest.approx(0.998943 - 0.99838)
    assert parsed["block_temps_c"] == [0.0, 90.0]
    assert parsed["mid"] == [0.499253, 0.499309]
    assert parsed["offset"] == pytest.approx([0.500421 - 0.499253, 0.501339 - 0.499309])
    assert parsed["comparator_noise_v"] == [8.13625e-05, 0.000114103]
    assert parsed["leak_temps_c"] == [0.0, 90.0]
    assert parsed["leak_volts"] == [0.47, 0.49]
    assert parsed["leak_amps"] == [[1.0e-13, 1.2e-13], [2.0e-11, 2.5e-11]]
    assert parsed["cap_volts"] == [[0.490421, 0.500421, 0.510421], [0.491339, 0.501339, 0.511339]]
    assert parsed["cap_farads"] == [[4.9e-13, 5.8e-13, 4.0e-13], [5.1e-13, 5.9e-13, 4.1e-13]]
    assert parsed["ramp_slopes"] == [[90.6421, 362.568], [1014.17, 4056.7]]
    assert parsed["ramp_delays"] == [[4.451e-07, 4.326e-07], [3.6784e-07, 2.79091e-07]]
    assert parsed["transistor_width"] == pytest.approx(0.000844873)
    assert parsed["sweep_temps_c"] == [0.0, 90.0]
    assert parsed["sweep_widths"] == [0.00536042, 3.02987e-05]


def test_sample_log_has_no_sweep():
    parsed = bench.parameters_from_log(SAMPLE_LOG)
    assert parsed["mismatch"] is True
    assert parsed["sweep_temps_c"] == [] and parsed["sweep_widths"] == []
    assert parsed["transistor_width"] == pytest.approx(0.000844873)


@pytest.mark.parametrize("old, new", [
    ("leak 90 0.49 2.5E-11", "leak 90 0.49 2.5E-11Note: Starting dynamic gmin stepping"),
    ("leak 90 0.49 2.5E-11", ""),
    ("ramp 90 4056.7 2.79091E-07", "ramp 90 4056.7 "),
    ("cap 90 0.501339 5.9E-13", "cap 90 0.501339 nan"),
    ("noise 90 19531 0.000114103", ""),
    ("trip 90 0.501339 0.499309", "trip 90 0.501339 0.499309\ntrip 90 0.5 0.499"),
    ("trip 0 0.500421 0.499253\n", ""),
    ("sense_release_v     =  9.989430e-01", ""),
    ("mismatch_switch = 0", ""),
    ("mismatch_switch = 0", "mismatch_switch = 0.5"),
    ("width 27 0.000844873", ""),
    ("width 90 3.02987E-05", ""),
    ("width 0 0.00536042", "width 0 0.00536042 Note"),
    ("width 0 0.00536042", "width 0 -0.00536042"),
    ("width 90 3.02987E-05", "width 90 3.02987E-05\nwidth 90 3.1E-05"),
    ("mismatch_switch = 0", "mismatch_switch = 1"),
])
def test_garbled_or_missing_log_lines_fail(old, new):
    assert old in LOG
    with pytest.raises(MeasureError):
        bench.parameters_from_log(LOG.replace(old, new))


@pytest.mark.parametrize("log, vdd, temp, seed", [
    (LOG, 1.8, 27.0, ""),
    (SAMPLE_LOG, 1.8, 27.0, "3"),
])
def test_run_matches_its_deck(log, vdd, temp, seed):
    bench.check_run(bench.parameters_from_log(log), vdd, temp, seed)


@pytest.mark.parametrize("log, vdd, temp, seed", [
    (LOG, 1.8, 27.0, "3"),
    (SAMPLE_LOG, 1.8, 27.0, ""),
    (LOG, 1.62, 27.0, ""),
    (LOG, 1.8, 0.0, ""),
])
def test_run_that_differs_from_its_deck_fails(log, vdd, temp, seed):
    with pytest.raises(MeasureError):
        bench.check_run(bench.parameters_from_log(log), vdd, temp, seed)


# MAKE TRIM TABLE

def test_trim_table_picks_the_worst_corner_row_in_either_order():
    good = Model(parameters(current=arrhenius(), cap=10e-15))
    rough = _scaled(good, 40, 1.05)
    first = table({"tt": corner_rows(good, 25, 85), "ss": corner_rows(rough, 25, 85)}, 25, 85)
    second = table({"ss": corner_rows(rough, 25, 85), "tt": corner_rows(good, 25, 85)}, 25, 85)
    assert first.splitlines()[-1] == "# worst |error|: 0.794 C at ss, 40 C"
    assert second.splitlines()[-1] == first.splitlines()[-1]


def test_one_point_table_names_its_generator_and_intercept():
    model = Model(parameters(current=arrhenius(), cap=10e-15))
    common = counted_intercept(10e-15)
    lines = one_point_table({"tt": one_point_rows(model, 25, common)}, 25, common).splitlines()
    assert lines[0] == "# Generated by model/trim_table.py (make trim T1=25); do not edit."
    assert f"{common:.4f}" in lines[1]
    assert len([line for line in lines if line.startswith("tt ")]) == 91


def recorded_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(recorded(CASES / "model_parameters_tt_27c.json")))
    return path


def test_one_point_table_without_the_intercept_file_fails(tmp_path):
    assert trim_table.main(["--t1", "25", "--intercept", str(tmp_path / "intercept.txt"),
                            str(recorded_file(tmp_path))]) == 1


def test_two_point_table_gives_each_corner_intercept_and_gain(tmp_path, capsys):
    path = recorded_file(tmp_path)
    assert trim_table.main(["--t1", "25", "--t2", "85", "--intercept", str(tmp_path / "intercept.txt"),
                            str(path)]) == 0
    own, gain = count_trim(Model(load_parameters(path)), 25, 85)
    assert f"at tt: intercept {own:.4f}, gain {gain:.1f} K" in capsys.readouterr().out
