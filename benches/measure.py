import math
import re
from pathlib import Path

KELVIN = 273.15

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# LOG PARSING

def read_figures(text):
    """Every 'name = number' line of an ngspice log, in order of appearance."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{name}: '{value}' is not a number")
        figures.setdefault(name, []).append(number)
    return figures


def figure(figures, name):
    values = figures.get(name)
    if not values:
        raise MeasureError(f"{name} is missing from the log")
    if len(values) > 1:
        raise MeasureError(f"{name} is printed {len(values)} times")
    value = values[0]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


# PULSE AND COUNT

def pulse_width(t_release, t_cmp):
    """Release (PRE_N rising) to the comparator's rising edge, in seconds."""
    if not (math.isfinite(t_release) and math.isfinite(t_cmp)):
        raise MeasureError("edge time is not finite")
    if t_cmp <= t_release:
        raise MeasureError(f"comparator edge at {t_cmp:g} s is not after release at {t_release:g} s")
    return t_cmp - t_release


def count_from_levels(levels, vdd):
    """Counter value from its bit levels in volts, least significant bit first."""
    if not levels:
        raise MeasureError("no count bits")
    count = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vdd:
            count |= 1 << bit
        elif level >= 0.2 * vdd:
            raise MeasureError(f"count bit {bit} sits at {level:.3f} V, between the rails")
    return count


# The sensor co-simulation counts floor(width * fclk) plus the two cycles of
# the comparator synchroniser, at 27 and at 90 C alike.
SYNC_COUNTS = 2
FULL_COUNT = 2 ** 20 - 1      # the counter stops here and sets overflow


def count_of(width, fclk):
    """Count that the logic gives for a pulse of width seconds."""
    return min(math.floor(width * fclk) + SYNC_COUNTS, FULL_COUNT)


def count_error(count, width, fclk):
    """Counter value less the analog pulse width in clock periods."""
    return count - width * fclk


# TEMPERATURE READING
# ln(width) is taken as linear in 1/T, so two points fix gain and offset.

def fit_trim(t1_c, width1, t2_c, width2):
    if t1_c == t2_c:
        raise MeasureError("trim points at the same temperature")
    if width1 <= 0 or width2 <= 0:
        raise MeasureError("trim width is not positive")
    x1 = 1.0 / (t1_c + KELVIN)
    x2 = 1.0 / (t2_c + KELVIN)
    gain = (math.log(width1) - math.log(width2)) / (x1 - x2)
    offset = math.log(width1) - gain * x1
    if gain <= 0:
        raise MeasureError("width does not fall with temperature")
    return offset, gain


def read_temperature(trim, width):
    offset, gain = trim
    if width <= 0:
        raise MeasureError("width is not positive")
    return gain / (math.log(width) - offset) - KELVIN


def trim_error(widths, t1_c, t2_c, read_at):
    """Worst absolute reading error at the temperatures read_at, after trim at t1_c and t2_c.

    widths maps temperature in C to pulse width in seconds.
    """
    for temp in (t1_c, t2_c, *read_at):
        if temp not in widths:
            raise MeasureError(f"no width at {temp} C")
    trim = fit_trim(t1_c, widths[t1_c], t2_c, widths[t2_c])
    return max(abs(read_temperature(trim, widths[temp]) - temp) for temp in read_at)


# ONE-POINT TRIM
# Across process the intercept hardly moves while the gain follows the
# array's threshold, so a common intercept and one width fix the line.

def one_point_trim(t1_c, width1, intercept):
    if width1 <= 0:
        raise MeasureError("trim width is not positive")
    if not math.isfinite(intercept):
        raise MeasureError(f"intercept is {intercept}")
    gain = (t1_c + KELVIN) * (math.log(width1) - intercept)
    if gain <= 0:
        raise MeasureError(f"width {width1:g} s lies below the intercept {intercept:g}")
    return intercept, gain


def one_point_error(widths, t1_c, intercept, read_at):
    """Worst absolute reading error at the temperatures read_at, after a one-point trim at t1_c."""
    for temp in (t1_c, *read_at):
        if temp not in widths:
            raise MeasureError(f"no width at {temp} C")
    trim = one_point_trim(t1_c, widths[t1_c], intercept)
    return max(abs(read_temperature(trim, widths[temp]) - temp) for temp in read_at)


# A* is defined by the two-point trim at these temperatures.
TRIM_POINTS = (25, 85)


def read_intercepts(path):
    """Every figure of the intercept file, in which every line but comments must read 'name = number'.

    A file whose trim points are not those of TRIM_POINTS is refused.
    """
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise MeasureError(f"cannot read the intercept: {failure}")
    for line in text.splitlines():
        if line.strip() and not line.startswith("#") and not FIGURE_LINE.match(line):
            raise MeasureError(f"{Path(path).name}: unexpected line '{line}'")
    figures = read_figures(text)
    values = {name: figure(figures, name) for name in figures}
    points = (figure(figures, "trim_t1"), figure(figures, "trim_t2"))
    if points != TRIM_POINTS:
        raise MeasureError(f"{Path(path).name} holds a trim at {points[0]:g} and {points[1]:g} C,"
                           f" not at {TRIM_POINTS[0]} and {TRIM_POINTS[1]} C")
    figure(figures, "common_intercept")
    return values


def read_intercept(path):
    """The common intercept A* from its file."""
    return read_intercepts(path)["common_intercept"]


# INTERCEPT ON COUNTS
# The logic counts floor(width f) + SYNC_COUNTS, whose mean over the clock's
# phase is width f + SYNC_COUNTS - 1/2. Intercepts are fitted on that mean,
# because one count at ff, 85 C moves an intercept by 0.015.
MEAN_COUNT_OFFSET = SYNC_COUNTS - 0.5


def mean_count(width, fclk):
    """The logic's count for a pulse of width seconds, averaged over the clock's phase."""
    if width <= 0 or fclk <= 0:
        raise MeasureError("mean count needs a positive width and clock")
    return width * fclk + MEAN_COUNT_OFFSET


def counted_width(width, fclk):
    """The width N / f that the tester reads from the logic's count N."""
    if width <= 0 or fclk <= 0:
        raise MeasureError("count needs a positive width and clock")
    return count_of(width, fclk) / fclk


def count_line(widths, fclk, t1_c, t2_c):
    """Intercept and gain of ln(N / f) = A + B / T through the mean counts at t1_c and t2_c."""
    for temp in (t1_c, t2_c):
        if temp not in widths:
            raise MeasureError(f"no width at {temp} C")
    return fit_trim(t1_c, mean_count(widths[t1_c], fclk) / fclk, t2_c, mean_count(widths[t2_c], fclk) / fclk)


def intercept_shift(widths, fclk, committed):
    """A corner's own intercept on mean counts, trimmed at TRIM_POINTS, against its committed one."""
    if not math.isfinite(committed):
        raise MeasureError(f"committed intercept is {committed}")
    return abs(count_line(widths, fclk, *TRIM_POINTS)[0] - committed)


# POWER

def frame_power(energy_j, busy_s, idle_w, rate_hz):
    """Mean power of one conversion a frame with idle for the rest of it, as its conversion and idle parts."""
    for what, value in (("energy", energy_j), ("conversion time", busy_s), ("idle power", idle_w),
                        ("rate", rate_hz)):
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{what} is {value}")
    if energy_j <= 0 or idle_w < 0 or rate_hz <= 0:
        raise MeasureError(f"energy {energy_j:g} J, idle power {idle_w:g} W, rate {rate_hz:g} Hz")
    period = 1.0 / rate_hz
    if busy_s <= 0 or busy_s >= period:
        raise MeasureError(f"conversion of {busy_s:g} s does not fit a {period:g} s frame")
    return {"conversion_w": energy_j * rate_hz, "idle_w": idle_w * (period - busy_s) * rate_hz}


def slope_per_c(width_low, width_high, step_c):
    """d ln(width) / dT from two widths step_c apart; negative for this sensor."""
    if width_low <= 0 or width_high <= 0 or step_c <= 0:
        raise MeasureError("slope needs positive widths and step")
    slope = math.log(width_high / width_low) / step_c
    if slope >= 0:
        raise MeasureError("width does not fall with temperature")
    return slope


def c_per_count(width_low, width_high, step_c, fclk):
    """Temperature step of one clock count, from widths step_c apart."""
    counts = (width_low - width_high) * fclk
    if counts <= 0:
        raise MeasureError("width does not fall with temperature")
    return step_c / counts


def worst_shift_c(width_ref, widths, slope):
    """Largest reading shift in C of any width against width_ref."""
    if not widths:
        raise MeasureError("no widths to compare")
    if width_ref <= 0 or any(width <= 0 for width in widths):
        raise MeasureError("width is not positive")
    return max(abs(math.log(width / width_ref) / slope) for width in widths)


def spread_c(widths, slope):
    """Reading spread in C across a set of widths: largest less smallest."""
    if len(widths) < 2:
        raise MeasureError("a spread needs two widths")
    if any(width <= 0 for width in widths):
        raise MeasureError("width is not positive")
    logs = [math.log(width) for width in widths]
    return (max(logs) - min(logs)) / abs(slope)
