"""Band noise of the noise bench, referred to the site gate and to the electrode source."""

import os

import measure


def main():
    folder = measure.run_folder()

    # read the spectra, and the transfers moved onto the noise grid (ngspice spaces ac points a little differently)
    frequency, (output_gate,) = measure.read_columns(os.path.join(folder, "noise_gate.dat"), 1)
    grid_electrode, (output_electrode,) = measure.read_columns(os.path.join(folder, "noise_electrode.dat"), 1)
    if grid_electrode.shape != frequency.shape or not (abs(grid_electrode / frequency - 1) < 1e-9).all():
        raise measure.MeasureError("the two noise sweeps are on different grids")
    grid, (gate_to_out, source_to_out) = measure.read_columns(os.path.join(folder, "transfer.dat"), 2)
    gate_to_out = measure.resample_log(grid, gate_to_out, frequency)
    source_to_out = measure.resample_log(grid, source_to_out, frequency)

    # refer and integrate
    at_gate = output_gate / gate_to_out
    at_electrode = output_electrode / source_to_out
    print(f"vn_eap_uv = {measure.band_rms(frequency, at_gate, 300, 5000) * 1e6:.4f}")
    print(f"vn_lfp_uv = {measure.band_rms(frequency, at_gate, 1, 300) * 1e6:.4f}")
    print(f"vn_eap_electrode_uv = {measure.band_rms(frequency, at_electrode, 300, 5000) * 1e6:.4f}")


if __name__ == "__main__":
    measure.report(main)
