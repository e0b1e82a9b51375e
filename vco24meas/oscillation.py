# ----------------------------------------------------------------------------
# oscillation.py   frequency and amplitude of oscillator records
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import finite, finite_array, positive, record


# ---------------------------------------------------------------- crossings

def crossings(t, v, edge="rising"):
    """Interpolated times at which v crosses zero on the given edge."""
    t, v = record(t, v)
    below = v < 0.0
    if edge == "rising":
        index = np.flatnonzero(below[:-1] & ~below[1:])
    elif edge == "falling":
        index = np.flatnonzero(~below[:-1] & below[1:])
    else:
        raise ValueError(f"edge must be 'rising' or 'falling', got {edge!r}")
    fraction = -v[index] / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


# ---------------------------------------------------------------- windows

def _windows(t, start, window):
    start = finite(start, "start")
    window = positive(window, "window")
    if start < t[0]:
        raise ValueError(f"start {start:g} s is before the record begins at {t[0]:g} s")
    # Allow a part per million of a window so that a record ending on a
    # window boundary keeps its last window despite rounding.
    count = int(np.floor((t[-1] - start) / window + 1e-6))
    if count < 1:
        raise ValueError(f"record ends at {t[-1]:g} s, before one {window:g} s "
                         f"window after {start:g} s")
    edges = start + window * np.arange(count + 1)
    return edges, 0.5 * (edges[:-1] + edges[1:])


def frequency_windows(t, v, start, window=1e-9):
    """Frequency from rising zero crossings in consecutive windows."""
    t, v = record(t, v)
    edges, centres = _windows(t, start, window)
    rising = crossings(t, v, "rising")

    freqs = np.full(centres.size, np.nan)
    for k in range(centres.size):
        inside = rising[(rising >= edges[k]) & (rising < edges[k + 1])]
        if inside.size >= 3:
            freqs[k] = (inside.size - 1) / (inside[-1] - inside[0])
    return centres, freqs


def half_swing(t, v, start, stop):
    """Half the peak-to-peak of v over [start, stop], at least ten samples."""
    t, v = record(t, v)
    start = finite(start, "start")
    stop = finite(stop, "stop")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError(f"fewer than 10 samples from {start:g} to {stop:g} s")
    return float(np.ptp(v[inside]) / 2)


def amplitude_windows(t, v, start, window=1e-9):
    """Mean half peak-to-peak over the complete cycles in each window."""
    t, v = record(t, v)
    edges, centres = _windows(t, start, window)
    rising = crossings(t, v, "rising")
    bounds = np.searchsorted(t, rising)

    amps = np.full(centres.size, np.nan)
    for k in range(centres.size):
        inside = np.flatnonzero((rising >= edges[k]) & (rising < edges[k + 1]))
        halves = [0.5 * np.ptp(v[bounds[i]:bounds[i + 1]]) for i in inside[:-1]]
        if halves:
            amps[k] = np.mean(halves)
    return centres, amps


# ---------------------------------------------------------------- settling

def _spacing(centres):
    centres = finite_array(centres, "centres", 2)
    steps = np.diff(centres)
    if np.any(steps <= 0.0) or np.ptp(steps) > 1e-6 * steps[0]:
        raise ValueError("window centres are not evenly spaced and increasing")
    return centres, steps[0]


def final_value(centres, values, last=10e-9):
    """Mean of the windows within last seconds of the final window end."""
    centres, spacing = _spacing(centres)
    values = np.asarray(values, dtype=float)
    if values.shape != centres.shape:
        raise ValueError(f"{values.size} values for {centres.size} windows")
    last = positive(last, "last")

    end = centres[-1] + 0.5 * spacing
    chosen = centres - 0.5 * spacing >= end - last - 1e-6 * spacing
    if not np.any(chosen):
        raise ValueError(f"no whole window lies within the last {last:g} s")
    if not np.all(np.isfinite(values[chosen])):
        raise ValueError("a window within the final span has no oscillation")
    return float(np.mean(values[chosen]))


def settle_time(centres, values, final, tolerance, start, window=1e-9,
                relative_db=False):
    """Time from start to the end of the last window out of tolerance."""
    centres = finite_array(centres, "centres")
    values = np.asarray(values, dtype=float)
    if values.shape != centres.shape:
        raise ValueError(f"{values.size} values for {centres.size} windows")
    final = finite(final, "final")
    tolerance = positive(tolerance, "tolerance")
    start = finite(start, "start")
    window = positive(window, "window")

    # NaN marks a window without oscillation and compares as out.
    with np.errstate(invalid="ignore", divide="ignore"):
        if relative_db:
            if final <= 0.0:
                raise ValueError(f"final must be positive for a dB tolerance, got {final!r}")
            error = np.abs(20.0 * np.log10(values / final))
        else:
            error = np.abs(values - final)
        inside = error <= tolerance

    out = np.flatnonzero(~inside)
    if out.size == 0:
        return 0.0
    return float(centres[out[-1]] + 0.5 * window - start)


# ---------------------------------------------------------------- phase

def phase_difference_deg(t, first, second, frequency, start, stop):
    """Phase of first less phase of second at frequency, in (-180, 180] degrees."""
    from vco24meas.power import phasor

    lead = phasor(t, first, frequency, start, stop)
    lag = phasor(t, second, frequency, start, stop)
    if lead == 0 or lag == 0:
        raise ValueError(f"no tone at {frequency:g} Hz to take a phase from")
    angle = float(np.degrees(np.angle(lead / lag)))
    return 180.0 if angle <= -180.0 else angle
