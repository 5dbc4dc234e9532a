"""Measurement and bench code of the twirlq entropy channel."""
