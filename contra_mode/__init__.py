"""Least-area sizing of the wake-up receiver's baseband amplifier on IHP SG13G2."""

__version__ = "0.1.0"
