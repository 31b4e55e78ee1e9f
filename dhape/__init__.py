"""Dhape measurement and model code."""
