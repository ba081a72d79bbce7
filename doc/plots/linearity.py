# Model DNL and INL plot

from pathlib import Path

import common
from hydrotrim import codes as code_files
from hydrotrim import linearity


def plot(arguments):
    case = common.model_case(arguments.run, arguments.corner, arguments.sample)
    codes = code_files.read_codes(case / "ramp_codes.txt")
    figures = linearity.ramp_figures(codes)
    print(f"{len(codes)} codes, {figures['mean_hits']:.1f} hits per code: DNL {figures['dnl_lsb']:+.3f} LSB "
          f"at {figures['dnl_code']}, INL {figures['inl_lsb']:+.3f} LSB at {figures['inl_code']}, "
          f"{len(figures['missing_codes'])} missing codes")

    # draw DNL over INL against code
    fig, (upper, lower) = common.plt.subplots(2, 1, sharex=True, figsize=(common.WIDTH, common.HEIGHT),
                                             dpi=common.DPI)
    for axes, name, label in ((upper, "dnl", "DNL (LSB)"), (lower, "inl", "INL (LSB)")):
        axes.plot(figures["codes"], figures[name], linewidth=0.6, color="tab:blue")
        axes.axhline(0.0, color="black", linewidth=0.5)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    for code in figures["missing_codes"]:
        upper.axvline(code, color="tab:red", linewidth=0.6)
    lower.set_xlabel("code")
    lower.set_xlim(0, 1023)
    commit = arguments.commit or common.commit_of(arguments.run)
    missing = len(figures["missing_codes"])
    upper.set_title(f"Ramp of {len(codes)} codes: DNL {figures['dnl_lsb']:+.2f} LSB, "
                    f"INL {figures['inl_lsb']:+.2f} LSB, {missing} missing codes\n"
                    + common.model_caption(arguments.run, arguments.corner, arguments.sample, commit, arguments.label),
                    fontsize=9)
    fig.tight_layout()
    common.save(fig, Path(arguments.target))


def main():
    parser = common.model_arguments("Plot the DNL and INL of the model bench's ramp record.", "ht_linearity.png")
    arguments = parser.parse_args()
    common.main(lambda: plot(arguments))


if __name__ == "__main__":
    main()
