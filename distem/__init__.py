"""Distem: timing-error-detecting standard cells for SKY130 at 0.5 V."""

LIBRARY = "distem"
