"""Imzed: tri-state and data arc characterisation."""
