"""Measurement code of the adder modulator: spectra, swings and power from ngspice runs."""
