import math
from pathlib import Path


class MeasureError(ValueError):
    pass


# WAVEFORMS
class Waves:
    """Vectors of one wrdata file on their common time base, in SI units."""

    def __init__(self, time, vectors):
        self.time = time
        self.vectors = vectors

    def __getitem__(self, name):
        try:
            return self.vectors[name]
        except KeyError:
            raise MeasureError(f"no vector {name}; the file holds {', '.join(self.vectors) or 'none'}") from None

    def require_until(self, stop):
        """An aborted transient still writes its data, so the end is checked against the stop time."""
        if self.time[-1] < stop * (1 - 1e-6):
            raise MeasureError(f"waveforms end at {self.time[-1]:.4g} s, before the stop time {stop:.4g} s")


def read_waves(path):
    """Reads a file written by wrdata with wr_singlescale and wr_vecnames set."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read waveforms: {error}") from error
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MeasureError(f"{path} is empty")
    names = rows[0]
    if names[0] != "time" or len(names) < 2:
        raise MeasureError(f"{path} has no header of time and vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} names a vector twice")
    columns = [[] for _ in names]
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path} line {number} has {len(row)} values for {len(names)} vectors")
        for column, field in zip(columns, row):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path} line {number}: {field} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path} line {number}: {field} is not finite")
            column.append(value)
    time = columns[0]
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two time points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return Waves(time, dict(zip(names[1:], columns[1:])))


# PRIMITIVES
def _check_shape(time, *waves):
    for wave in waves:
        if len(wave) != len(time):
            raise MeasureError(f"a waveform has {len(wave)} points on a time base of {len(time)}")
    if len(time) < 2:
        raise MeasureError("a waveform needs at least two points")


def _tolerance(time):
    # wrdata rounds its times, and windows come from ns figures scaled to seconds
    return 1e-9 * (time[-1] - time[0])


def _check_window(time, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window from {start:.4g} s to {stop:.4g} s")
    if start < time[0] - _tolerance(time) or stop > time[-1] + _tolerance(time):
        raise MeasureError(f"window {start:.4g} s to {stop:.4g} s lies outside the waveform "
                           f"({time[0]:.4g} s to {time[-1]:.4g} s)")


def value_at(time, wave, at):
    """Linear interpolation of wave at one time inside the waveform."""
    _check_shape(time, wave)
    if not time[0] - _tolerance(time) <= at <= time[-1] + _tolerance(time):
        raise MeasureError(f"{at:.4g} s lies outside the waveform ({time[0]:.4g} s to {time[-1]:.4g} s)")
    at = min(max(at, time[0]), time[-1])
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return wave[low] + (wave[high] - wave[low]) * (at - time[low]) / span


def crossings(time, wave, level, edge):
    """Times at which wave passes level, rising, falling or either, by linear interpolation."""
    if edge not in ("rise", "fall", "either"):
        raise MeasureError(f"unknown edge {edge}")
    _check_shape(time, wave)
    found = []
    for index in range(len(time) - 1):
        before, after = wave[index], wave[index + 1]
        rising = before < level <= after
        falling = before > level >= after
        if (rising and edge != "fall") or (falling and edge != "rise"):
            share = (level - before) / (after - before)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def _window_points(time, waves, start, stop):
    """Samples inside the window, with the window's ends interpolated, as (time, values...) rows."""
    _check_window(time, start, stop)
    start, stop = max(start, time[0]), min(stop, time[-1])
    points = [(start, *(value_at(time, wave, start) for wave in waves))]
    points += [(time[index], *(wave[index] for wave in waves))
               for index in range(len(time)) if start < time[index] < stop]
    points.append((stop, *(value_at(time, wave, stop) for wave in waves)))
    return points


def integral(time, wave, start, stop):
    """Trapezoidal integral of wave from start to stop."""
    _check_shape(time, wave)
    points = _window_points(time, [wave], start, stop)
    return sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))


# MARCH
def error_count(time, strobe, douts, words, half, settle):
    """Wrong dout bits, each sampled settle after the rising 50% point of its read's strobe."""
    _check_shape(time, strobe, *douts)
    if not douts:
        raise MeasureError("no dout bits given")
    strobes = crossings(time, strobe, half, "rise")
    if len(strobes) != len(words):
        raise MeasureError(f"{len(strobes)} dout_valid strobes for {len(words)} reads")
    errors = 0
    for strobe_time, word in zip(strobes, words):
        for bit, dout in enumerate(douts):
            level = value_at(time, dout, strobe_time + settle)
            if (word >> bit) & 1:
                errors += level < half
            else:
                errors += level > half
    return errors


def largest_rise(time, lines, start, stop):
    """Highest level that any of the lines reaches inside the window."""
    if not lines:
        raise MeasureError("no lines given")
    _check_shape(time, *lines)
    return max(max(row[1:]) for row in _window_points(time, lines, start, stop))


# READ TIMING AND POWER
def access_time(time, read_start, douts, words, half, clock_edges, period, skip=1):
    """Worst delay over bits and reads from the clock edge that starts a read to its dout bits at 50%.

    A read starts at the rising edge of read_start, and its clock edge is the last one before.
    Each bit's last crossing before the next read counts, and each bit must end at its
    expected level. The first skip reads are left out, because their dout starts from no known word."""
    _check_shape(time, read_start, *douts)
    starts = crossings(time, read_start, half, "rise")
    if len(starts) != len(words):
        raise MeasureError(f"{len(starts)} reads started for {len(words)} expected words")
    if len(starts) <= skip:
        raise MeasureError(f"{len(starts)} reads leave none to judge after the first {skip}")
    worst = None
    for read, (start, word) in enumerate(zip(starts, words), start=1):
        if read <= skip:
            continue
        edges = [edge for edge in clock_edges if edge < start]
        if not edges:
            raise MeasureError(f"no clock edge before read {read}")
        edge = edges[-1]
        for bit, dout in enumerate(douts):
            expected_high = (word >> bit) & 1
            if (value_at(time, dout, edge + period) > half) != bool(expected_high):
                raise MeasureError(f"read {read} returned the wrong level on dout bit {bit}")
            passes = [moment for moment in crossings(time, dout, half, "either") if edge < moment < edge + period]
            if not passes:
                raise MeasureError(f"dout bit {bit} did not change in read {read}")
            delay = passes[-1] - edge
            worst = delay if worst is None else max(worst, delay)
    return worst


def read_power(time, supply_currents, vdd, start, stop):
    """Mean power that the supplies deliver over the window.

    The currents are ngspice branch currents, negative when a source delivers."""
    if not supply_currents:
        raise MeasureError("no supply currents given")
    charge = sum(integral(time, current, start, stop) for current in supply_currents)
    power = -vdd * charge / (stop - start)
    if power <= 0:
        raise MeasureError(f"the supplies take in {-power:.4g} W instead of delivering it")
    return power


def supply_current(time, branch, start, stop):
    """Mean current that one source delivers over the window, from its branch current."""
    current = -integral(time, branch, start, stop) / (stop - start)
    if current <= 0:
        raise MeasureError(f"the supply takes in {-current:.4g} A instead of delivering it")
    return current


# SENSE
def signed_differential(cso, csob, bit):
    """V(CSO) - V(CSOB), signed so that a correct read of bit is positive."""
    if bit not in (0, 1):
        raise MeasureError(f"a read returns 0 or 1, not {bit}")
    for value in (cso, csob):
        if not math.isfinite(value):
            raise MeasureError(f"sense output level {value} is not finite")
    return cso - csob if bit == 0 else csob - cso


def worse_differential(diff0, diff1):
    for value in (diff0, diff1):
        if not math.isfinite(value):
            raise MeasureError(f"sense differential {value} is not finite")
    return min(diff0, diff1)


def data_balance_pct(diff0, diff1):
    """How far the data-1 and data-0 differentials differ, in percent of the larger one."""
    for value in (diff0, diff1):
        if not math.isfinite(value):
            raise MeasureError(f"sense differential {value} is not finite")
    larger = max(abs(diff0), abs(diff1))
    if larger == 0:
        raise MeasureError("both sense differentials are zero")
    return 100 * abs(diff1 - diff0) / larger


def line_level(time, line, reference, start, stop, statistic="mean"):
    """Mean or worst |line - reference| over the window, the mean weighted by time."""
    if statistic not in ("mean", "worst"):
        raise MeasureError(f"unknown statistic {statistic}")
    _check_shape(time, line, reference)
    points = [(row[0], row[1] - row[2]) for row in _window_points(time, [line, reference], start, stop)]
    if statistic == "worst":
        return max(abs(difference) for _, difference in points)
    area = 0.0
    for (time0, diff0), (time1, diff1) in zip(points, points[1:]):
        step = time1 - time0
        if diff0 * diff1 >= 0:
            area += step * abs(diff0 + diff1) / 2
        else:
            # the difference changes sign inside the step: two triangles
            area += step * (diff0 ** 2 + diff1 ** 2) / (2 * (abs(diff0) + abs(diff1)))
    return area / (stop - start)


def charge_share(time, node_current, cell_current, start, stop):
    """Charge into the integrating node over the charge the cell passes in the window."""
    cell_charge = integral(time, cell_current, start, stop)
    if cell_charge == 0:
        raise MeasureError("the cell passes no charge in the window")
    return integral(time, node_current, start, stop) / cell_charge
