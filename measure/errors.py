# ----------------------------------------------------------------------------
# errors.py    the measurement package's one error type
# ----------------------------------------------------------------------------


class MeasureError(ValueError):
    """A measurement that can't be decided; never a pass."""
