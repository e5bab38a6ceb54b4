"""Conversion gain from the block figures: the two paths' Norton currents share each summing
node with the TIA input, and the TIA turns its share into the differential output."""

import math


def summing_share(resistances, zin):
    """Share of the paths' current that enters the TIA."""
    parallel = 1 / sum(1 / resistance for resistance in resistances)
    return parallel / (parallel + zin)


def conversion_gain(sources, zin, zt):
    """Differential I output per volt at each matched input, both paths in phase."""
    current = sum(source for source, _ in sources.values())
    return zt * current * summing_share([resistance for _, resistance in sources.values()], zin)


def gain_db(value):
    return 20 * math.log10(abs(value))
