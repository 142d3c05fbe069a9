"""Lerka-Quad behavioural model, its fit, the loop and logic benches and their measurements."""
