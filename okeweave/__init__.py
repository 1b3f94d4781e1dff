"""Okeweave stimulus and measurement."""
