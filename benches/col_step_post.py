"""Crosstalk of a stepped, disabled site, from the column's step bench."""

import math
import os

import measure

# The fit starts 1 ms after the step, once the LNA has taken the off gate's junction current.
START = 1e-3
STOP = 3e-3
TONE = (1e3, 0.5e-3)


def crosstalk_db(time, out, selected_gain):
    """The stepped site's 1 kHz tone at the output against the selected site's gain, in dB."""
    if not (math.isfinite(selected_gain) and selected_gain > 0):
        raise measure.MeasureError(f"the selected site's gain {selected_gain:g} is not above zero")
    (amplitude,) = measure.tone_amplitudes(time, out, [TONE[0]], START, STOP)
    if amplitude <= 0:
        raise measure.MeasureError("the stepped site's tone fitted to zero")
    return 20 * math.log10(amplitude / TONE[1] / selected_gain)


def main():
    folder = measure.run_folder()
    with open(os.path.join(folder, "run.log")) as handle:
        (selected_gain,) = measure.figures_from_log(handle.read(), ["selected_gain"]).values()
    time, (out,) = measure.read_columns(os.path.join(folder, "step.dat"), 1)
    print(f"xtalk_step_db = {crosstalk_db(time, out, selected_gain):.3f}")


if __name__ == "__main__":
    measure.report(main)
