"""Measurements for the ensign-upmix benches."""
