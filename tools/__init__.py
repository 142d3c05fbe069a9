"""Tap table, device count and plots of the benches' runs."""
