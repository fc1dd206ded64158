"""Measurements on ngspice results for the Obelune channel benches."""
