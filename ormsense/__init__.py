"""Benches and measurements of the ormsense DRAM macro."""
