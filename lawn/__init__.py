"""LAWN: scripts and measurements of the 8-bit current-steering DAC."""
