"""TIA at the top setting: input impedance of each summing node and differential transimpedance."""

from baoweave_bench.tone import column, tone

F_IF = 10e6
START = 200e-9
PERIODS = 2
TEST_OHM = 100e3


def tia_figures(data):
    """Zin = v(node) / i(node) of each half, and Zt = v(out diff) / i(in diff), as phasors."""
    time = column(data, "time")
    at_if = lambda name: tone(time, column(data, name), F_IF, START, PERIODS)
    current = (at_if("v(sp)") - at_if("v(bp)")) / TEST_OHM
    partner = (at_if("v(sn)") - at_if("v(bn)")) / TEST_OHM
    differential = current - partner
    zin = (at_if("v(inp)") - at_if("v(inn)")) / differential
    zt = (at_if("v(outp)") - at_if("v(outn)")) / differential
    return zin, zt
