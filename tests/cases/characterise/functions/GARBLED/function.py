"""Garbled function file"""

inputs = ["A", "B"
