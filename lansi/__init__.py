"""Measurement code for the lansi current-mode cyclic ADC."""

LSB = 62.5e-9
FULL_SCALE = 8e-6
