"""Second-order step response of the reference buffer, and its fit to a REF waveform."""

import numpy as np
from scipy import optimize


def step_error(time, q, w0):
    """Error of a unit step through a second-order low-pass of pole Q q and natural frequency w0 (rad/s): 1 at
    and before the step, with zero slope at the step, decaying to 0."""
    time = np.asarray(time, float)
    zeta = 1 / (2 * q)
    after = np.clip(time, 0, None)
    if abs(zeta - 1) < 1e-6:
        error = np.exp(-w0 * after) * (1 + w0 * after)
    else:
        root = np.sqrt(complex(zeta**2 - 1))
        fast, slow = w0 * (-zeta - root), w0 * (-zeta + root)
        error = ((fast * np.exp(slow * after) - slow * np.exp(fast * after)) / (fast - slow)).real
    return np.where(time > 0, error, 1.0)


def _check(time, value):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 8:
        raise ValueError(f"a step fit needs eight or more samples of time and value, got {time.shape} and {value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("a time or a value of the step is not a number")
    if not np.all(np.diff(time) > 0):
        raise ValueError("the times of the step must rise")
    return time, value


def _linear(time, value, q, w0, final):
    shape = -step_error(time - time[0], q, w0)
    if final is None:
        basis = np.column_stack([np.ones_like(time), shape])
        solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return solution, basis @ solution
    amplitude = float(shape @ (value - final) / (shape @ shape))
    return (final, amplitude), final + amplitude * shape


def fit_step(time, value, final=None, tolerance=0.05):
    """Q, w0, amplitude and final value of v(t) = final - amplitude * step_error(t - t[0]), fitted to a recovery
    that starts at its extreme (t[0], where the slope is zero). A final value that is given is held. The fit
    fails when its rms residual exceeds tolerance times the amplitude."""
    time, value = _check(time, value)
    if final is not None and not np.isfinite(final):
        raise ValueError("the final value is not a number")
    span = time[-1] - time[0]

    # coarse grid, then least squares from its best point
    best = None
    for q in (0.35, 0.45, 0.55, 0.65, 0.8, 1.0, 1.4):
        for w0 in 2 * np.pi * np.geomspace(0.3 / span, 300 / span, 40):
            solution, fitted = _linear(time, value, q, w0, final)
            residual = float(np.sum((fitted - value) ** 2))
            if best is None or residual < best[0]:
                best = (residual, q, w0, *solution)
    _, q, w0, start_final, amplitude = best
    scale = max(abs(amplitude), 1e-15)
    held = final

    def curve(t, final, amplitude, q, w0):
        return final - amplitude * step_error(t - time[0], q, w0)

    def held_curve(t, amplitude, q, w0):
        return curve(t, held, amplitude, q, w0)

    try:
        if held is None:
            (final, amplitude, q, w0), _ = optimize.curve_fit(
                curve, time, value, p0=[start_final, amplitude, q, w0],
                bounds=([-np.inf, -np.inf, 0.1, 0.1 / span], [np.inf, np.inf, 10, 1e4 / span]),
                x_scale=[scale, scale, 0.1, w0], maxfev=4000)
        else:
            (amplitude, q, w0), _ = optimize.curve_fit(
                held_curve, time, value, p0=[amplitude, q, w0],
                bounds=([-np.inf, 0.1, 0.1 / span], [np.inf, 10, 1e4 / span]),
                x_scale=[scale, 0.1, w0], maxfev=4000)
    except (RuntimeError, ValueError) as error:
        raise RuntimeError(f"the step fit did not converge: {error}") from None
    residual = float(np.sqrt(np.mean((curve(time, final, amplitude, q, w0) - value) ** 2)))
    if not abs(amplitude) > 0 or residual > tolerance * abs(amplitude):
        raise RuntimeError(f"the step fit leaves {residual:.3g} rms against an amplitude of {amplitude:.3g}")
    return {"q": float(q), "w0": float(w0), "amplitude": float(amplitude), "final": float(final),
            "residual": residual}
