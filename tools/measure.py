"""Figures of the loop bench, taken from ngspice's wrdata output."""

import math


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: (times, values)}, one pair of columns for each name."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if len(row) != 2 * len(names) or not all(map(math.isfinite, row)):
            raise MeasureError(f"{path}:{number}: expected {2 * len(names)} finite columns, found {len(row)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return {name: (times, [row[2 * index + 1] for row in rows]) for index, name in enumerate(names)}


def value_at(times, values, when):
    """Linear interpolation of a waveform."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:g} s lies outside the run ({times[0]:g} to {times[-1]:g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (when - times[low]) / span if span else 0.0
    return values[low] + share * (values[high] - values[low])


def frame_bits(times, bit, first_frame, frame, count, high):
    """The bit of each frame, as +1 or -1, read in the middle of the frame.

    The bit may change only at a frame's start, so every crossing of half the logic level from the
    first frame on must fall within a tenth of a frame of a frame boundary; a bitstream on another grid
    is an error. What the bit does before the first frame (the logic's start) is not read."""
    for earlier, later, value_before, value_after in zip(times, times[1:], bit, bit[1:]):
        if (value_before - high / 2) * (value_after - high / 2) < 0:
            crossing = earlier + (high / 2 - value_before) / (value_after - value_before) * (later - earlier)
            offset = (crossing - first_frame) / frame
            if offset < -0.1:
                continue
            if abs(offset - round(offset)) > 0.1:
                raise MeasureError(f"the bit changes at {crossing * 1e6:.3f} us, off the frame grid")
    bits = []
    for index in range(count):
        level = value_at(times, bit, first_frame + (index + 0.5) * frame)
        if abs(level - high / 2) < high / 4:
            raise MeasureError(f"frame {index}: bit level {level:.3f} V is neither 0 nor 1")
        bits.append(1 if level > high / 2 else -1)
    return bits


def window_mean(bits, discard, count):
    if len(bits) < discard + count:
        raise MeasureError(f"{len(bits)} frames, {discard + count} needed")
    return sum(bits[discard:discard + count]) / count


def average(times, values, start, stop):
    """Time average of a waveform between start and stop, by the trapezoid rule."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    points = [(start, value_at(times, values, start))]
    points += [(time, value) for time, value in zip(times, values) if start < time < stop]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def supply_power(times, currents, volts, start, stop):
    """Power drawn from the supplies. ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power shows a negative current."""
    return sum(-level * average(times, current, start, stop) for current, level in zip(currents, volts))


def peak_difference(times, plus, minus, start, stop):
    """Largest absolute differential value inside the window."""
    inside = [abs(p - m) for time, p, m in zip(times, plus, minus) if start <= time <= stop]
    if not inside:
        raise MeasureError("no sample inside the window")
    return max(inside)


def charge(times, current, start, stop):
    """Charge carried by a current between start and stop."""
    return average(times, current, start, stop) * (stop - start)


def charge_read(times, integrated, start, stop, farads=1e-12):
    """Charge between start and stop from an integrator's voltage, a capacitor of the given size fed by the current."""
    return (value_at(times, integrated, stop) - value_at(times, integrated, start)) * farads


def charge_gains(charge_in, charge_out):
    """Incremental charge gain of each input frame: the change of the transferred charge that follows the
    frame, over the frame's own input charge. charge_out holds one more frame than charge_in."""
    if len(charge_out) != len(charge_in) + 1:
        raise MeasureError(f"{len(charge_in)} input frames need {len(charge_in) + 1} transfers, found {len(charge_out)}")
    gains = []
    for index, taken in enumerate(charge_in):
        if abs(taken) < 1e-15:
            raise MeasureError(f"input frame {index} carried no charge")
        gains.append((charge_out[index + 1] - charge_out[index]) / taken)
    return gains


def worst_error_pct(values, target):
    """Largest relative distance from the target, in percent."""
    if not values:
        raise MeasureError("no value to judge")
    return max(abs(value / target - 1) * 100 for value in values)


def peak_at(times, plus, minus, instants):
    """Largest absolute differential value at the given instants."""
    if not instants:
        raise MeasureError("no instant to read")
    return max(abs(value_at(times, plus, when) - value_at(times, minus, when)) for when in instants)


def slot_ends(start, frame, count, guard=10e-9):
    """The settled instants of a run of frames: the end of every half-slot, a guard time before its edge."""
    half = frame / 8
    return [start + (index + 1) * half - guard for index in range(8 * count)]


def least_of(times, values, instants):
    """Least value of a waveform at the given instants."""
    if not instants:
        raise MeasureError("no instant to read")
    return min(value_at(times, values, when) for when in instants)


def extremes_in(times, values, start, stop):
    """Lowest and highest value of a waveform inside the window."""
    inside = [value for time, value in zip(times, values) if start <= time <= stop]
    if not inside:
        raise MeasureError("no sample inside the window")
    return min(inside), max(inside)


def spice_params(path):
    """Numeric .param lines of a SPICE file, as {name: value}; expressions in braces are left out."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    params = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".param":
            continue
        for word in words[1:]:
            name, _, value = word.partition("=")
            try:
                params[name.lower()] = float(value)
            except ValueError:
                if not value.startswith("{"):
                    raise MeasureError(f"{path}: cannot read .param {word}") from None
    return params


def read_rusage(path, labels):
    """Counts that ngspice's rusage wrote to a file, as {label: count}, from lines such as
    "Transient iterations = 6136". Every label asked for must appear once, as a whole number."""
    try:
        lines = open(path).read().split("\n")
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    counts = {}
    for number, line in enumerate(lines, 1):
        label, equals, value = line.partition("=")
        label = label.strip()
        if not equals or label not in labels:
            continue
        if label in counts:
            raise MeasureError(f"{path}:{number}: {label} given twice")
        try:
            counts[label] = int(value.strip())
        except ValueError:
            raise MeasureError(f"{path}:{number}: {label} is not a whole number") from None
        if counts[label] < 0:
            raise MeasureError(f"{path}:{number}: {label} is negative")
    missing = [label for label in labels if label not in counts]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return counts


def per_frame(count, simulated, frame):
    """A count over the frames that a run of the given length holds, a part frame included."""
    if not simulated > 0 or not frame > 0:
        raise MeasureError(f"cannot share a count over {simulated:g} s in frames of {frame:g} s")
    return count * frame / simulated
