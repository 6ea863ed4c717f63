"""Gatvo: a 400 MHz replica-biased differential ring VCO in SKY130.

The Python package holds the product's measurement code, gatvo.measure.
"""

__version__ = "0.1.0"
