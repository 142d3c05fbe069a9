"""Runners of the plain ngspice benches and the figures read from them."""
