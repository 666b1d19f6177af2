"""Spectrum, intercept and budget code of the lobandmixer benches."""
