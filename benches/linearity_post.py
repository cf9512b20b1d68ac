"""Total harmonic distortion at each level of the linearity bench, and the level for 1 %."""

import os

import numpy as np

import measure

LEVELS = {"1m": 1e-3, "2m": 2e-3, "3m": 3e-3, "4m": 4e-3, "6m": 6e-3}
TONE = 1e3
HARMONICS = 5

# The first two periods are left out, while the low-pass and the tone's own start settle.
START = 2e-3
STOP = 6e-3


def main():
    folder = measure.run_folder()
    distortion = []
    for name, level in LEVELS.items():
        time, (out,) = measure.read_columns(os.path.join(folder, f"linearity_{name}.dat"), 1)

        # fit the tone and its harmonics
        frequencies = TONE * np.arange(1, HARMONICS + 1)
        amplitudes = measure.tone_amplitudes(time, out, frequencies, START, STOP)
        thd = measure.harmonic_distortion(amplitudes)
        distortion.append(thd)
        print(f"level {level * 1e3:g} mV peak: gain {20 * np.log10(amplitudes[0] / level):.2f} dB, THD {thd * 100:.3f} %")

    print(f"thd_1mv_pct = {distortion[0] * 100:.4f}")
    print(f"vin_1pct_mv = {measure.level_at(list(LEVELS.values()), distortion, 0.01) * 1e3:.3f}")


if __name__ == "__main__":
    measure.report(main)
