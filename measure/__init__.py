"""Stimulus, bit compare, eye width and energy for the nile-strobe lane benches."""
