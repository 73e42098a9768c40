"""Homstack power amplifier measurements."""
