import bisect
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from measure import MeasureError, count_of, fit_trim, one_point_trim, read_temperature  # noqa: E402

KELVIN = 273.15
SIMPSON_INTERVALS = 4  # on each segment between grid points
SLOPE_CAP_ABOVE_TRIP = 0.02  # V

REQUIRED = ("temp_c", "fclk", "vref", "injection", "mid", "offset", "leak_temps_c", "leak_volts",
            "leak_amps", "cap_volts", "cap_farads", "ramp_slopes", "ramp_delays", "comparator_noise_v")


class ModelError(Exception):
    pass


# PARAMETERS

def load_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise ModelError(f"cannot read parameters: {failure}")
    try:
        parameters = json.loads(text)
    except json.JSONDecodeError as failure:
        raise ModelError(f"{path} is not JSON: {failure}")
    if not isinstance(parameters, dict):
        raise ModelError(f"{path} holds no parameter table")
    return parameters


def _number(parameters, name):
    value = parameters[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is {value!r}, not a finite number")
    return float(value)


def _axis(parameters, name, least=2):
    values = parameters[name]
    if not isinstance(values, list) or len(values) < least:
        raise ModelError(f"{name} needs at least {least} values")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} holds {value!r}, not a finite number")
        numbers.append(float(value))
    return numbers


def _rising(name, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{name} does not rise strictly")


def _positive(name, values):
    if any(value <= 0 for value in values):
        raise ModelError(f"{name} holds a value that is not positive")


def _interpolate(xs, ys, x):
    """Straight line between the two grid points around x; x must lie on the grid."""
    if x < xs[0] or x > xs[-1]:
        raise ModelError(f"{x:g} lies outside the grid {xs[0]:g} to {xs[-1]:g}")
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


# INTEGRATION

def integrate(function, low, high, knots=()):
    """Integral of function from low to high, Simpson's rule between knots.

    Limits in falling order give the negative of the integral.
    """
    if low == high:
        return 0.0
    if low > high:
        return -integrate(function, high, low, knots)
    points = [low] + sorted(knot for knot in set(knots) if low < knot < high) + [high]
    total = 0.0
    for start, stop in zip(points, points[1:]):
        step = (stop - start) / SIMPSON_INTERVALS
        weights = [1] + [4 if k % 2 else 2 for k in range(1, SIMPSON_INTERVALS)] + [1]
        total += step / 3 * sum(weight * function(start + k * step) for k, weight in enumerate(weights))
    return total


# MODEL

class Model:
    """t = integral from V_trip to V_release of C(V) dV / I(V, T), plus t_delay(slope)."""

    def __init__(self, parameters):
        missing = [name for name in REQUIRED if name not in parameters]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        self.temp_c = _number(parameters, "temp_c")
        self.fclk = _number(parameters, "fclk")
        self.vref = _number(parameters, "vref")
        self.injection = _number(parameters, "injection")
        self.mid = _number(parameters, "mid")
        self.offset = _number(parameters, "offset")
        self.comparator_noise = _number(parameters, "comparator_noise_v")
        self.release = self.vref + self.injection
        self.trip = self.mid + self.offset
        if self.fclk <= 0:
            raise ModelError("clock frequency is not positive")

        # leakage grid, ln(I) against V and 1/T
        self.leak_temps = _axis(parameters, "leak_temps_c")
        self.leak_volts = _axis(parameters, "leak_volts")
        _rising("leak_temps_c", self.leak_temps)
        _rising("leak_volts", self.leak_volts)
        rows = parameters["leak_amps"]
        if not isinstance(rows, list) or len(rows) != len(self.leak_temps):
            raise ModelError("leak_amps needs one row a temperature")
        self.log_leak = []
        for temp, row in zip(self.leak_temps, rows):
            amps = _axis({"leak_amps": row}, "leak_amps")
            if len(amps) != len(self.leak_volts):
                raise ModelError(f"leak_amps at {temp:g} C needs one value a voltage")
            _positive(f"leak_amps at {temp:g} C", amps)
            self.log_leak.append([math.log(amp) for amp in amps])
        self.inverse_temps = [1 / (temp + KELVIN) for temp in self.leak_temps]

        # capacitance grid
        self.cap_volts = _axis(parameters, "cap_volts")
        self.cap_farads = _axis(parameters, "cap_farads")
        _rising("cap_volts", self.cap_volts)
        if len(self.cap_farads) != len(self.cap_volts):
            raise ModelError("cap_farads needs one value a voltage")
        _positive("cap_farads", self.cap_farads)

        # comparator delay against ln(slope)
        slopes = _axis(parameters, "ramp_slopes", least=1)
        delays = _axis(parameters, "ramp_delays", least=1)
        if len(delays) != len(slopes):
            raise ModelError("ramp_delays needs one value a slope")
        _positive("ramp_slopes", slopes)
        order = sorted(range(len(slopes)), key=lambda k: slopes[k])
        self.log_slopes = [math.log(slopes[k]) for k in order]
        self.delays = [delays[k] for k in order]
        _rising("ramp_slopes", self.log_slopes)

        if self.release <= self.trip:
            raise ModelError(f"release at {self.release:g} V is not above the trip at {self.trip:g} V")

    def leakage(self, volts, temp_c):
        """I(V, T) in A, from ln(I) linear in V and in 1/T."""
        inverse = 1 / (temp_c + KELVIN)
        if temp_c < self.leak_temps[0] or temp_c > self.leak_temps[-1]:
            raise ModelError(f"{temp_c:g} C lies outside the leakage grid")
        per_temp = [_interpolate(self.leak_volts, row, volts) for row in self.log_leak]
        # 1/T falls as T rises, so the axis is reversed for the lookup
        return math.exp(_interpolate(self.inverse_temps[::-1], per_temp[::-1], inverse))

    def capacitance(self, volts):
        return _interpolate(self.cap_volts, self.cap_farads, volts)

    def delay(self, slope):
        """Comparator delay at a ramp slope in V/s, held at the end values outside the ramps."""
        if slope <= 0:
            raise ModelError("slope is not positive")
        if len(self.delays) == 1:
            return self.delays[0]
        position = min(max(math.log(slope), self.log_slopes[0]), self.log_slopes[-1])
        return _interpolate(self.log_slopes, self.delays, position)

    def slope(self, temp_c):
        """Falling rate of SENSE at the trip, V/s.

        The capacitance is taken above the comparator's Miller peak, as the
        ramps of the delay measurement are.
        """
        return self.leakage(self.trip, temp_c) / self.capacitance(self.trip + SLOPE_CAP_ABOVE_TRIP)

    def discharge_time(self, v_low, v_high, temp_c):
        """integral of C(V) dV / I(V, T) from v_low to v_high."""
        knots = self.leak_volts + self.cap_volts
        return integrate(lambda volts: self.capacitance(volts) / self.leakage(volts, temp_c), v_low, v_high, knots)

    def pulse_width(self, temp_c):
        return self.discharge_time(self.trip, self.release, temp_c) + self.delay(self.slope(temp_c))

    def count(self, temp_c):
        return count_of(self.pulse_width(temp_c), self.fclk)


# TRIM

def count_trim(model, t1, t2):
    """Offset (the intercept) and gain of the two-point trim on the counts at t1 and t2."""
    try:
        return fit_trim(t1, model.count(t1) / model.fclk, t2, model.count(t2) / model.fclk)
    except MeasureError as failure:
        raise ModelError(str(failure))


def trim_sweep(model, t1, t2, temps=None):
    """Reading and error at every temperature after a two-point trim on the counts at t1 and t2."""
    return sweep(model, count_trim(model, t1, t2), temps)


def one_point_sweep(model, t1, intercept, temps=None):
    """Reading and error at every temperature after a one-point trim on the count at t1."""
    try:
        trim = one_point_trim(t1, model.count(t1) / model.fclk, intercept)
    except MeasureError as failure:
        raise ModelError(str(failure))
    return sweep(model, trim, temps)


def sweep(model, trim, temps=None):
    temps = list(range(0, 91)) if temps is None else list(temps)
    try:
        rows = []
        for temp in temps:
            count = model.count(temp)
            reading = read_temperature(trim, count / model.fclk)
            rows.append({"temp_c": temp, "width": model.pulse_width(temp), "count": count,
                         "reading_c": reading, "error_c": reading - temp})
    except MeasureError as failure:
        raise ModelError(str(failure))
    return rows


def worst_error(rows):
    if not rows:
        raise ModelError("no readings")
    return max(rows, key=lambda row: abs(row["error_c"]))
