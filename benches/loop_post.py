"""Loop margins of the LNA in both states, from the loop bench's Tian probe records."""

import os

import measure

STATES = ("amplifying", "settling")


def main():
    folder = measure.run_folder()
    phase_margins = {}
    gain_margins = {}
    for state in STATES:
        frequency, (v_re, v_im, r_re, r_im, i_re, i_im) = measure.read_columns(
            os.path.join(folder, f"loop_{state}.dat"), 6)
        loop_gain = measure.tian_loop_gain(v_re + 1j * v_im, r_re + 1j * r_im, i_re + 1j * i_im)
        crossover, phase_margin, gain_margin = measure.margins(frequency, loop_gain)
        print(f"ugf_{state}_khz = {crossover / 1e3:.3f}")
        print(f"pm_{state}_deg = {phase_margin:.2f}")
        phase_margins[state] = phase_margin
        if gain_margin is None:
            print(f"the {state} loop's phase stays above -180 degrees in the sweep")
        else:
            print(f"gm_{state}_db = {gain_margin:.2f}")
            gain_margins[state] = gain_margin
        if state == "amplifying":
            print(f"ugf_khz = {crossover / 1e3:.3f}")

    # the lower of both states
    print(f"pm_deg = {measure.least(phase_margins)[1]:.2f}")
    if gain_margins:
        print(f"gm_db = {measure.least(gain_margins)[1]:.2f}")


if __name__ == "__main__":
    measure.report(main)
