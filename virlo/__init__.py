"""Virlo measurement, trim search and behavioural model."""
