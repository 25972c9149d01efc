"""CREBS loop model."""
