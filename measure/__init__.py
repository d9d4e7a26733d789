"""Measurements that the benches make from ngspice output."""
