"""Benches of dac10 that sign-off runs as commands."""
