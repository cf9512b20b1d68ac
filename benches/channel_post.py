"""Tone gain of the selected site and the unselected site's leak, from the channel bench's record."""

import math
import os

import measure

# The window starts at 3.5 ms. Until about 2.9 ms the output still moves in steps of 1 to 2 uV, which
# no polynomial baseline follows and which read as a leak of about -122 dB.
START = 3.5e-3
STOP = 12e-3
SELECTED = (1e3, 100e-6)
OTHER = (1.3e3, 0.5e-3)

# The selected tone's second and third harmonics are fitted too, because the second is larger than
# the leak and would otherwise spill into the 1.3 kHz term.
HARMONICS = (2e3, 3e3)


def main():
    folder = measure.run_folder()
    time, (out,) = measure.read_columns(os.path.join(folder, "channel.dat"), 1)

    # fit both tones over the settle step's drift
    frequencies = (SELECTED[0], OTHER[0]) + HARMONICS
    selected, other = measure.tone_amplitudes(time, out, frequencies, START, STOP)[:2]
    if selected <= 0 or other <= 0:
        raise measure.MeasureError("a tone fitted to zero")
    gain_db = 20 * math.log10(selected / SELECTED[1])
    print(f"gain_db = {gain_db:.4f}")
    print(f"other_db = {20 * math.log10(other / OTHER[1]) - gain_db:.3f}")


if __name__ == "__main__":
    measure.report(main)
