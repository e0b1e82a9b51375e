# ----------------------------------------------------------------------------
# _checks.py   input checks shared by the measurements
# ----------------------------------------------------------------------------

import numpy as np


def finite_array(values, name, minimum=1):
    """Return values as a finite 1-D float array of at least minimum points."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} points, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a NaN or infinite value")
    return array


def positive(value, name):
    """Return value as a float after checking it is finite and above zero."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0.0:
        raise ValueError(f"{name} must be finite and positive, got {value!r}")
    return number


def finite(value, name):
    """Return value as a float after checking it is finite."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite, got {value!r}")
    return number


def record(t, v, minimum=2):
    """Return a checked waveform as (t, v) with strictly increasing time."""
    t = finite_array(t, "time", minimum)
    v = finite_array(v, "voltage", minimum)
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but voltage has {v.size}")
    if np.any(np.diff(t) <= 0.0):
        raise ValueError("time is not strictly increasing")
    return t, v
