"""Measurement code for the Dulco column benches."""
