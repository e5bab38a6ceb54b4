"""LNTA step overshoot, with the AC-coupling droop taken out by an exponential fit to the tail."""

import math
import sys

import numpy as np

from .run import main, table
from .tone import MeasureError, column

STEP = 10e-9
TAIL = (0.6e-9, 1.2e-9)


def overshoot_pct(time, signal, step=STEP, tail=TAIL):
    before = (time > step - 1e-9) & (time < step)
    if before.sum() < 2:
        raise MeasureError("no samples before the step")
    response = signal - signal[before].mean()
    samples = np.interp([step + tail[0], step + tail[1]], time, response)
    if time[-1] < step + tail[1]:
        raise MeasureError("the run ends before the tail of the step response")
    sign = math.copysign(1.0, samples[0])
    first, second = sign * samples
    if first <= 0 or second <= 0:
        raise MeasureError("the step response has no tail of one sign")

    # droop of the coupling capacitors, as one exponential through the two tail samples
    rate = math.log(first / second) / (tail[1] - tail[0])
    early = (time >= step) & (time <= step + tail[0])
    peak_index = np.argmax(sign * response[early])
    peak_time = time[early][peak_index]
    peak = sign * response[early][peak_index]
    expected = first * math.exp(rate * (step + tail[0] - peak_time))
    return max(0.0, peak / expected - 1) * 100


def unit_output(data):
    """Output of unit 1, whose name an extracted array flattens to xa.xu1_out."""
    for name in ("v(xa.xu1.out)", "v(xa.xu1_out)"):
        if name in data:
            return data[name]
    raise MeasureError("lnta_step.dat has neither v(xa.xu1.out) nor v(xa.xu1_out)")


def measure():
    data = table("lnta_step.dat")
    return {"overshoot_pct": overshoot_pct(column(data, "time"), unit_output(data))}


if __name__ == "__main__":
    sys.exit(main(measure))
