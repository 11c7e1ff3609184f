"""Measurements for the jullowpass benches."""
