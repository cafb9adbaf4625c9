"""Behavioural model of the switched-capacitor stage, one module for each error."""
