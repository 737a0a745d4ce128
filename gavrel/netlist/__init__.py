"""Netlists written from the circuit families."""
