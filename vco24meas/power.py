# ----------------------------------------------------------------------------
# power.py   tone power into the LO load
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import finite, positive, record

POINTS_PER_PERIOD = 64
MINIMUM_SAMPLES_PER_PERIOD = 8


def phasor(t, v, frequency, start, stop):
    """Complex amplitude of v at frequency over whole periods from start."""
    t, v = record(t, v)
    frequency = positive(frequency, "frequency")
    start = finite(start, "start")
    stop = finite(stop, "stop")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"span {start:g} to {stop:g} s is outside the record "
                         f"({t[0]:g} to {t[-1]:g} s)")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise ValueError(f"span {start:g} to {stop:g} s holds no whole period "
                         f"at {frequency:g} Hz")
    end = start + periods / frequency
    samples = np.count_nonzero((t >= start) & (t <= end))
    if samples < MINIMUM_SAMPLES_PER_PERIOD * periods:
        raise ValueError(f"{samples} samples over {periods} periods is too "
                         "coarse for a DFT")

    # Resample the nonuniform simulator grid, then take one DFT bin over
    # exactly the whole periods, so DC and harmonics drop out.
    count = POINTS_PER_PERIOD * periods
    grid = start + (end - start) * np.arange(count) / count
    uniform = np.interp(grid, t, v)
    return complex(2.0 / count * np.sum(uniform * np.exp(-2j * np.pi * frequency * grid)))


def _fundamental(t, v, frequency, start, stop):
    return abs(phasor(t, v, frequency, start, stop))


def tone_dbm(t, v, frequency, start, stop, load=100.0):
    """Power in dBm of the tone at frequency of v across the load."""
    load = positive(load, "load")
    amplitude = _fundamental(t, v, frequency, start, stop)
    if amplitude <= 0.0:
        raise ValueError(f"no tone at {frequency:g} Hz")
    return float(10.0 * np.log10(amplitude**2 / (2.0 * load) / 1e-3))
