# ----------------------------------------------------------------------------
# phase_noise.py   Colpitts phase noise estimate from .noise
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import positive
from vco24meas.power import _fundamental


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


def fundamental_amplitude(t, v, frequency, start, stop):
    """Amplitude of the fundamental of v over whole periods in the span."""
    return _fundamental(t, v, frequency, start, stop)
