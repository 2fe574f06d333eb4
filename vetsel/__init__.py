"""Vetsel: power-up model, production DRV analysis and bench measurements."""
