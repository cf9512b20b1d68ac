"""Tone gain of the selected site and the unselected site's leak, from the channel bench's record."""

import math
import os

import measure

START = 2e-3
STOP = 12e-3
SELECTED = (1e3, 100e-6)
OTHER = (1.3e3, 0.5e-3)


def main():
    folder = measure.run_folder()
    time, (out,) = measure.read_columns(os.path.join(folder, "channel.dat"), 1)

    # both tones over whole periods of each
    selected = measure.tone_amplitude(time, out, SELECTED[0], START, STOP)
    other = measure.tone_amplitude(time, out, OTHER[0], START, STOP)
    gain_db = 20 * math.log10(selected / SELECTED[1])
    print(f"gain_db = {gain_db:.4f}")
    print(f"other_db = {20 * math.log10(other / OTHER[1]) - gain_db:.3f}")


if __name__ == "__main__":
    measure.report(main)
