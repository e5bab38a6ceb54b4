"""Start-up time: the last moment any watched node is outside its band, after the supply ramp."""

import sys

from .run import main, table
from .tone import MeasureError

RAMP_END = 200e-9
BAND = 0.01
FINAL_SPAN = 100e-9


def settle_time(time, signal, band=BAND, final_span=FINAL_SPAN):
    """Time of the last sample outside final +/- band; the final value is the mean of the last span."""
    tail = time >= time[-1] - final_span
    if tail.sum() < 2:
        raise MeasureError("too few samples to find the final value")
    final = signal[tail].mean()
    if abs(signal[tail] - final).max() > band / 2:
        raise MeasureError("the node is still moving at the end of the run")
    outside = abs(signal - final) > band
    if not outside.any():
        return time[0]
    last = outside.nonzero()[0][-1]
    return time[min(last + 1, len(time) - 1)]


def startup_figures(data):
    time = data["time"]
    nodes = [signal for name, signal in data.items() if name != "time"]
    if not nodes:
        raise MeasureError("no node to watch")
    latest = max(settle_time(time, signal) for signal in nodes)
    return {"settle_ns": max(latest - RAMP_END, 0.0) * 1e9}


def measure():
    return startup_figures(table("startup.dat"))


if __name__ == "__main__":
    sys.exit(main(measure))
