"""Kauvet second-order switched-capacitor delta-sigma modulator: measurements and models."""
