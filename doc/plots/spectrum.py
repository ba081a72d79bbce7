# Model output spectrum plot

from pathlib import Path

import numpy as np

import common
from hydrotrim import codes as code_files
from hydrotrim import spectrum


def plot(arguments):
    case = common.model_case(arguments.run, arguments.corner, arguments.sample)
    codes = code_files.read_codes(case / "sine_codes.txt")

    # take the signal bin from the record when no cycle count is given
    bins, level = spectrum.spectrum_dbfs(codes)
    cycles = arguments.cycles or int(bins[np.argmax(level)])
    figures = spectrum.sine_figures(codes, cycles)
    print(f"{len(codes)} codes, {cycles} cycles: SNDR {figures['sndr_db']:.2f} dB, "
          f"SFDR {figures['sfdr_db']:.2f} dB, ENOB {figures['enob']:.2f}")

    # draw the bins against frequency at the sample rate
    fig, axes = common.figure()
    frequency = bins / len(codes) * arguments.rate / 1e3
    axes.plot(frequency, level, linewidth=0.6, color="tab:blue")
    axes.plot(frequency[cycles - 1], level[cycles - 1], "o", markersize=4, color="tab:red")
    axes.set_xlim(0, arguments.rate / 2e3)
    axes.set_ylim(-140.0, 5.0)
    axes.set_xlabel(f"frequency (kHz) at {arguments.rate / 1e6:g} MS/s")
    axes.set_ylabel("power (dBFS)")
    axes.grid(alpha=0.3)
    commit = arguments.commit or common.commit_of(arguments.run)
    axes.set_title(f"Output spectrum, {len(codes)} samples, {cycles} cycles: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB\n"
                   + common.model_caption(arguments.run, arguments.corner, arguments.sample, commit, arguments.label),
                   fontsize=9)
    fig.tight_layout()
    common.save(fig, Path(arguments.target))


def main():
    parser = common.model_arguments("Plot the spectrum of the model bench's sine record.", "ht_spectrum.png")
    parser.add_argument("--cycles", type=int, help="sine cycles in the record (default: the largest bin)")
    parser.add_argument("--rate", type=float, default=1e6, help="sample rate in samples per second")
    arguments = parser.parse_args()
    common.main(lambda: plot(arguments))


if __name__ == "__main__":
    main()
