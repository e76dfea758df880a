"""Measurement and simulation helpers of alktankclock."""
