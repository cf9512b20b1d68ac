"""Worst crosstalk of the seven unselected sites, from the xtalk bench's log."""

import os

import measure

SITES = [0, 1, 2, 4, 5, 6, 7]


def main():
    folder = measure.run_folder()
    with open(os.path.join(folder, "run.log"), encoding="utf-8", errors="replace") as log:
        text = log.read()
    figures = measure.figures_from_log(text, [f"xtalk_site{site}" for site in SITES])
    name, value = measure.worst(figures)
    print(f"worst crosstalk from {name.removeprefix('xtalk_')}")
    print(f"xtalk_db = {value:.3f}")


if __name__ == "__main__":
    measure.report(main)
