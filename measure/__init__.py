class MeasureError(Exception):
    """The input cannot be measured (missing, garbled or out of range)."""
