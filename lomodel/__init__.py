"""Behavioural model of the ring VCO, fed by block runs at one corner."""


class ModelError(Exception):
    """Raised when a block run fails, or its output is missing or garbled."""
