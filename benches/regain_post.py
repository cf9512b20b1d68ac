"""Gain and supply rejection after an overload and a re-request, from the regain bench's record."""

import math
import os

import measure

TONE = 1e3
SIGNAL = 100e-6
SUPPLY = 10e-3

# Both tones are at 1 kHz. The signal window comes first, and the supply window holds both tones, so the
# supply's part is the second phasor less the first. The second and third harmonics are fitted too.
SIGNAL_WINDOW = (2.5e-3, 5.5e-3)
SUPPLY_WINDOW = (6e-3, 9e-3)
FREQUENCIES = (TONE, 2 * TONE, 3 * TONE)


def rejection(time, out):
    """Gain from the electrode source and supply rejection referred to it, both in dB."""
    signal = measure.tone_phasors(time, out, FREQUENCIES, *SIGNAL_WINDOW)[0]
    both = measure.tone_phasors(time, out, FREQUENCIES, *SUPPLY_WINDOW)[0]
    supply = both - signal
    if abs(signal) == 0 or abs(supply) == 0:
        raise measure.MeasureError("a tone fitted to zero")
    gain = abs(signal) / SIGNAL
    return 20 * math.log10(gain), 20 * math.log10(gain / (abs(supply) / SUPPLY))


def main():
    folder = measure.run_folder()
    time, (out,) = measure.read_columns(os.path.join(folder, "regain.dat"), 1)
    gain_db, psrr_db = rejection(time, out)
    print(f"regain_db = {gain_db:.4f}")
    print(f"regain_psrr_db = {psrr_db:.3f}")


if __name__ == "__main__":
    measure.report(main)
