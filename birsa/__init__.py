"""Sense amplifiers for a 3.3 V always-on SRAM on SKY130 thick-oxide devices."""

__version__ = "0.1.0"
