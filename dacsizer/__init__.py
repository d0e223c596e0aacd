"""Sizing tool for segmented current-steering DACs on SKY130 g5v0d10v5 devices."""

__version__ = "0.1.0"
