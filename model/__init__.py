"""Behavioural model of the Scitrim DAC and its calibration."""
