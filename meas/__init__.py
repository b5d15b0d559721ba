"""Haulshield measurements on simulated traces."""
