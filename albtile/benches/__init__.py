"""Signoff benches."""
