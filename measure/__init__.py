"""Waveform measurements for the VCO benches."""


class MeasureError(Exception):
    """Raised when an input cannot give the figure asked for."""
