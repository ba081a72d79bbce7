# One conversion plot

import argparse
import re
from pathlib import Path

import numpy as np

import common
from hydrotrim import converter, measure

SIGNALS = ["clk", "track", "clk_comp", "eoc"]
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise common.PlotError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def deck_settings(deck):
    text = deck.read_text()
    supply = re.search(r"^vvdd vdd 0 (\S+)", text, re.MULTILINE)
    clock = re.search(r"^vclk clk_source 0 pulse\(([^)]*)\)", text, re.MULTILINE)
    if not supply or not clock:
        raise common.PlotError(f"{deck} has no plain vvdd source or no vclk pulse")
    low, high, delay, rise, fall, width, period = (spice_number(field) for field in clock.group(1).split())
    return spice_number(supply.group(1)), (low, high, delay, rise, fall, width, period)


def pulse(time, low, high, delay, rise, fall, width, period):
    # rebuild the bench's clock source, since the deck does not save clk
    phase = np.mod(time - delay, period)
    level = np.where(phase < rise, low + (high - low) * phase / rise,
                     np.where(phase < rise + width, high,
                              np.where(phase < rise + width + fall, high - (high - low) * (phase - rise - width) / fall,
                                       low)))
    return np.where(time < delay, low, level)


def logged_input(log, conversion):
    rows = []
    for line in log.read_text().splitlines():
        fields = line.split()
        if len(fields) == 5 and re.fullmatch(r"-?\d+\.\d+", fields[0]):
            rows.append((float(fields[0]), int(fields[1])))
    if len(rows) < conversion:
        raise common.PlotError(f"{log} lists {len(rows)} conversions, fewer than {conversion}")
    return rows[conversion - 1]


def plot(run, corner, conversion, target, commit):
    case = common.spec_folder(run, "adc") / corner
    vdd, clock = deck_settings(case / "adc0.sp")
    print(f"reading {case / 'adc0.txt'}")
    table = measure.read_table(case / "adc0.txt", converter.vector_names())
    time = table["time"]

    # take one period from just before the sampling edge
    edge = converter.sample_time(conversion)
    start, stop = edge - 100e-9, edge + 900e-9
    if stop > time[-1]:
        raise common.PlotError(f"the record ends at {time[-1] * 1e6:.2f} us, before conversion {conversion} does")
    inside = (time >= start) & (time <= stop)
    window = time[inside]
    levels = {name: table[name][inside] for name in SIGNALS[1:]}
    levels["clk"] = pulse(window, *clock)

    # read the code on the output pins before the next sampling edge
    code = measure.read_code(table, converter.sample_time(conversion + 1) - 20e-9, vdd)
    level, logged = logged_input(case / "command.log", conversion)
    if logged != code:
        raise common.PlotError(f"conversion {conversion} reads {code} on the pins but the bench logged {logged}")
    bits = np.array([table[name][inside] >= vdd / 2 for name in converter.DATA])
    codes = np.zeros(len(window), dtype=int)
    for bit in bits:
        codes = 2 * codes + bit
    rises = measure.crossings(window, levels["clk_comp"], vdd / 2)
    print(f"conversion {conversion}: input {level:+.5f} V, code {code}, {len(rises)} comparator cycles")

    # draw the clocks over the code
    fig, (upper, lower) = common.plt.subplots(2, 1, sharex=True, figsize=(common.WIDTH, common.HEIGHT),
                                             dpi=common.DPI, gridspec_kw={"height_ratios": [3, 1]})
    nanoseconds = (window - start) * 1e9
    for offset, name in enumerate(reversed(SIGNALS)):
        upper.plot(nanoseconds, levels[name] / vdd + 1.5 * offset, linewidth=0.9)
        label = "clk (source)" if name == "clk" else name
        upper.text(-8, 1.5 * offset + 0.3, label, ha="right", va="center", fontsize=8)
    high = levels["track"] >= vdd / 2
    changes = np.flatnonzero(np.diff(high.astype(int))) + 1
    for first, last in zip(np.r_[0, changes], np.r_[changes, len(high)]):
        if high[first]:
            for axes in (upper, lower):
                axes.axvspan(nanoseconds[first], nanoseconds[last - 1], color="tab:green", alpha=0.12, linewidth=0)
    upper.set_yticks([])
    upper.set_ylim(-0.3, 1.5 * len(SIGNALS))
    lower.step(nanoseconds, codes, where="post", linewidth=0.9, color="black")
    for value in (codes[0], codes[-1]):
        first = nanoseconds[np.argmax(codes == value)]
        lower.text(first + 10, value + 120, str(value), fontsize=8)
    lower.set_ylabel("data", fontsize=8)
    lower.set_ylim(-50, 1100)
    lower.set_xlabel(f"time from {start * 1e6:.1f} us (ns); shaded: track high")
    lower.set_xlim(nanoseconds[0], nanoseconds[-1])
    upper.set_title(f"One conversion: input {level * 1e3:+.1f} mV, code {code}, {len(rises)} comparator cycles\n"
                    f"adc bench at {corner}, {common.netlist_of(case)}\n"
                    f"run {common.run_name(run)}, commit {commit}", fontsize=9)
    fig.tight_layout()
    common.save(fig, target)


def main():
    parser = argparse.ArgumentParser(description="Plot one conversion of the adc bench's first deck.")
    parser.add_argument("run", help="signoff run folder (holding spec/adc)")
    parser.add_argument("--corner", default="tt_1v80_27")
    parser.add_argument("--conversion", type=int, default=5, help="conversion number in the deck, from 1")
    parser.add_argument("--target", default=str(common.ROOT / "doc" / "ht_conversion.png"))
    parser.add_argument("--commit", help="commit of the run, if its folder is not in a checkout")
    arguments = parser.parse_args()
    if arguments.conversion < 1:
        common.fail("the conversion number starts at 1")
    common.main(lambda: plot(arguments.run, arguments.corner, arguments.conversion, Path(arguments.target),
                             arguments.commit or common.commit_of(arguments.run)))


if __name__ == "__main__":
    main()
