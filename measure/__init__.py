"""Measurements on ngspice results for the Banlag benches."""
