"""Arasnap margin extraction, pattern vectors and error budget."""
