"""Six-port calibration and readout for azo-reflect-lna."""

__version__ = "0.1.0"
