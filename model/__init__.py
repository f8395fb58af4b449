"""Spectrum model of the weaveedge pulse from block parameters."""
