# ----------------------------------------------------------------------------
# phase_noise.py   phase noise estimates from .noise
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import finite, finite_array, positive
from vco24meas.power import _fundamental

BOLTZMANN = 1.380649e-23


def colpitts_pn_dbc(in2, v01, c1, c2, offset=1e6):
    """Single-sideband phase noise in dBc/Hz from the Colpitts noise formula."""
    in2 = positive(in2, "in2")
    v01 = positive(v01, "v01")
    c1 = positive(c1, "c1")
    c2 = positive(c2, "c2")
    offset = positive(offset, "offset")

    # Equation (1) of "SiGe BiCMOS 65-GHz BPSK Transmitter and 30 to 122 GHz
    # LC-Varactor VCOs with up to 21% Tuning Range" (Low-Noise Design
    # Methodology) gives the one-sided phase spectrum S, and IEEE Std 1139
    # takes L as S/2.
    density = (2.0 * in2 / v01**2 / (c1**2 * (c1 / c2 + 1.0)**2)
               / (2.0 * np.pi * offset)**2)
    return float(10.0 * np.log10(density / 2.0))


def tank_pn_dbc(in2, capacitance, v0, offset=1e6):
    """L of an LC tank driven by white noise current in2 (A^2/Hz) across it.

    in2 and capacitance belong to the same port (here the differential
    tank), and v0 is the carrier's amplitude across that port."""
    in2 = positive(in2, "in2")
    capacitance = positive(capacitance, "capacitance")
    v0 = positive(v0, "v0")
    offset = positive(offset, "offset")
    density = in2 / (4.0 * capacitance**2 * v0**2 * (2.0 * np.pi * offset)**2)
    return float(10.0 * np.log10(density))


def fm_pn_dbc(slope, vn, offset=1e6):
    """L from white tuning-voltage noise vn (V/rtHz) on a slope in Hz/V."""
    slope = positive(abs(finite(slope, "slope")), "slope")
    vn = positive(vn, "vn")
    offset = positive(offset, "offset")
    return float(10.0 * np.log10((slope * vn)**2 / (2.0 * offset**2)))


def power_sum_dbc(*levels):
    """Power sum of levels in dB."""
    levels = finite_array(levels, "levels")
    return float(10.0 * np.log10(np.sum(10.0**(levels / 10.0))))


def tank_capacitance(frequency, inductance):
    """Capacitance that resonates with inductance at frequency."""
    frequency = positive(frequency, "frequency")
    inductance = positive(inductance, "inductance")
    return 1.0 / ((2.0 * np.pi * frequency)**2 * inductance)


def slope_capacitance(frequencies, impedance):
    """Capacitance of a tank as its resonator sees it, half the slope of the
    susceptance at the middle frequency (2 C for a parallel LC at resonance).
    Wiring in series with the capacitors steepens the slope, so it counts."""
    frequencies = finite_array(frequencies, "frequencies")
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size != 3 or impedance.shape != frequencies.shape:
        raise ValueError("slope_capacitance needs three frequencies, each with an impedance")
    if np.any(np.diff(frequencies) <= 0) or frequencies[0] <= 0:
        raise ValueError("slope_capacitance needs positive, rising frequencies")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("slope_capacitance needs finite, non-zero impedances")
    omega = 2.0 * np.pi * frequencies
    susceptance = np.imag(1.0 / impedance)
    centre = omega[1]
    curve = np.polyfit((omega - centre) / centre, susceptance, 2)
    capacitance = 0.5 * curve[1] / centre
    if capacitance <= 0:
        raise ValueError(f"the susceptance falls with frequency: {susceptance}")
    return float(capacitance)


def trapezoid_frequency(frequency, step):
    """True frequency of an oscillation simulated at frequency with a fixed
    trapezoidal step: the integrator maps w to (2/h) atan(w h/2)."""
    frequency = positive(frequency, "frequency")
    step = positive(step, "step")
    phase = np.pi * frequency * step
    if phase >= 0.25 * np.pi:
        raise ValueError(f"step {step:g} s is too coarse for {frequency:g} Hz")
    return float(frequency * np.tan(phase) / phase)


def resonance(frequencies, admittance, near=None):
    """Frequency at which the imaginary part of an admittance rises through
    zero; the one nearest to near where there are several."""
    frequencies = finite_array(frequencies, "frequencies", 2)
    susceptance = finite_array(np.imag(np.asarray(admittance, dtype=complex)), "susceptance", 2)
    if susceptance.size != frequencies.size:
        raise ValueError(f"{susceptance.size} admittances for {frequencies.size} frequencies")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError("frequencies do not increase")
    rising = np.flatnonzero((susceptance[:-1] < 0.0) & (susceptance[1:] >= 0.0))
    if rising.size == 0 or (rising.size > 1 and near is None):
        raise ValueError(f"{rising.size} resonances in {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    fraction = -susceptance[rising] / (susceptance[rising + 1] - susceptance[rising])
    found = frequencies[rising] + fraction * (frequencies[rising + 1] - frequencies[rising])
    if near is None:
        return float(found[0])
    return float(found[np.argmin(np.abs(found - positive(near, "near")))])


def steepest_slope(vtune, small_signal, large_low, large_high):
    """Steepest tuning slope (Hz/V) and where it lies.

    The small-signal resonance against vtune gives the shape of the curve,
    scaled so that its span equals the large-signal span between the
    tuning ends. The oscillation's swing spreads the varactor's C-V curve,
    so the small-signal shape is the steeper of the two and the estimate
    does not flatter the design."""
    vtune = finite_array(vtune, "vtune", 3)
    small_signal = finite_array(small_signal, "small-signal frequencies", 3)
    if vtune.size != small_signal.size or np.any(np.diff(vtune) <= 0):
        raise ValueError("vtune must increase and match the frequencies")
    span = small_signal[-1] - small_signal[0]
    large = positive(large_high, "large_high") - positive(large_low, "large_low")
    if span <= 0 or large <= 0:
        raise ValueError("frequency does not rise with vtune")
    slopes = np.diff(small_signal) / np.diff(vtune) * large / span
    k = int(np.argmax(slopes))
    return float(slopes[k]), float(0.5 * (vtune[k] + vtune[k + 1]))


def fundamental_amplitude(t, v, frequency, start, stop):
    """Amplitude of the fundamental of v over whole periods in the span."""
    return _fundamental(t, v, frequency, start, stop)
