"""Waveform measurements for the weaveedge benches."""
