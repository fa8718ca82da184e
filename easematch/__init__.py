"""Measurements on the easematch benches."""
