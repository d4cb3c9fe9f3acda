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

REQUIRED = ("temp_c", "fclk", "block_temps_c", "vref", "injection", "mid", "offset", "leak_temps_c", "leak_volts",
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


def _numbers(name, values, least=2):
    if not isinstance(values, list) or len(values) < least:
        raise ModelError(f"{name} needs at least {least} values")
    numbers = []
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{name} holds {value!r}, not a finite number")
        numbers.append(float(value))
    return numbers


def _axis(parameters, name, least=2):
    return _numbers(name, parameters[name], least)


def _rows(parameters, name, temps, least=2):
    """One list of numbers a temperature of temps."""
    rows = parameters[name]
    if not isinstance(rows, list) or len(rows) != len(temps):
        raise ModelError(f"{name} needs one row a temperature")
    return [_numbers(f"{name} at {temp:g} C", row, least) for temp, row in zip(temps, rows)]


def _rising(name, values):
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{name} does not rise strictly")


def _positive(name, values):
    if any(value <= 0 for value in values):
        raise ModelError(f"{name} holds a value that is not positive")


def _bracket(xs, x):
    """Index of the grid interval around x and x's share of the way along it; x must lie on the grid."""
    if x < xs[0] or x > xs[-1]:
        raise ModelError(f"{x:g} lies outside the grid {xs[0]:g} to {xs[-1]:g}")
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    return index, (x - xs[index]) / (xs[index + 1] - xs[index])


def _interpolate(xs, ys, x):
    """Straight line between the two grid points around x."""
    index, share = _bracket(xs, x)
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
    """t(T) = integral from V_trip(T) to V_release of C(V, T) dV / I(V, T), plus t_delay(slope, T).

    V_release = VREF + injection at the run's own temperature, and V_trip = MID + offset.
    MID, the offset, C(V) and the comparator's delay and noise are taken at each
    block temperature and are linear in T between them.
    """

    def __init__(self, parameters):
        missing = [name for name in REQUIRED if name not in parameters]
        if missing:
            raise ModelError(f"parameters lack {', '.join(missing)}")
        self.temp_c = _number(parameters, "temp_c")
        self.fclk = _number(parameters, "fclk")
        self.vref = _number(parameters, "vref")
        self.injection = _number(parameters, "injection")
        self.release = self.vref + self.injection
        if self.fclk <= 0:
            raise ModelError("clock frequency is not positive")

        # leakage grid, ln(I) against V and 1/T
        self.leak_temps = _axis(parameters, "leak_temps_c")
        self.leak_volts = _axis(parameters, "leak_volts")
        _rising("leak_temps_c", self.leak_temps)
        _rising("leak_volts", self.leak_volts)
        log_leak = []
        for temp, amps in zip(self.leak_temps, _rows(parameters, "leak_amps", self.leak_temps)):
            if len(amps) != len(self.leak_volts):
                raise ModelError(f"leak_amps at {temp:g} C needs one value a voltage")
            _positive(f"leak_amps at {temp:g} C", amps)
            log_leak.append([math.log(amp) for amp in amps])
        # 1/T falls as T rises, so the grid is kept hottest first for the lookup
        self.inverse_temps = [1 / (temp + KELVIN) for temp in reversed(self.leak_temps)]
        self.log_leak = log_leak[::-1]

        # block temperatures
        self.block_temps = _axis(parameters, "block_temps_c")
        _rising("block_temps_c", self.block_temps)
        self.mid = self._per_block(parameters, "mid")
        self.offset = self._per_block(parameters, "offset")
        self.comparator_noise = self._per_block(parameters, "comparator_noise_v")
        for temp, mid, offset in zip(self.block_temps, self.mid, self.offset):
            if self.release <= mid + offset:
                raise ModelError(f"release at {self.release:g} V is not above the trip at {mid + offset:g} V"
                                 f" at {temp:g} C")

        # capacitance against V, one curve a block temperature
        self.cap_volts = _rows(parameters, "cap_volts", self.block_temps)
        self.cap_farads = _rows(parameters, "cap_farads", self.block_temps)
        for temp, volts, farads in zip(self.block_temps, self.cap_volts, self.cap_farads):
            _rising(f"cap_volts at {temp:g} C", volts)
            if len(farads) != len(volts):
                raise ModelError(f"cap_farads at {temp:g} C needs one value a voltage")
            _positive(f"cap_farads at {temp:g} C", farads)

        # comparator delay against ln(slope), one set of ramps a block temperature
        self.log_slopes = []
        self.delays = []
        ramp_slopes = _rows(parameters, "ramp_slopes", self.block_temps, least=1)
        ramp_delays = _rows(parameters, "ramp_delays", self.block_temps, least=1)
        for temp, slopes, delays in zip(self.block_temps, ramp_slopes, ramp_delays):
            if len(delays) != len(slopes):
                raise ModelError(f"ramp_delays at {temp:g} C needs one value a slope")
            _positive(f"ramp_slopes at {temp:g} C", slopes)
            order = sorted(range(len(slopes)), key=lambda k: slopes[k])
            self.log_slopes.append([math.log(slopes[k]) for k in order])
            self.delays.append([delays[k] for k in order])
            _rising(f"ramp_slopes at {temp:g} C", self.log_slopes[-1])

    def _per_block(self, parameters, name):
        values = _axis(parameters, name, least=1)
        if len(values) != len(self.block_temps):
            raise ModelError(f"{name} needs one value a block temperature")
        return values

    def block_value(self, values, temp_c):
        """A block quantity at temp_c, linear between the block temperatures around it."""
        return _interpolate(self.block_temps, values, temp_c)

    def _block_weights(self, temp_c):
        """Index and weight of the two block temperatures around temp_c."""
        index, share = _bracket(self.block_temps, temp_c)
        return ((index, 1 - share), (index + 1, share))

    def trip(self, temp_c):
        return self.block_value(self.mid, temp_c) + self.block_value(self.offset, temp_c)

    def leakage(self, volts, temp_c):
        """I(V, T) in A, from ln(I) linear in V and in 1/T."""
        if temp_c < self.leak_temps[0] or temp_c > self.leak_temps[-1]:
            raise ModelError(f"{temp_c:g} C lies outside the leakage grid")
        index, share = _bracket(self.inverse_temps, 1 / (temp_c + KELVIN))
        hotter, colder = (_interpolate(self.leak_volts, self.log_leak[k], volts) for k in (index, index + 1))
        return math.exp(hotter + share * (colder - hotter))

    def capacitance(self, volts, temp_c):
        """C(V, T) in F, linear in V on each block temperature's curve and linear in T between them."""
        return sum(weight * _interpolate(self.cap_volts[k], self.cap_farads[k], volts)
                   for k, weight in self._block_weights(temp_c))

    def delay(self, slope, temp_c):
        """Comparator delay at a ramp slope in V/s, held at the end ramps of each block temperature."""
        if slope <= 0:
            raise ModelError("slope is not positive")
        total = 0.0
        for k, weight in self._block_weights(temp_c):
            if len(self.delays[k]) == 1:
                total += weight * self.delays[k][0]
                continue
            position = min(max(math.log(slope), self.log_slopes[k][0]), self.log_slopes[k][-1])
            total += weight * _interpolate(self.log_slopes[k], self.delays[k], position)
        return total

    def slope(self, temp_c):
        """Falling rate of SENSE at the trip, V/s.

        The capacitance is taken above the comparator's Miller peak, as the
        ramps of the delay measurement are.
        """
        trip = self.trip(temp_c)
        return self.leakage(trip, temp_c) / self.capacitance(trip + SLOPE_CAP_ABOVE_TRIP, temp_c)

    def _cap_knots(self, temp_c):
        """The voltages of the two C(V) curves that capacitance() blends at temp_c."""
        return [volts for k, _ in self._block_weights(temp_c) for volts in self.cap_volts[k]]

    def discharge_time(self, v_low, v_high, temp_c):
        """integral of C(V, T) dV / I(V, T) from v_low to v_high."""
        return integrate(lambda volts: self.capacitance(volts, temp_c) / self.leakage(volts, temp_c),
                         v_low, v_high, list(self.leak_volts) + self._cap_knots(temp_c))

    def discharge_charge(self, v_low, v_high, temp_c):
        """integral of C(V, T) dV from v_low to v_high: the charge that the array removes from SENSE."""
        return integrate(lambda volts: self.capacitance(volts, temp_c), v_low, v_high, self._cap_knots(temp_c))

    def pulse_width(self, temp_c):
        return (self.discharge_time(self.trip(temp_c), self.release, temp_c)
                + self.delay(self.slope(temp_c), temp_c))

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
