import math

FULL_SCALE_V = 1.0
SETTLING_BITS = 32
WINDOW_BITS = 256


class MeasurementError(Exception):
    pass


def read_wrdata(path, monotonic=True):
    """Time (or sweep) and value columns of an ngspice wrdata file with one vector. A DC sweep may
    run downwards, so monotonic=False lets it."""
    times, values = [], []
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise MeasurementError(f"{path}:{number}: expected time and value, got {line!r}")
        try:
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number: {line!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise MeasurementError(f"{path}:{number}: not finite: {line!r}")
        if monotonic and times and time < times[-1]:
            raise MeasurementError(f"{path}:{number}: time runs backwards")
        times.append(time)
        values.append(value)
    if len(times) < 2:
        raise MeasurementError(f"{path}: no waveform")
    return times, values


def value_at(times, values, instant):
    """Linear interpolation of a waveform at one instant inside it."""
    if not times[0] <= instant <= times[-1]:
        raise MeasurementError(f"{instant:.4g} s lies outside the run ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (instant - times[low]) / span


def sample_bits(times, values, first_instant, period, count, supply):
    """Logic levels at first_instant + k period. A level between 20% and 80% of the supply is no bit."""
    if period <= 0 or count <= 0 or supply <= 0:
        raise MeasurementError("period, count and supply must be positive")
    bits = []
    for k in range(count):
        level = value_at(times, values, first_instant + k * period) / supply
        if 0.2 < level < 0.8:
            raise MeasurementError(f"bit {k} is at {level:.0%} of the supply, neither 0 nor 1")
        bits.append(1 if level >= 0.8 else 0)
    return bits


def sinc2_weights(length=WINDOW_BITS):
    """Triangular weights k + 1 up to the middle and length - k after it, summing to 1."""
    if length < 2 or length % 2:
        raise MeasurementError("the sinc2 window needs an even length")
    half = length // 2
    raw = [k + 1 if k < half else length - k for k in range(length)]
    total = sum(raw)
    return [weight / total for weight in raw]


def sinc2_mean(bits, first=SETTLING_BITS, length=WINDOW_BITS):
    """Weighted mean of +1 and -1 for the bits first .. first + length - 1."""
    if any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("bits must be 0 or 1")
    if len(bits) < first + length:
        raise MeasurementError(f"{len(bits)} bits, {first + length} needed")
    window = bits[first:first + length]
    return sum(weight * (2 * bit - 1) for weight, bit in zip(sinc2_weights(length), window))


def error_pct_fs(mean, vin, full_scale=FULL_SCALE_V):
    """Distance of the decoded input from the applied one, in percent of full scale."""
    return abs(mean * full_scale - vin) / full_scale * 100
