"""Tri-state bus driver characterisation and bus-net timing on sky130A and IHP SG13G2."""

__version__ = "0.1.0"

# Bump when any measurement code changes what a cached result means.
MEASURE_VERSION = "m2"
