"""Waveform measurements shared by the CREBS benches."""

import numpy


class MeasureError(ValueError):
    pass


def _check(time, wave):
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave must be equal one-dimensional arrays of two points or more")
    if not numpy.all(numpy.isfinite(wave)) or not numpy.all(numpy.isfinite(time)):
        raise MeasureError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time does not increase")
    return time, wave


def crossings(time, wave, level, edge="rise"):
    """Linearly interpolated times at which the wave crosses level, rising or falling."""
    time, wave = _check(time, wave)
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    above = wave >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    left, right = wave[index], wave[index + 1]
    share = (level - left) / (right - left)
    return time[index] + share * (time[index + 1] - time[index])


def edge_window(time, wave, level, end, window, widen):
    """Length of the window that ends at end, opened widen earlier where it holds fewer than three rising
    edges and the record reaches back that far."""
    time = numpy.asarray(time, dtype=float)
    if time.size < 2 or end - window - widen < time[0] or end > time[-1]:
        return window
    edges = crossings(time, wave, level, "rise")
    if numpy.count_nonzero((edges >= end - window) & (edges <= end)) >= 3:
        return window
    return window + widen


def frequency(time, wave, level, cycles=None, after=0.0):
    """Mean frequency over the last cycles rising edges after a time."""
    edges = crossings(time, wave, level, "rise")
    edges = edges[edges >= after]
    if cycles is not None:
        edges = edges[-(cycles + 1):]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges found, three or more needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(time, wave, level, after=0.0):
    """Share of the period that the wave spends above level, over whole cycles."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    rises = rises[rises >= after]
    if rises.size < 2:
        raise MeasureError("fewer than two rising edges")
    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > start) & (falls < stop)]
        if fall.size != 1:
            raise MeasureError("cycle without exactly one falling edge")
        high += fall[0] - start
    return high / (rises[-1] - rises[0])


def phase_errors(reference_edges, feedback_edges, period):
    """Feedback edge time less its reference edge time, one value per reference edge.

    Each reference edge takes the feedback edge nearest to it within half a period.
    Positive means the feedback lags.
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    feedback_edges = numpy.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise MeasureError("no edges to compare")
    times, errors = [], []
    for edge in reference_edges:
        nearest = feedback_edges[numpy.argmin(numpy.abs(feedback_edges - edge))]
        if abs(nearest - edge) <= period / 2:
            times.append(edge)
            errors.append(nearest - edge)
    return numpy.array(times), numpy.array(errors)


def settle_time(times, errors, band, hold):
    """Start of the final stretch, at least hold samples long, with errors within band of the end value.

    times and errors are one sample per reference cycle. The end value is the mean of the last hold samples.
    """
    times = numpy.asarray(times, dtype=float)
    errors = numpy.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < hold:
        raise MeasureError(f"{errors.size} samples, {hold} needed to judge settling")
    if numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("sample times do not increase")
    final = errors[-hold:].mean()
    outside = numpy.nonzero(numpy.abs(errors - final) > band)[0]
    start = 0 if outside.size == 0 else outside[-1] + 1
    if errors.size - start < hold:
        raise MeasureError("the error has not stayed within the band for the hold")
    return times[start]


def overlap_pct(bands):
    """Least overlap of bands adjacent in code, as a share of the wider band's width.

    bands is a list of (low, high) frequencies in code order. A gap gives a negative share.
    """
    if len(bands) < 2:
        raise MeasureError("two bands or more needed")
    worst = None
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        if high_a <= low_a or high_b <= low_b:
            raise MeasureError("a band's high end is not above its low end")
        width = max(high_a - low_a, high_b - low_b)
        share = 100.0 * (min(high_a, high_b) - max(low_a, low_b)) / width
        worst = share if worst is None else min(worst, share)
    return worst


def mean_power(time, voltage, current, start, stop):
    """Mean of the product of supply voltage and current drawn over [start, stop]."""
    time, voltage = _check(time, voltage)
    _, current = _check(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the run")
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError("power window holds fewer than two points")
    power = voltage[mask] * current[mask]
    return numpy.trapezoid(power, time[mask]) / (time[mask][-1] - time[mask][0])


def edge_counts(edges, marks):
    """Number of edges in each interval [mark k, mark k+1) of increasing marks."""
    edges = numpy.asarray(edges, dtype=float)
    marks = numpy.asarray(marks, dtype=float)
    if marks.ndim != 1 or marks.size < 2:
        raise MeasureError("two marks or more needed to count edges")
    if not numpy.all(numpy.isfinite(marks)) or not numpy.all(numpy.isfinite(edges)):
        raise MeasureError("edge times are not finite")
    if numpy.any(numpy.diff(marks) <= 0):
        raise MeasureError("marks do not increase")
    return [int(numpy.count_nonzero((edges >= start) & (edges < stop))) for start, stop in zip(marks[:-1], marks[1:])]


def cycle_charges(time, vtune, vc1, bounds, c1, c2):
    """Net charge delivered into the loop filter between consecutive bounds.

    The filter holds C2 on vtune and C1 on vc1 behind R, so C2*v(vtune) + C1*v(vc1) changes only by the
    charge that enters it, whatever the two nodes share between them.
    """
    time, vtune = _check(time, vtune)
    _, vc1 = _check(time, vc1)
    bounds = numpy.asarray(bounds, dtype=float)
    if bounds.ndim != 1 or bounds.size < 2 or numpy.any(numpy.diff(bounds) <= 0):
        raise MeasureError("two increasing bounds or more needed")
    if bounds[0] < time[0] or bounds[-1] > time[-1]:
        raise MeasureError("charge bounds lie outside the run")
    if not (c1 > 0 and c2 > 0):
        raise MeasureError("filter capacitors must be positive")
    stored = c2 * numpy.interp(bounds, time, vtune) + c1 * numpy.interp(bounds, time, vc1)
    return numpy.diff(stored)


def _cycle_arrays(errors, charges):
    """Per-cycle errors and charges as equal, finite one-dimensional arrays."""
    errors = numpy.asarray(errors, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("errors and charges must be equal one-dimensional arrays")
    if not (numpy.all(numpy.isfinite(errors)) and numpy.all(numpy.isfinite(charges))):
        raise MeasureError("errors or charges are not finite")
    return errors, charges


def charge_failures(errors, charges, up, down, threshold, tolerance):
    """Cycles whose phase error exceeds threshold and whose net charge is not the pump current times
    the error within tolerance (a fraction); up serves a late divider, down an early one.

    A positive error (divider late) must deliver positive charge, which raises vtune and the ring's
    frequency. Returns (cycle, reason) for each failure.
    """
    errors, charges = _cycle_arrays(errors, charges)
    if not (up > 0 and down > 0 and threshold > 0 and 0 < tolerance < 1):
        raise MeasureError("pump currents, threshold and tolerance must be positive, tolerance below 1")
    failures = []
    for index, (error, charge) in enumerate(zip(errors, charges)):
        if abs(error) <= threshold:
            continue
        expected = (up if error > 0 else down) * error
        if charge * expected <= 0:
            failures.append((index, f"error {error * 1e12:.1f} ps, charge {charge * 1e15:.2f} fC of the wrong sign"))
        elif abs(charge - expected) > tolerance * abs(expected):
            failures.append((index, f"error {error * 1e12:.1f} ps, charge {charge * 1e15:.2f} fC against "
                                    f"{expected * 1e15:.2f} fC expected"))
    return failures


def _judged(errors, charges, up, down, threshold):
    """Errors, charges and the pump current of each cycle whose error exceeds threshold."""
    errors, charges = _cycle_arrays(errors, charges)
    if not (up > 0 and down > 0 and threshold > 0):
        raise MeasureError("pump currents and threshold must be positive")
    index = numpy.nonzero(numpy.abs(errors) > threshold)[0]
    if index.size == 0:
        raise MeasureError(f"no cycle has an error beyond {threshold * 1e12:g} ps to judge")
    currents = numpy.where(errors[index] > 0, up, down)
    return index, errors[index], charges[index], currents


def charge_deviation(errors, charges, up, down, threshold):
    """Worst |charge / (Icp * error) - 1| over the cycles whose error exceeds threshold, and its cycle.

    Icp is up for a late divider (positive error) and down for an early one.
    """
    index, errors, charges, currents = _judged(errors, charges, up, down, threshold)
    deviation = numpy.abs(charges / (currents * errors) - 1.0)
    worst = int(numpy.argmax(deviation))
    return float(deviation[worst]), int(index[worst])


def charge_offset(errors, charges, up, down, threshold):
    """Constant error offset (s) fitted to the judged cycles' charge, as if each cycle saw error + offset.

    The least-squares fit of charge = Icp * (error + offset) over the cycles whose error exceeds
    threshold. A positive offset means the pump gives more charge than Icp times the error towards
    vtune, as a divider that lags by the offset would.
    """
    _, errors, charges, currents = _judged(errors, charges, up, down, threshold)
    return float(numpy.sum(currents * (charges - currents * errors)) / numpy.sum(currents ** 2))


def pulses(time, wave, level):
    """High pulses of a wave as (rise, fall) pairs; a pulse cut off by either end of the run is left out."""
    rises = crossings(time, wave, level, "rise")
    falls = crossings(time, wave, level, "fall")
    pairs = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            pairs.append((rise, later[0]))
    return pairs


def comparisons(time, ref, fb, up, dn, lk, level):
    """One row per completed comparison: its inputs' error, reset width and the flag read after it.

    A comparison is an up pulse and a dn pulse that overlap. Its error is the divider edge less the
    reference edge, each the last rising edge at the detector input before its own output rose.
    The flag is read at the first rising reference edge after both outputs have fallen, and quiet is
    the time from that edge to the nearest transition of the flag.
    """
    time = numpy.asarray(time, dtype=float)
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    lk_edges = numpy.concatenate([crossings(time, lk, level, "rise"),
                                  crossings(time, lk, level, "fall")])
    down = pulses(time, dn, level)
    rows = []
    for up_rise, up_fall in pulses(time, up, level):
        partner = [pulse for pulse in down if pulse[0] < up_fall and up_rise < pulse[1]]
        if len(partner) != 1:
            continue
        dn_rise, dn_fall = partner[0]
        ref_before = ref_edges[ref_edges <= up_rise]
        fb_before = fb_edges[fb_edges <= dn_rise]
        if not ref_before.size or not fb_before.size:
            raise MeasureError(f"comparison at {up_rise * 1e9:.3f} ns has no input edge before it")
        end = max(up_fall, dn_fall)
        after = ref_edges[ref_edges > end]
        if not after.size:
            continue
        read = after[0]
        error = fb_before[-1] - ref_before[-1]
        quiet = numpy.min(numpy.abs(lk_edges - read)) if lk_edges.size else numpy.inf
        rows.append({
            "reference": ref_before[-1],
            "error": error,
            "reset": min(up_fall - up_rise, dn_fall - dn_rise),
            "read": read,
            "flag": bool(numpy.interp(read, time, lk) > level),
            "quiet": quiet,
        })
    return rows
