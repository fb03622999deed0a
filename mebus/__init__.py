"""Tri-state bus driver characterisation and bus-net timing on sky130A and IHP SG13G2."""

from pathlib import Path

__version__ = "0.1.0"

# The repository folder, where decks, signoff and build lie
ROOT = Path(__file__).resolve().parents[1]

# Bump when any measurement code changes what a cached result means.
MEASURE_VERSION = "m3"
