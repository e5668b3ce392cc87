"""Behavioural model of the mixer and its benches."""
