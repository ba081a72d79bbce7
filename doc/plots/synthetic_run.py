# Synthetic model records

import argparse
from pathlib import Path

import numpy as np

SAMPLES = 4096
CYCLES = 2007
HITS = 16


def quantize(signal):
    return np.clip(np.floor(1024 * (signal + 1.0) / 2.0), 0, 1023).astype(int)


def main():
    parser = argparse.ArgumentParser(description="Write an ideal 10-bit quantizer's sine and ramp records "
                                     "in the layout of a model_fft run, to try the plots before the bench exists.")
    parser.add_argument("run", help="run folder to write, under build/")
    arguments = parser.parse_args()
    case = Path(arguments.run) / "spec" / "model_fft" / "tt_1v80_27_sample_1"
    case.mkdir(parents=True, exist_ok=True)

    # write a -0.5 dBFS sine near 490 kHz
    phase = 2.0 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES + 0.3
    sine = quantize(10.0 ** (-0.5 / 20.0) * np.sin(phase))
    (case / "sine_codes.txt").write_text("\n".join(map(str, sine)) + "\n")

    # write a ramp that dwells equally on every code
    count = HITS * 1024
    ramp = quantize(np.linspace(-1.0, 1.0, count, endpoint=False) + 1.0 / count)
    (case / "ramp_codes.txt").write_text("\n".join(map(str, ramp)) + "\n")
    print(f"wrote {SAMPLES} sine codes ({CYCLES} cycles) and {count} ramp codes in {case}")


if __name__ == "__main__":
    main()
