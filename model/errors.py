"""Model errors"""

import measure


class ModelError(measure.MeasureError):
    """A parameter, a table or a simulation result that the model cannot use."""
