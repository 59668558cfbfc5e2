"""KELSO loop model."""
