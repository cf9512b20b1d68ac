"""Start-up time of the bias, from the startup bench's records of its reference current."""

import os

import measure

TOLERANCE = 0.05


def main():
    folder = measure.run_folder()
    for record, name in (("startup_fast.dat", "settle_us"), ("startup_slow.dat", "settle_slow_ramp_us")):
        time, (reference,) = measure.read_columns(os.path.join(folder, record), 1)
        print(f"{name} = {measure.settle_time(time, reference, TOLERANCE) * 1e6:.3f}")


if __name__ == "__main__":
    measure.report(main)
