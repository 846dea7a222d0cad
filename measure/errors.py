"""The one error type of the measurement package."""


class MeasureError(ValueError):
    """A measurement that cannot be decided: missing or bad input, or a
    result outside what the data can support. Never a pass."""
