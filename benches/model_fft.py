#!/usr/bin/env python3
# Model SNDR and linearity from block runs

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from hydrotrim import blocks, converter, model  # noqa: E402
from hydrotrim.linearity import ramp_figures  # noqa: E402
from hydrotrim.spectrum import sine_figures  # noqa: E402


def main():
    corner = converter.Corner()
    seed = blocks.corner_seed()
    print(f"model_fft at {corner.name}, seed {seed}", flush=True)

    # run the blocks and write the model's figures
    figures, sources = blocks.seed_figures(corner, seed)
    parameters = corner.folder / "model_params.txt"
    print("model figures:")
    blocks.write_figures(parameters, figures, sources, f"model figures at {corner.name}, seed {seed}, "
                         "written by benches/model_fft.py")

    # run the model on the sine and the ramp
    program = model.compile_model(corner.folder)
    sine = model.sine_codes(corner.folder, program, parameters)
    ramp = model.ramp_codes(corner.folder, program, parameters)
    spectrum = sine_figures(sine, model.SINE_CYCLES)
    linearity = ramp_figures(ramp)
    print(f"sine: {model.SINE_SAMPLES} samples, {model.SINE_CYCLES} cycles, "
          f"{spectrum['signal_dbfs']:.2f} dBFS; ramp: {linearity['mean_hits']:.2f} hits a code")
    print(f"worst DNL at code {linearity['dnl_code']}, worst INL at code {linearity['inl_code']}")
    print(f"sndr_db = {spectrum['sndr_db']:.3f}")
    print(f"sfdr_db = {spectrum['sfdr_db']:.3f}")
    print(f"dnl_lsb = {abs(linearity['dnl_lsb']):.4f}")
    print(f"inl_lsb = {abs(linearity['inl_lsb']):.4f}")
    print(f"missing_codes = {len(linearity['missing_codes'])}")


if __name__ == "__main__":
    converter.main_guard(main)
