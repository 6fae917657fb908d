"""Measurements of LIGHT-KINDLE's bench waveforms."""
