# ----------------------------------------------------------------------------
# tuning.py   band edges and overlap of the two bands
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import finite_array


def band_edges(low_band, high_band):
    """Lowest and highest frequency of both bands and their overlap."""
    low = finite_array(low_band, "low band")
    high = finite_array(high_band, "high band")

    # A swapped band bit would otherwise read as a wide overlap.
    if low.min() > high.min() or low.max() > high.max():
        raise ValueError(f"low band ({low.min():g} to {low.max():g} Hz) is not "
                         f"below high band ({high.min():g} to {high.max():g} Hz)")
    return {
        "f_low":   float(min(low.min(), high.min())),
        "f_high":  float(max(low.max(), high.max())),
        "overlap": float(low.max() - high.min()),
    }
