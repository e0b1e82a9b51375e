# ----------------------------------------------------------------------------
# stress.py   peak device voltage over a run
# ----------------------------------------------------------------------------

import numpy as np

from vco24meas._checks import finite_array

KINDS = ("vce", "vox")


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


def read_probe_table(path):
    """Rows (kind, name, high net, low net) of a probe table; '0' is ground."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.rstrip("\n") for line in handle if line.strip() and not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if not lines or lines[0].split("\t") != ["kind", "name", "high", "low"]:
        raise ValueError(f"{path} has no 'kind name high low' header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] not in KINDS or not all(fields):
            raise ValueError(f"{path} row {number} is garbled: {line!r}")
        rows.append(tuple(fields))
    if not rows:
        raise ValueError(f"{path} lists no probe")
    return rows


def device_peaks(record, table, kind):
    """Worst device voltage of one kind over a run.

    vce takes the largest high-less-low voltage, since only a forward Vce
    stresses an npn13G2; vox takes the largest magnitude either way, since a
    gate oxide sees both polarities."""
    traces = {}
    for row_kind, name, high, low in table:
        if row_kind != kind:
            continue
        for net in (high, low):
            if net != "0" and f"v({net})" not in record:
                raise ValueError(f"the run saved no v({net}) for probe {name}")
        level = lambda net: 0.0 if net == "0" else record[f"v({net})"]
        difference = level(high) - level(low)
        traces[name] = np.abs(difference) if kind == "vox" else difference
    if not traces:
        raise ValueError(f"the probe table has no {kind} probe")
    return peak_voltage(traces)
