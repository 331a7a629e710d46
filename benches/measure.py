"""Edge, period, phase and power measurements on sampled waveforms."""
import numpy as np


class MeasurementError(ValueError):
    pass


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    return time, value


def edges(time, value, level, direction="rise"):
    """Times where value crosses level, interpolated linearly between samples."""
    time, value = _checked(time, value)
    above = value >= level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasurementError(f"direction must be rise or fall, not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edge_times):
    edge_times = np.asarray(edge_times, dtype=float)
    if edge_times.size < 2:
        raise MeasurementError("a period needs two edges")
    return np.diff(edge_times)


def frequency(time, value, level, skip=2):
    """Mean frequency over whole rising-edge periods after the first skip edges."""
    rising = edges(time, value, level, "rise")[skip:]
    if rising.size < 3:
        raise MeasurementError(f"only {rising.size} rising edges after skipping {skip}")
    return (rising.size - 1) / (rising[-1] - rising[0])


def phase_errors(reference_edges, feedback_edges, window):
    """Feedback minus reference time for each reference edge.

    Each reference edge is paired with the nearest feedback edge within
    +-window; a reference edge with none there is an error, since a
    missed or doubled divider edge must never pass as a small phase.
    Positive means the feedback edge is late.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasurementError("no edges to pair")
    errors = []
    for edge in reference_edges:
        offset = feedback_edges - edge
        nearest = offset[np.argmin(np.abs(offset))]
        if abs(nearest) > window:
            raise MeasurementError(f"no feedback edge within {window:g} s of {edge:g} s")
        errors.append(nearest)
    return np.array(errors)


def average_power(time, supply_voltage, supply_current, start, stop):
    """Mean power drawn from a supply over [start, stop].

    supply_current follows ngspice's sign for a voltage source, negative
    when the source delivers current, so delivered power comes out positive.
    """
    time, current = _checked(time, supply_current)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s is outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    energy = -supply_voltage * np.trapezoid(samples, grid)
    return energy / (stop - start)


def worst(values, key=abs):
    """The value of largest key, whatever the order it arrives in."""
    values = list(values)
    if not values:
        raise MeasurementError("no values")
    return max(values, key=key)


def settling(phase_error_s, decoded_lsb, window=32, band_lsb=3):
    """Lock flag and static phase error of a settling run.

    Locked means every one of the last window decoded phases lies within
    +-band_lsb, as the lock detector will judge it. The static phase error
    is the mean reference-to-feedback offset over the same cycles, in s.
    """
    phase_error_s = np.asarray(phase_error_s, dtype=float)
    decoded_lsb = np.asarray(decoded_lsb, dtype=float)
    if phase_error_s.size < window or decoded_lsb.size < window:
        raise MeasurementError(f"a settling run needs {window} cycles, got "
                               f"{phase_error_s.size} edges and {decoded_lsb.size} decoded phases")
    if not np.all(np.isfinite(phase_error_s)) or not np.all(np.isfinite(decoded_lsb)):
        raise MeasurementError("phase record holds NaN or infinity")
    locked = bool(np.all(np.abs(decoded_lsb[-window:]) <= band_lsb))
    return locked, float(np.mean(phase_error_s[-window:]))


def settled_cycle(decoded_lsb, band_lsb=3):
    """First cycle from which every decoded phase stays within +-band_lsb, or None."""
    decoded_lsb = np.asarray(decoded_lsb, dtype=float)
    if decoded_lsb.size == 0 or not np.all(np.isfinite(decoded_lsb)):
        raise MeasurementError("no decoded phases, or NaN among them")
    outside = np.nonzero(np.abs(decoded_lsb) > band_lsb)[0]
    if outside.size == 0:
        return 0
    if outside[-1] == decoded_lsb.size - 1:
        return None
    return int(outside[-1] + 1)


def first_crossing(time, value, level, after, before):
    """First crossing of level in (after, before), either way; returns its time and 'rise' or 'fall'."""
    time, value = _checked(time, value)
    found = []
    for direction in ("rise", "fall"):
        crossings = edges(time, value, level, direction)
        crossings = crossings[(crossings > after) & (crossings < before)]
        if crossings.size:
            found.append((crossings[0], direction))
    if not found:
        raise MeasurementError(f"no crossing of {level:g} between {after:g} and {before:g} s")
    return min(found)


def fine_lsb(first_tap, last_tap, stages, inputs, outputs):
    """Coarse stage, amplifier gain and fine LSB in input time from edge times.

    The stage is the delay from first_tap to last_tap over stages. inputs
    and outputs hold (lead, lag) edge times of the amplifier in two or more
    conversions, and the gain is the slope of the output difference against
    the input difference, which drops the amplifier's own offset.
    """
    if stages <= 0:
        raise MeasurementError("the stage count must be positive")
    stage = (last_tap - first_tap) / stages
    if not stage > 0:
        raise MeasurementError(f"the last tap is not later than the first ({stage:g} s a stage)")
    inputs = np.asarray(inputs, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if inputs.ndim != 2 or inputs.shape[1] != 2 or inputs.shape != outputs.shape or inputs.shape[0] < 2:
        raise MeasurementError("inputs and outputs must be two or more (lead, lag) pairs each")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(outputs))):
        raise MeasurementError("edge times hold NaN or infinity")
    difference_in = inputs[:, 1] - inputs[:, 0]
    difference_out = outputs[:, 1] - outputs[:, 0]
    if np.ptp(difference_in) < 0.2 * stage:
        raise MeasurementError("the conversions differ by under a fifth of a stage at the amplifier input")
    gain = np.polyfit(difference_in, difference_out, 1)[0]
    if not gain > 0:
        raise MeasurementError(f"amplifier gain {gain:g} is not positive")
    return stage, gain, stage / gain


def skew(reference_edges, other_edges, source_offsets):
    """Mean of (other minus reference) less the offset the sources were given, in s."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    other_edges = np.asarray(other_edges, dtype=float)
    source_offsets = np.asarray(source_offsets, dtype=float)
    if reference_edges.size == 0 or not reference_edges.shape == other_edges.shape == source_offsets.shape:
        raise MeasurementError("skew needs one edge of each path and one offset for every conversion")
    if not np.all(np.isfinite(other_edges - reference_edges - source_offsets)):
        raise MeasurementError("edge times hold NaN or infinity")
    return float(np.mean(other_edges - reference_edges - source_offsets))


def counts_between(clock_edges, marker_edges):
    """Clock edges after each marker edge, up to and including the next one."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    marker_edges = np.asarray(marker_edges, dtype=float)
    if clock_edges.size == 0 or marker_edges.size < 2:
        raise MeasurementError("counting needs clock edges and two marker edges")
    return [int(np.count_nonzero((clock_edges > first) & (clock_edges <= second)))
            for first, second in zip(marker_edges[:-1], marker_edges[1:])]
