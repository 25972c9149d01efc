"""Comparison of phase-step responses."""

import numpy
from scipy.optimize import least_squares

SETTLED_HOLD = 20
AGREEMENT_CYCLES = 60

# Shapes tried from the start when the loop's equations are fitted to a response
FILTER_POLES = (0.15, 0.35, 0.6)
GAINS = (0.02, 0.05, 0.15)
SHAPES = (0.5, 2.0, 8.0)
FIT_LIMIT = 0.05


class CompareError(ValueError):
    pass


def _sequence(errors, least, name):
    values = numpy.asarray(errors, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise CompareError(f"{name} has {values.size} cycles, {least} needed")
    if not numpy.all(numpy.isfinite(values)):
        raise CompareError(f"{name} holds a value that is not finite")
    return values


def settled_value(errors, hold=SETTLED_HOLD):
    """Mean of the last hold cycles."""
    return float(_sequence(errors, hold, "the response")[-hold:].mean())


def agreement_pct(model_errors, transistor_errors, cycles=AGREEMENT_CYCLES, model_settled=None,
                  transistor_settled=None):
    """RMS of the model less the transistors over the first cycles, over the RMS of the transistors'
    own response, each taken less its settled value (from its own last cycles unless given)."""
    model = _sequence(model_errors, cycles, "the model's response")
    transistors = _sequence(transistor_errors, cycles, "the transistors' response")
    if model_settled is None:
        model_settled = settled_value(model)
    if transistor_settled is None:
        transistor_settled = settled_value(transistors)
    model = model[:cycles] - model_settled
    transistors = transistors[:cycles] - transistor_settled
    own = numpy.sqrt(numpy.mean(transistors ** 2))
    if own <= 0:
        raise CompareError("the transistors' response is flat")
    return float(100 * numpy.sqrt(numpy.mean((model - transistors) ** 2)) / own)


def loop_response(first, count, gain, shape, pole, offset):
    """Per-cycle error of the loop's equations, sampled once a reference cycle.

    After each comparison the pump's charge, in proportion to the error less its settled value,
    adds a step to vtune through C1 + C2 (integrated in w) and a part through C2 alone that decays by
    pole a cycle (x). The ring then moves the next divider edge by gain * (w + shape * x).
    """
    values = numpy.empty(count)
    value = first - offset
    integral = decaying = 0.0
    for index in range(count):
        values[index] = value
        integral += value
        decaying = pole * decaying + value
        value -= gain * (integral + shape * decaying)
    return values + offset


def _fit(errors, gain, shape, pole, offset, free):
    """Least-squares fit of the loop's equations to a response; free names the parameters to fit."""
    errors = numpy.asarray(errors, dtype=float)
    scale = max(numpy.abs(errors).max(), 1e-15)
    start = {"gain": gain, "shape": shape, "pole": pole, "offset": offset / scale}
    names = [name for name in ("gain", "shape", "pole", "offset") if name in free]
    bounds = {"gain": (1e-6, 2.0), "shape": (0.0, 1e3), "pole": (0.0, 0.999), "offset": (-1.0, 1.0)}

    def residual(vector):
        values = dict(start, **dict(zip(names, vector)))
        model = loop_response(errors[0] / scale, errors.size, values["gain"], values["shape"], values["pole"],
                              values["offset"])
        return model - errors / scale

    result = least_squares(residual, [start[name] for name in names],
                           bounds=([bounds[name][0] for name in names], [bounds[name][1] for name in names]),
                           xtol=1e-12, ftol=1e-12)
    values = dict(start, **dict(zip(names, result.x)))
    values["offset"] *= scale
    rms = numpy.sqrt(numpy.mean(result.fun ** 2)) * scale / numpy.sqrt(numpy.mean((errors - errors[-1]) ** 2) + 1e-30)
    return values, rms


def fit_loop(errors):
    """The loop's equations fitted to one response: gain, shape, pole, offset and the relative RMS misfit."""
    errors = _sequence(errors, 8, "the response")
    best = None
    for pole in FILTER_POLES:
        for gain in GAINS:
            for shape in SHAPES:
                values, rms = _fit(errors, gain, shape, pole, errors[-1], ("gain", "shape", "pole", "offset"))
                if best is None or rms < best[1]:
                    best = (values, rms)
    return best


def loop_gain_ratio(model_errors, transistor_errors):
    """Loop gain that best reproduces the second response with the first's fitted equations, over the first's.

    The first response (the model's, many cycles) fixes the filter's shape and pole and its own gain.
    Only the gain is then fitted to the second, with its offset taken from the first when it is too
    short to show its own.
    """
    first = _sequence(model_errors, 20, "the first response")
    second = _sequence(transistor_errors, 5, "the second response")
    values, misfit = fit_loop(first)
    if misfit > FIT_LIMIT:
        raise CompareError(f"the loop's equations miss the first response by {100 * misfit:.1f}% RMS")
    free = ("gain", "offset") if second.size >= 2 * SETTLED_HOLD else ("gain",)
    best = None
    for scale in (0.5, 1.0, 2.0):
        found, rms = _fit(second, values["gain"] * scale, values["shape"], values["pole"], values["offset"], free)
        if best is None or rms < best[1]:
            best = (found, rms)
    return float(best[0]["gain"] / values["gain"])
