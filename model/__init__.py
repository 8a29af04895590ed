"""Gunlek model of errors and noise."""
