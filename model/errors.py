"""Model errors"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

import measure  # noqa: E402


class ModelError(measure.MeasureError):
    """A parameter, a table or a simulation result that the model cannot use."""
