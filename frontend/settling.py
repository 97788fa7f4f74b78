import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError, read_wrdata

BAND = 0.02
WINDOW_S = 6e-6

# the ramp's own charging current dies within 0.3 us at every corner
OFF_DELAY_S = 1e-6


def settling_time(time, error, edge, window=WINDOW_S, band=BAND):
    """Time after edge until a normalised error stays within the band, read over [edge, edge + window].

    An error still outside the band at the window's end reads the whole window.
    """
    time = np.asarray(time, dtype=float)
    error = np.asarray(error, dtype=float)
    if time.shape != error.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and error differ in shape")
    if not np.all(np.isfinite(error)):
        raise MeasureError("the error holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if not (window > 0 and band > 0):
        raise MeasureError(f"no window of {window:g} s or band of {band:g}")
    if edge < time[0] or edge + window > time[-1] * (1 + 1e-9):
        raise MeasureError(f"the run spans {time[0]:g} to {time[-1]:g} s, not {edge:g} s and the {window:g} s after it")
    inside = (time >= edge) & (time <= edge + window)
    outside = time[inside][np.abs(error[inside]) > band]
    if not len(outside):
        return 0.0
    if outside[-1] >= time[inside][-1]:
        return window
    # the first sample back inside the band
    later = time[inside][time[inside] > outside[-1]]
    return later[0] - edge


def crossings(time, value, level, rising):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    above = value > level
    found = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    return [time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]) for i in found]


def mode_change(columns):
    """Figures of one run: supply ramp with enable low, enable rising, then a short power-down pulse.

    columns holds time, the supply voltage (vdd), the enable pin (enable), the supply current (supply_current)
    and each current's error against its operating point with enable high, under names that start with error_.
    """
    missing = [name for name in ("time", "vdd", "enable", "supply_current") if name not in columns]
    errors = {name[len("error_"):]: values for name, values in columns.items() if name.startswith("error_")}
    if missing or not errors:
        raise MeasureError(f"no {', '.join(missing) or 'error columns'} among {list(columns)}")
    time, vdd, enable = columns["time"], columns["vdd"], columns["enable"]

    supply = vdd.max()
    ramp_end = time[np.argmax(vdd >= 0.999 * supply)]
    rises = [t for t in crossings(time, enable, supply / 2, rising=True) if t > ramp_end]
    falls = [t for t in crossings(time, enable, supply / 2, rising=False) if t > ramp_end]
    if len(rises) != 2 or len(falls) != 1 or not rises[0] < falls[0] < rises[1]:
        raise MeasureError(f"enable should rise, fall and rise after the ramp, not rise at {rises} and fall at {falls}")
    wake, pulse_start, restart = rises[0], falls[0], rises[1]
    if wake - ramp_end <= OFF_DELAY_S:
        raise MeasureError(f"enable rises {wake - ramp_end:g} s after the ramp, too soon to read the off current")
    if pulse_start - wake < WINDOW_S:
        raise MeasureError(f"the pulse starts {pulse_start - wake:g} s after enable rises, inside the wake-up window")

    # the enable edge's own charge is not part of the off current
    edge_start = max([t for t in crossings(time, enable, 0.05 * supply, rising=True) if ramp_end < t < wake], default=wake)
    off = (time >= ramp_end + OFF_DELAY_S) & (time < edge_start)
    if not off.any():
        raise MeasureError("no sample between the ramp and the enable edge")
    figures = {
        "ramp_off_current_ua": 1e6 * np.max(np.abs(columns["supply_current"][off])),
        "pulse_ns": 1e9 * (restart - pulse_start),
    }
    for name, error in errors.items():
        figures[f"wake_{name}_us"] = 1e6 * settling_time(time, error, wake)
        figures[f"restart_{name}_us"] = 1e6 * settling_time(time, error, restart)
    figures["wake_up_us"] = max(figures[f"wake_{name}_us"] for name in errors)
    figures["restart_us"] = max(figures[f"restart_{name}_us"] for name in errors)
    return figures


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m frontend.settling  (reads mode_change.txt in $SIGNOFF_DIR)")
    try:
        figures = mode_change(read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "mode_change.txt"))
    except MeasureError as error:
        raise SystemExit(f"error: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    main(sys.argv)
