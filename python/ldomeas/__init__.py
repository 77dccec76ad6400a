"""Measurements on ngspice output for the regulator's benches."""
