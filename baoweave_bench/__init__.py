"""Measurements that the Baoweave benches run on ngspice's output."""
