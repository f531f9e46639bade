"""Sizing study and its own bench runs."""
