"""Sutmix design scripts: ngspice runs, measurements and the behavioural model."""
