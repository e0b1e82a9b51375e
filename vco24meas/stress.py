# ----------------------------------------------------------------------------
# stress.py   peak device voltage over a run
# ----------------------------------------------------------------------------

from vco24meas._checks import finite_array


def peak_voltage(traces):
    """Name and value of the largest signed voltage among the traces."""
    if not traces:
        raise ValueError("no voltage traces given")

    worst_name, worst_value = None, None
    for name, trace in traces.items():
        peak = float(finite_array(trace, f"trace {name}").max())
        if worst_value is None or peak > worst_value:
            worst_name, worst_value = name, peak
    return worst_name, worst_value
