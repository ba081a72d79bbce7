# Block runs behind the converter model

import copy
import fcntl
import hashlib
import json
import math
import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from hydrotrim import measure, session, trim
from hydrotrim.measure import MeasurementError

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
CELL_LIBRARY = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# The comparator decks load each input with 15.4 pF, the DAC's top-plate capacitance, as the noise and
# cmp_timing decks do. The whole DAC as load made each decision about three times dearer.
PLATE_LOAD = "15.4p"

# comparator trim and trip point
TRIM_BRACKET = 0.064
TRIM_FULL_STEPS = 11
TRIM_WINDOW = 0.0015
TRIM_WINDOW_STEPS = 5
TIMING_OVERDRIVES = (0.002, -0.0005)
DECISION_STOP = "25n"
FIT_FLOOR = 4

# sampling switch on a sine near 490 kHz, held 250 ns after each 600 ns of tracking as in a conversion
# The phase moves 150 degrees from one sample to the next, so the nine samples after the first land on
# nine different points of a 30-degree grid.
SINE_HZ = 2007 / 4096 * 1e6
SWITCH_SAMPLES = 10
SWITCH_PERIOD = 850e-9
SWITCH_HOLD = 250e-9
SWITCH_FIRST = 850e-9
SWITCH_RESET = 50e-9
SWITCH_READ = 10e-9

# DAC step pattern
DAC_START = 60e-9
DAC_REST = 30e-9


def corner_seed(environ=os.environ):
    # A run without samples has no seed; the model's noise then takes seed 1.
    text = environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 1
    if not text.isdigit():
        raise MeasurementError(f"SIGNOFF_SEED is not a whole number: {text!r}")
    return int(text)


def cell_subcircuit(name, library=CELL_LIBRARY):
    # Copy one kit cell, so that a deck need not parse the whole library.
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read the cell library: {error}") from None
    match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no subcircuit {name} in {library}")
    return match.group(0)


def deck_head(corner, title):
    return f"{title}\n.include {corner.header}\n.include {corner.netlist}\n"


def check_log(path, returncode):
    text = Path(path).read_text(errors="replace")
    lines = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if returncode != 0 or "simulation interrupted" in text or lines:
        raise MeasurementError(f"simulation failed (exit {returncode}): see {path}"
                               + (f": {lines[0].strip()}" if lines else ""))
    return text


def run_deck(folder, name, text):
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    print(f"starting ngspice on {path.name}", flush=True)
    with open(Path(folder) / f"{name}.log", "w") as log:
        returncode = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT).returncode
    return check_log(Path(folder) / f"{name}.log", returncode)


def printed(text, name):
    # Read one "name = number" line that a deck echoed.
    return trim.parse_value(text, name)


# comparator decisions, one ngspice session for the trim search and the trip point

COMPARATOR = """\
.param vd = 0
.param vc = {vcm}
.param code = 16

* inputs on the top-plate capacitance
vinp srcp vss dc {{vc + vd/2}} ac 1
vinn srcn vss dc {{vc - vd/2}} ac 1 180
rinp srcp inp 100
rinn srcn inn 100
cinp inp vss {load}
cinn inn vss {load}

* supply and clock
vsupply vdd vss dc {{vdd}}
vground vss 0 dc 0
vclock clksrc vss pulse(0 {{vdd}} 1n 1n 1n 60n 100n)
rclock clksrc clk_comp 50

* trim code
{trim}

vsensep inp inpc dc 0
vsensen inn innc dc 0
xdut inpc innc clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd vss ht_comparator
cop outp vss 10f
con outn vss 10f
crd ready vss 10f
.end
"""


class ComparatorSession(session.Session):
    def __init__(self, corner):
        self.corner = corner
        deck = corner.folder / "comparator.sp"
        deck.write_text(deck_head(corner, "ht_comparator decisions for the model")
                        + COMPARATOR.format(vcm=corner.vcm, load=PLATE_LOAD, trim=trim.TRIM_SOURCES))
        self.decisions = []
        super().__init__(deck, corner.folder / "comparator.log", [
            "v(xdut.xp)", "v(xdut.xn)", "v(ready)", "v(clk_comp)", "v(inp)", "v(inn)", "i(vsensep)", "i(vsensen)"],
            MeasurementError)

    def input_capacitance(self):
        # Drive the inputs apart in reset, as a DAC step does, and read each side's capacitance at 1 MHz.
        text = self.command(["ac lin 1 1meg 1meg",
                             "let cin_p = imag(i(vsensep)/v(inp))/(2*pi*1e6)",
                             "let cin_n = imag(i(vsensen)/v(inn))/(2*pi*1e6)",
                             "print cin_p cin_n", "destroy all"])
        return printed(text, "cin_p"), printed(text, "cin_n")

    def decide(self, code, differential):
        # Run one clocked decision and time ready from the clk_comp edge; outp = 1 leaves xn above xp.
        half = self.corner.vdd / 2
        text = self.command([
            f"alterparam code={code}",
            f"alterparam vd={differential:.9g}",
            "reset",
            f"tran 0.1n {DECISION_STOP}",
            "let last = length(time) - 1",
            "let sign = v(xdut.xn)[last] - v(xdut.xp)[last]",
            "print sign",
            f"meas tran tclock when v(clk_comp)={half:.6g} rise=1",
            f"meas tran tready when v(ready)={half:.6g} rise=1",
            "destroy all",
        ])
        for line in text.splitlines():
            stripped = line.strip().lower()
            if stripped.startswith("error") and "measure" not in stripped:
                raise MeasurementError(f"ngspice: {line.strip()}")
        sign = printed(text, "sign") > 0
        clock = printed(text, "tclock")
        ready = re.search(rf"^\s*tready\s*=\s*({trim.NUMBER})", text, re.MULTILINE)
        delay = float(ready.group(1)) - clock if ready else None
        self.decisions.append((code, differential, sign, delay))
        return sign

    def close(self):
        code = super().close()
        if code != 0:
            raise MeasurementError(f"ngspice did not quit cleanly (exit {code})")


def fit_decision_time(overdrives, delays):
    # Fit delay = t0 + tau ln(1 V / |v|) by least squares; returns t0 and tau in the delays' unit.
    pairs = [(abs(v), t) for v, t in zip(overdrives, delays) if t is not None and v != 0]
    if len(pairs) < 2 or len({round(math.log(v), 6) for v, _ in pairs}) < 2:
        raise MeasurementError(f"{len(pairs)} timed decisions, too few for the decision-time fit")
    logs = np.array([math.log(1.0 / v) for v, _ in pairs])
    times = np.array([t for _, t in pairs])
    tau, t0 = np.polyfit(logs, times, 1)
    if not tau > 0:
        raise MeasurementError(f"the decision time does not grow as the input shrinks (tau {tau:.3g})")
    return float(t0), float(tau)


def comparator_figures(corner, trim_code=None, timing=True):
    # Trim with the tester's search, or take a given code, bisect the trip point at that code, and fit
    # the decision time.
    session = ComparatorSession(corner)
    thresholds = {}

    def threshold(code):
        if code not in thresholds:
            thresholds[code] = trim.Threshold(lambda differential: session.decide(code, differential))
        return thresholds[code]

    try:
        input_p, input_n = session.input_capacitance()
        if trim_code is None:
            code = trim.search_code(lambda trial: threshold(trial)(0.0))
        else:
            code = trim_code
        trip, widened = trim.bisect_near(threshold(code), 0.0, TRIM_WINDOW, TRIM_WINDOW_STEPS, TRIM_BRACKET,
                                         TRIM_FULL_STEPS)

        # time decisions at set overdrives from the trip point
        for overdrive in TIMING_OVERDRIVES if timing else ():
            if session.decide(code, trip + overdrive) != (overdrive > 0):
                raise MeasurementError(f"the comparator decided against {1e3 * overdrive:+g} mV of overdrive")
    finally:
        session.close()
    resolution = (2 * TRIM_BRACKET / (1 << TRIM_FULL_STEPS) if widened
                  else 2 * TRIM_WINDOW / (1 << TRIM_WINDOW_STEPS))
    if not timing:
        return {"code": code, "trip": trip, "input_p": input_p, "input_n": input_n, "resolution": resolution,
                "decisions": len(session.decisions)}

    # time the decisions well clear of the trip point
    timed = [(differential - trip, delay) for trial, differential, _, delay in session.decisions
             if trial == code and delay is not None and abs(differential - trip) >= FIT_FLOOR * resolution]
    t0, tau = fit_decision_time([v for v, _ in timed], [1e9 * t for _, t in timed])
    return {
        "code": code,
        "trip": trip,
        "input_p": input_p,
        "input_n": input_n,
        "resolution": resolution,
        "decisions": len(session.decisions),
        "timed": timed,
        "t0_ns": t0,
        "tau_ns": tau,
    }


# comparator noise from the noise bench's deck

def noise_figures(corner, deck=None):
    # Run benches/noise.sp as it stands, with this corner's models, cells and parameters.
    deck = Path(deck) if deck else measure_root() / "benches/noise.sp"
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    text = run_deck(corner.folder, "noise", deck_head(corner, lines[0]) + body + "\n")
    return {"noise_uv": printed(text, "comparator_uv"),
            "window_ns": printed(text, "integration_window_ns")}


def measure_root():
    return Path(__file__).resolve().parents[2]


# loop clock, track-clock generator and comparator through two decisions

LOOP = """\
* supply, clock and reset
vsupply vdd 0 {vdd}
vclk clk_src 0 pwl(0 0 5n 0 6n {vdd} 30n {vdd} 31n 0)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 2n 0 3n {vdd})
rrst rst_src rst_n 100

* done rises during the first decision, so the second clk_comp edge arms the valid cycle
vdone done 0 pwl(0 0 {done_ns}n 0 {done_edge_ns}n {vdd})

* inputs above the trip point, on the top-plate capacitance
vinp srcp 0 dc {inp}
vinn srcn 0 dc {inn}
rinp srcp inp 100
rinn srcn inn 100
cinp inp 0 {load}
cinn inn 0 {load}
{trim}

xloop stop ready clk_comp vdd 0 ht_loop_clock
xtrack clk rst_n clk_comp ready done track stop vdd 0 ht_track_clock
xcomparator inp inn clk_comp trim4 trim3 trim2 trim1 trim0 outp outn ready vdd 0 ht_comparator

* a SAR register on ready, for its clock-to-output delay into a DAC bit input
xbit ready vdd rst_n 0 0 vdd vdd bit sky130_fd_sc_hd__dfrtp_1
cbit bit 0 20f

* wire loads as in the top level, and the two switches' gates on track
cwire_ready ready 0 8f
cwire_outp outp 0 8f
cwire_clk_comp clk_comp 0 8f
cwire_track track 0 125f
cwire_stop stop 0 5f

{register}

* bypass stays off in every deck that holds a latch or a flip-flop
.options reltol=1e-5 klu bypass=0
.tran 0.1n {stop_ns}n
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
save clk track clk_comp ready outp outn bit xtrack.fall
run
wrdata loop.txt clk track clk_comp ready outp outn bit xtrack.fall
.endc
.end
"""

LOOP_NAMES = ["clk", "track", "clk_comp", "ready", "outp", "outn", "bit", "fall"]


def trim_lines(corner, code):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {corner.vdd if code >> bit & 1 else 0}" for bit in range(5))


def loop_deck(corner, code, differential, stop_ns=110, done_ns=39):
    return deck_head(corner, "ht_loop_clock and ht_track_clock through two decisions") + LOOP.format(
        vdd=corner.vdd, inp=corner.vcm + differential / 2, inn=corner.vcm - differential / 2,
        load=PLATE_LOAD, trim=trim_lines(corner, code), done_ns=done_ns, done_edge_ns=done_ns + 1,
        stop_ns=stop_ns, register=cell_subcircuit("sky130_fd_sc_hd__dfrtp_1"))


def edges(table, name, level, rising):
    return measure.crossings(table["time"], table[name], level, rising)


def first_after(times, when, what):
    later = times[times > when]
    if not len(later):
        raise MeasurementError(f"no {what} after {when * 1e9:.2f} ns")
    return float(later[0])


def loop_timing(table, vdd):
    # Read the loop's delays from one run: a sample, two decisions and the valid cycle's ready.
    half = vdd / 2
    clk_fall = first_after(edges(table, "clk", half, False), 20e-9, "clk falling edge")
    track_fall = first_after(edges(table, "track", half, False), clk_fall - 1e-9, "track falling edge")
    comp_rises = edges(table, "clk_comp", half, True)
    comp_falls = edges(table, "clk_comp", half, False)
    ready_rises = edges(table, "ready", half, True)
    ready_falls = edges(table, "ready", half, False)
    decided = np.sort(np.concatenate([edges(table, "outp", half, True), edges(table, "outn", half, True)]))

    first = first_after(comp_rises, track_fall, "first clk_comp rising edge")
    ready1 = first_after(ready_rises, first, "first ready")
    decision1 = first_after(decided, first, "first decision")
    comp_fall1 = first_after(comp_falls, ready1, "clk_comp falling edge")
    ready_fall1 = first_after(ready_falls, comp_fall1, "ready falling edge")
    second = first_after(comp_rises, ready_fall1, "second clk_comp rising edge")
    ready2 = first_after(ready_rises, second, "second ready")
    track_rise = first_after(edges(table, "track", half, True), ready2, "track rising edge")
    bit = first_after(edges(table, "bit", half, True), ready1, "register output edge")
    pulse_rise = first_after(edges(table, "fall", half, True), clk_fall - 1e-9, "clk fall pulse")
    pulse_fall = first_after(edges(table, "fall", half, False), pulse_rise, "end of the clk fall pulse")
    if len(comp_rises[(comp_rises > second) & (comp_rises < table["time"][-1])]):
        raise MeasurementError("the loop clock ran on after the valid cycle")

    ns = 1e9
    return {
        "clk_to_track_ns": ns * (track_fall - clk_fall),
        "loop_start_ns": ns * (first - track_fall),
        "decision_ns": ns * (ready1 - first),
        "ready_lead_ns": ns * (ready1 - decision1),
        "loop_fall_ns": ns * (comp_fall1 - ready1),
        "comparator_reset_ns": ns * (ready_fall1 - comp_fall1),
        "loop_settle_ns": ns * (second - ready_fall1),
        "loop_step_ns": ns * (second - first),
        "register_ns": ns * (bit - ready1),
        "dac_delay_ns": ns * (second - bit),
        "track_set_ns": ns * (track_rise - ready2),
        "clk_pulse_ns": ns * (pulse_fall - pulse_rise),
    }


def loop_figures(corner, code, trip, overdrive=0.005):
    run_deck(corner.folder, "loop", loop_deck(corner, code, trip + overdrive))
    table = measure.read_table(corner.folder / "loop.txt", LOOP_NAMES)
    figures = loop_timing(table, corner.vdd)
    figures["overdrive_v"] = overdrive
    return figures


# sampling switches tracking a full-scale sine, with the converter's own track edge and top-plate load

SWITCH = """\
* supplies and the reference with its board capacitor
vsupply vdd 0 {vdd}
vsrc vref_src 0 {vref}
rref vref_src vref 10
cboard vref 0 100n

* full-scale sine near 490 kHz through 100 ohm, from its negative peak
vinp_src sinp 0 sin({vcm} {half_scale} {frequency} 0 0 -90)
vinn_src sinn 0 sin({vcm} {minus_half_scale} {frequency} 0 0 -90)
rinp sinp vinp 100
rinn sinn vinn 100

* clk samples on its falling edge, and a reset pulse in each hold restarts tracking at the next rising edge
vclk clk_src 0 pwl({clock})
rclk clk_src clk 50
vrst rst_src 0 pwl({reset})
rrst rst_src rst_n 100
vidle idle 0 0

* track from the converter's own generator, with the logic's two track inputs and the wire estimate
xtrack clk rst_n idle idle idle track stop vdd 0 ht_track_clock
xlogic_eoc track idle rst_n 0 0 vdd vdd eoc_rst_n sky130_fd_sc_hd__o21a_1
xlogic_sar track rst_n 0 0 vdd vdd sar_rst_n sky130_fd_sc_hd__nor2b_1
cwire_track track 0 25f
cwire_stop stop 0 5f

xswp vinp top_p track vdd 0 ht_sample_switch
xswn vinn top_n track vdd 0 ht_sample_switch

* DAC at rest with its drivers, whose bottom-plate path adds about 0.7 ns of lag to plate capacitors
* alone, and the wire estimate. The comparator is left out: its input in reset is 0.15 % of the plate
* and moved the lag by 0.004 ns at tt_1v80_27, for 40 % of the deck's CPU time.
xdac top_p top_n idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle vref vdd 0 ht_cdac
cwire_p top_p 0 10f
cwire_n top_n 0 10f

{cells}

* Keep bypass off, because the track-clock generator holds a latch. A 2 ns step cap gave the same
* lag within 0.001 ns as 0.5 ns, in half the CPU time.
.options reltol=1e-5 method=gear klu bypass=0
.tran 0.1n {stop_ns}n 0 2n
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
save clk track top_p top_n
run
wrdata switch.txt clk track top_p top_n
.endc
.end
"""

SWITCH_NAMES = ["clk", "track", "top_p", "top_n"]


def switch_times():
    # clk falling edges, one for each sample
    return [SWITCH_FIRST + index * SWITCH_PERIOD for index in range(SWITCH_SAMPLES)]


def switch_deck(corner):
    edge = 1e-9
    clock = [(0, 0)]
    reset = [(0, 0), (10e-9, 0), (10e-9 + edge, corner.vdd)]
    for when in switch_times():
        rise = when - (SWITCH_PERIOD - SWITCH_HOLD)
        clock += [(rise, 0), (rise + edge, corner.vdd), (when, corner.vdd), (when + edge, 0)]
        reset += [(when + SWITCH_RESET, corner.vdd), (when + SWITCH_RESET + edge, 0),
                  (when + 2 * SWITCH_RESET, 0), (when + 2 * SWITCH_RESET + edge, corner.vdd)]
    stop = switch_times()[-1] + SWITCH_HOLD
    cells = "\n".join(cell_subcircuit(name) for name in ("sky130_fd_sc_hd__o21a_1", "sky130_fd_sc_hd__nor2b_1"))
    return deck_head(corner, "ht_sample_switch tracking a sine near 490 kHz") + SWITCH.format(
        vdd=corner.vdd, vref=corner.vref, vcm=corner.vcm, half_scale=corner.vref / 2,
        minus_half_scale=-corner.vref / 2, frequency=f"{SINE_HZ:.9g}",
        clock=" ".join(f"{time:.12g} {value:.6g}" for time, value in clock),
        reset=" ".join(f"{time:.12g} {value:.6g}" for time, value in reset),
        cells=cells, stop_ns=f"{stop * 1e9:.6g}")


def sine_input(vref, when):
    # differential source value and slope (V per ns) at a time
    phase = 2 * math.pi * SINE_HZ * when - math.pi / 2
    return vref * math.sin(phase), vref * 2 * math.pi * SINE_HZ * math.cos(phase) * 1e-9


def fit_switch(levels, slopes, errors):
    # Fit error = a0 + a1 v + a2 v^2 + a3 v^3 - (lag0 + lag2 v^2) slope, slope in V per ns.
    levels, slopes, errors = (np.asarray(values, dtype=float) for values in (levels, slopes, errors))
    if not len(levels) == len(slopes) == len(errors) or len(levels) < 8:
        raise MeasurementError(f"{len(levels)} held samples, too few for the switch fit")
    basis = np.column_stack([np.ones_like(levels), levels, levels**2, levels**3, -slopes, -slopes * levels**2])
    solution, _, rank, _ = np.linalg.lstsq(basis, errors, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("the held samples do not span the switch fit")
    residual = errors - basis @ solution
    names = ["offset_v", "gain", "square_per_v", "cube_per_v2", "lag_ns", "lag_square_ns_per_v2"]
    figures = dict(zip(names, (float(value) for value in solution)))
    figures["fit_residual_v"] = float(np.max(np.abs(residual)))
    if not figures["lag_ns"] > 0:
        raise MeasurementError(f"the switch lags the input by {figures['lag_ns']:.3g} ns")
    return figures


def held_samples(table, vdd, vref):
    # Hold each sample against the input where track crosses half the supply, as the model samples
    # on its track falling edge. The first sample starts from reset and is left out.
    half = vdd / 2
    clock_falls = edges(table, "clk", half, False)
    track_falls = edges(table, "track", half, False)
    levels, slopes, errors, delays = [], [], [], []
    for when in switch_times()[1:]:
        clock = first_after(clock_falls, when - 1e-9, "clk falling edge")
        sample = first_after(track_falls, clock, "track falling edge")
        if sample > clock + 10e-9:
            raise MeasurementError(f"track fell {1e9 * (sample - clock):.2f} ns after clk")
        read = sample + SWITCH_HOLD - SWITCH_READ
        held = (measure.value_at(table["time"], table["top_p"], read)
                - measure.value_at(table["time"], table["top_n"], read))
        level, slope = sine_input(vref, sample)
        levels.append(level)
        slopes.append(slope)
        errors.append(held - level)
        delays.append(sample - clock)
    return levels, slopes, errors, delays


def switch_figures(corner):
    run_deck(corner.folder, "switch", switch_deck(corner))
    table = measure.read_table(corner.folder / "switch.txt", SWITCH_NAMES)
    levels, slopes, errors, delays = held_samples(table, corner.vdd, corner.vref)
    figures = fit_switch(levels, slopes, errors)
    figures["largest_error_v"] = float(max(abs(error) for error in errors))
    figures["clk_to_track_ns"] = 1e9 * sum(delays) / len(delays)
    return figures


# DAC plate capacitance and bit steps

DAC = """\
* supplies and the reference with its board capacitor
vvdd vdd 0 {vdd}
vreg vdd_reg 0 {vdd}
vsrc vref_src 0 {vref}
rref vref_src vref 10
cboard vref 0 100n

* plates sampled at the common mode by the converter's own switches
vcm cm 0 {vcm}
vtrack track_src 0 pwl(0 0 10n 0 11n {vdd} 40n {vdd} 41n 0)
rtrack track_src track 50
xswp cm top_p track vdd 0 ht_sample_switch
xswn cm top_n track vdd 0 ht_sample_switch

* comparator input in reset as its capacitance from the comparator deck, and the wire estimate
ccmp_p top_p 0 {input_p}
ccmp_n top_n 0 {input_n}
cwire_p top_p 0 10f
cwire_n top_n 0 10f

* current into each plate for the capacitance, open in the transient
iplate_p 0 top_p dc 0 ac 1
iplate_n 0 top_n dc 0 ac 1

* bit registers stand in as kit buffers driven through 100 ohm
.subckt bitdrive source out vdd
rsource source in 100
xbuf in 0 0 vdd vdd out sky130_fd_sc_hd__buf_2
.ends
{drives}

xdac top_p top_n dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd 0 ht_cdac

{buffer}

* reltol 1e-4, KLU and a 1 ns step cap gave every weight within 7 uV of reltol 1e-5 with a 0.1 ns cap.
.options reltol=1e-4 method=gear klu bypass=0
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
ac lin 1 1meg 1meg
let plate_p = 1/(2*pi*1e6*abs(v(top_p)))
let plate_n = 1/(2*pi*1e6*abs(v(top_n)))
print plate_p plate_n
{halves}
destroy all
{transient}
.endc
.end
"""

DAC_TRANSIENT = """\
save top_p top_n {pins}
tran 0.1n {stop_ns}n 0 1n
wrdata dac.txt top_p top_n {pins}"""

PINS = [f"d{side}{bit}" for side in "pn" for bit in range(9)]

# Each bit half by side, rest level (r on vref, s on vss) and bit. A step on dp moves pr and ns, and
# one on dn moves nr and ps.
HALVES = [f"{side}{rest}{bit}" for side in "pn" for rest in "rs" for bit in range(9)]
STEP_HALVES = {"p": ("pr", "ns"), "n": ("nr", "ps")}


def half_lines():
    # Print every bit half's capacitance as the mismatch draw left it
    lines = ["set numdgt=12"]
    lines += [f"let cap_{half} = @c.xdac.xc{half}.c1[capacitance]" for half in HALVES]
    lines += [f"print cap_{half}" for half in HALVES]
    return "\n".join(lines)


def dac_schedule(spacing):
    # Two conversion patterns: A steps bit 8 up on the p side and alternates, B is its complement.
    # Every bit returns to rest between them.
    steps = []
    start = DAC_START
    for pattern in (0, 1):
        for order, bit in enumerate(range(8, -1, -1)):
            side = "p" if (order + pattern) % 2 == 0 else "n"
            steps.append((start + order * spacing, side, bit))
        start += 9 * spacing + 2 * DAC_REST
    return steps


def dac_deck(corner, spacing, input_p, input_n, transient=True):
    edge = 1e-9
    steps = dac_schedule(spacing)
    rests = [DAC_START + 9 * spacing + DAC_REST / 2, DAC_START + 18 * spacing + 3 * DAC_REST]
    stop = DAC_START + 18 * spacing + 2 * DAC_REST + edge
    drives = []
    for name in PINS:
        side, bit = name[1], int(name[2])
        points = [(0.0, 0.0)]
        for when, step_side, step_bit in steps:
            if (step_side, step_bit) == (side, bit):
                rest = rests[0] if when < rests[0] else rests[1]
                points += [(when, 0.0), (when + edge, corner.vdd), (rest, corner.vdd), (rest + edge, 0.0)]
        wave = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
        drives.append(f"v{name} s{name} 0 pwl({wave})\nx{name} s{name} {name} vdd_reg bitdrive")
    return deck_head(corner, "ht_cdac bit steps for the model") + DAC.format(
        vdd=corner.vdd, vref=corner.vref, vcm=corner.vcm, drives="\n".join(drives),
        input_p=f"{input_p:.6g}", input_n=f"{input_n:.6g}",
        buffer=cell_subcircuit("sky130_fd_sc_hd__buf_2"), halves=half_lines(),
        transient=DAC_TRANSIENT.format(stop_ns=f"{stop * 1e9:.6g}", pins=" ".join(PINS)) if transient else ""
    ), steps, stop


def dac_weights(table, steps, spacing, delay, vdd):
    # Each step's plate difference as the next decision sees it (the DAC delay after its bit input
    # crosses half the supply) and as it stands just before the following step.
    time = table["time"]
    difference = table["top_p"] - table["top_n"]
    weights = {}
    for when, side, bit in steps:
        name = f"d{side}{bit}"
        edge = first_after(measure.crossings(time, table[name], vdd / 2, True), when, f"{name} edge")
        if edge > when + spacing / 2:
            raise MeasurementError(f"{name} moved {1e9 * (edge - when):.2f} ns after its source")
        before = measure.value_at(time, difference, when - 0.5e-9)
        partial = measure.value_at(time, difference, edge + delay) - before
        settled = measure.value_at(time, difference, when + spacing - 0.5e-9) - before
        weights[(side, bit)] = (settled, partial)
    return weights


def dac_plates(log):
    plate_p, plate_n = printed(log, "plate_p"), printed(log, "plate_n")
    if not (1e-12 < plate_p < 1e-10 and 1e-12 < plate_n < 1e-10):
        raise MeasurementError(f"top-plate capacitance {plate_p:.3g} F and {plate_n:.3g} F is not a DAC's")
    halves = {half: printed(log, f"cap_{half}") for half in HALVES}
    if not all(1e-15 < value < 1e-10 for value in halves.values()):
        raise MeasurementError("a bit half's capacitance is not a DAC unit's multiple")
    return plate_p, plate_n, halves


def dac_figures(corner, spacing, delay, input_p, input_n):
    text, steps, _ = dac_deck(corner, spacing, input_p, input_n)
    log = run_deck(corner.folder, "dac", text)
    plate_p, plate_n, halves = dac_plates(log)
    table = measure.read_table(corner.folder / "dac.txt", ["top_p", "top_n"] + PINS)
    return dac_weights(table, steps, spacing, delay, corner.vdd), plate_p, plate_n, halves


def dac_capacitances(corner, spacing, input_p, input_n):
    # The DAC deck of dac_figures without its transient, so that the mismatch draw is the same
    text, _, _ = dac_deck(corner, spacing, input_p, input_n, transient=False)
    return dac_plates(run_deck(corner.folder, "dac_ac", text))


def scaled_weights(weights, nominal, seed):
    # Scale each step of the nominal DAC by its two bit halves' share of their plates in this seed.
    # nominal and seed hold the plates and halves that dac_plates returns. A step is the sum of two
    # equal shares, one on either plate, so the mean of the two ratios scales it.
    plates = {"p": (nominal[0], seed[0]), "n": (nominal[1], seed[1])}
    scaled = {}
    for (side, bit), values in weights.items():
        ratios = []
        for half in STEP_HALVES[side]:
            plate_nominal, plate_seed = plates[half[0]]
            name = f"{half}{bit}"
            ratios.append(seed[2][name] / nominal[2][name] * plate_nominal / plate_seed)
        ratio = sum(ratios) / len(ratios)
        scaled[(side, bit)] = tuple(value * ratio for value in values)
    return scaled


# all blocks, as model figures

BOLTZMANN = 1.380649e-23


class CpuClock:
    # CPU seconds of the simulators that have finished, for each block's share
    def __init__(self):
        self.start = self.last = self.now()

    @staticmethod
    def now():
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        return used.ru_utime + used.ru_stime

    def lap(self):
        now = self.now()
        spent, self.last = now - self.last, now
        return spent


LOOP_FIGURES = ("ready_lead_ns", "comparator_reset_ns", "loop_fall_ns", "loop_settle_ns", "loop_start_ns",
                "clk_to_track_ns", "track_set_ns", "clk_pulse_ns")
SWITCH_FIGURES = ("offset_v", "gain", "square_per_v", "cube_per_v2", "lag_ns", "lag_square_ns_per_v2")


def add_loop(figures, sources, loop, deck):
    for name in LOOP_FIGURES:
        figures[name] = loop[name]
        sources[name] = f"{deck} (loop clock, track-clock generator, comparator)"


def add_dac(figures, sources, corner, weights, plate_p, plate_n, loop, deck, note=""):
    # DAC steps, and the kT/C of the plates that hold them
    for (side, bit), (settled, partial) in sorted(weights.items()):
        figures[f"dac_settled_{side}{bit}"] = settled
        figures[f"dac_partial_{side}{bit}"] = partial
        sources[f"dac_settled_{side}{bit}"] = f"{deck}, {loop['loop_step_ns']:.2f} ns after the step{note}"
        sources[f"dac_partial_{side}{bit}"] = f"{deck}, {loop['dac_delay_ns']:.2f} ns after the bit input{note}"
    kelvin = corner.temp + 273.15
    figures["ktc_sigma_v"] = math.sqrt(BOLTZMANN * kelvin * (1 / plate_p + 1 / plate_n))
    sources["ktc_sigma_v"] = f"kT/C of the DAC deck's {1e12 * plate_p:.3f} pF and {1e12 * plate_n:.3f} pF"


def add_switch(figures, sources, switch, deck):
    for name in SWITCH_FIGURES:
        figures[f"switch_{name}"] = switch[name]
        sources[f"switch_{name}"] = (f"{deck}, fit of {SWITCH_SAMPLES - 1} held samples of a sine "
                                     f"(residual {1e6 * switch['fit_residual_v']:.1f} uV)")


def block_figures(corner, seed, trim_code=None):
    # Run every block at this corner and seed and return the model's figures with their sources.
    figures, sources = {"seed": seed}, {"seed": "SIGNOFF_SEED, or 1 without samples"}
    clock = CpuClock()

    comparator = comparator_figures(corner, trim_code)
    print(f"comparator: trim code {comparator['code']}, trip {1e3 * comparator['trip']:+.4f} mV, "
          f"input {1e15 * comparator['input_p']:.1f} fF and {1e15 * comparator['input_n']:.1f} fF "
          f"({comparator['decisions']} decisions, {clock.lap():.1f} CPU s)", flush=True)
    for overdrive, delay in comparator["timed"]:
        print(f"  decision at {1e3 * overdrive:+.4f} mV from the trip point: {1e9 * delay:.3f} ns")
    figures["comparator_trip_v"] = comparator["trip"]
    sources["comparator_trip_v"] = (f"comparator deck, {'trim search' if trim_code is None else 'trim code'} "
                                    f"{comparator['code']}, bisection to {1e6 * comparator['resolution']:.0f} uV")
    figures["decision_t0_ns"] = comparator["t0_ns"]
    figures["decision_tau_ns"] = comparator["tau_ns"]
    sources["decision_t0_ns"] = sources["decision_tau_ns"] = (
        f"fit of {len(comparator['timed'])} timed decisions of the comparator deck")

    noise = noise_figures(corner)
    print(f"noise: {noise['noise_uv']:.1f} uV rms ({clock.lap():.1f} CPU s)", flush=True)
    figures["comparator_noise_v"] = 1e-6 * noise["noise_uv"]
    sources["comparator_noise_v"] = "benches/noise.sp, .noise over the integration window"

    loop = loop_figures(corner, comparator["code"], comparator["trip"])
    add_loop(figures, sources, loop, "loop deck")
    predicted = comparator["t0_ns"] + comparator["tau_ns"] * math.log(1.0 / loop["overdrive_v"])
    print(f"loop: step {loop['loop_step_ns']:.3f} ns, DAC delay {loop['dac_delay_ns']:.3f} ns after the "
          f"register's {loop['register_ns']:.3f} ns, decision at {1e3 * loop['overdrive_v']:g} mV "
          f"{loop['decision_ns']:.3f} ns (fit {predicted:.3f} ns) ({clock.lap():.1f} CPU s)", flush=True)

    weights, plate_p, plate_n, _ = dac_figures(corner, loop["loop_step_ns"] * 1e-9, loop["dac_delay_ns"] * 1e-9,
                                               comparator["input_p"], comparator["input_n"])
    print(f"DAC: plates {1e12 * plate_p:.3f} pF and {1e12 * plate_n:.3f} pF ({clock.lap():.1f} CPU s)",
          flush=True)
    add_dac(figures, sources, corner, weights, plate_p, plate_n, loop, "DAC deck")

    switch = switch_figures(corner)
    print(f"switch: largest held error {1e3 * switch['largest_error_v']:.3f} mV ({clock.lap():.1f} CPU s)",
          flush=True)
    add_switch(figures, sources, switch, "switch deck")
    print(f"block_cpu_s = {clock.now() - clock.start:.1f}")
    return figures, sources


# corner figures that every seed of a corner shares

MISMATCH_SWITCH = re.compile(r"^\.param MC_MM_SWITCH=[01]\s*$", re.MULTILINE)
SEED_OPTION = re.compile(r"^\.option seed=.*$\n?", re.MULTILINE)
TITLE = re.compile(r"\A\*.*$", re.MULTILINE)


def nominal_header(corner):
    # The corner's header with mismatch off, the same text for every seed of the corner
    text = Path(corner.header).read_text()
    if len(MISMATCH_SWITCH.findall(text)) != 1:
        raise MeasurementError(f"{corner.header} does not set MC_MM_SWITCH exactly once")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=0", text)
    return TITLE.sub(f"* {corner.name} without mismatch", SEED_OPTION.sub("", text), count=1)


def fingerprint(header, corner):
    # Hash of what the corner figures are made from: header, netlist, noise deck and this code
    digest = hashlib.sha256(header.encode())
    root = measure_root()
    for path in (corner.netlist, root / "benches/noise.sp", __file__, trim.__file__, session.__file__):
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def nominal_figures(corner):
    # Run the blocks once without mismatch: decision time, noise, loop, DAC steps and switch.
    clock = CpuClock()
    comparator = comparator_figures(corner)
    print(f"nominal comparator: trim code {comparator['code']}, trip {1e3 * comparator['trip']:+.4f} mV "
          f"({comparator['decisions']} decisions, {clock.lap():.1f} CPU s)", flush=True)
    noise = noise_figures(corner)
    print(f"nominal noise: {noise['noise_uv']:.1f} uV rms ({clock.lap():.1f} CPU s)", flush=True)
    loop = loop_figures(corner, comparator["code"], comparator["trip"])
    print(f"nominal loop: step {loop['loop_step_ns']:.3f} ns, DAC delay {loop['dac_delay_ns']:.3f} ns "
          f"({clock.lap():.1f} CPU s)", flush=True)
    weights, plate_p, plate_n, halves = dac_figures(corner, loop["loop_step_ns"] * 1e-9,
                                                    loop["dac_delay_ns"] * 1e-9, comparator["input_p"],
                                                    comparator["input_n"])
    print(f"nominal DAC: plates {1e12 * plate_p:.3f} pF and {1e12 * plate_n:.3f} pF ({clock.lap():.1f} CPU s)",
          flush=True)
    switch = switch_figures(corner)
    print(f"nominal switch: largest held error {1e3 * switch['largest_error_v']:.3f} mV "
          f"({clock.lap():.1f} CPU s)", flush=True)
    return {
        "comparator": {name: comparator[name] for name in ("code", "trip", "t0_ns", "tau_ns")}
        | {"timed": len(comparator["timed"])},
        "noise": noise,
        "loop": loop,
        "dac": {"weights": {f"{side}{bit}": list(values) for (side, bit), values in weights.items()},
                "plate_p": plate_p, "plate_n": plate_n, "halves": halves},
        "switch": switch,
        "cpu_s": clock.now() - clock.start,
    }


def shared_nominal(corner):
    # Read the corner figures, or make them first. The first seed to take the lock runs the blocks in
    # a folder beside the seeds' own, and the rest wait for it, so no figure depends on the order.
    header = nominal_header(corner)
    folder = Path(corner.folder).parent / f"{corner.name}_nominal"
    folder.mkdir(parents=True, exist_ok=True)
    key = fingerprint(header, corner)
    path = folder / "nominal.json"
    with open(folder / "nominal.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if path.is_file():
            stored = json.loads(path.read_text())
            if stored.get("fingerprint") == key:
                print(f"corner figures from {path}", flush=True)
                return stored
        (folder / "header.spice").write_text(header)
        nominal = copy.copy(corner)
        nominal.header = str(folder / "header.spice")
        nominal.folder = folder
        print(f"corner figures without mismatch in {folder}", flush=True)
        stored = nominal_figures(nominal) | {"fingerprint": key}
        partial = folder / "nominal.json.partial"
        partial.write_text(json.dumps(stored, indent=1))
        partial.replace(path)
        return stored


def seed_figures(corner, seed):
    # Model figures of one seed: its own comparator trip and DAC steps, the rest from the corner figures.
    clock = CpuClock()
    nominal = shared_nominal(corner)
    figures, sources = {"seed": seed}, {"seed": "SIGNOFF_SEED, or 1 without samples"}
    print(f"corner figures ({clock.lap():.1f} CPU s)", flush=True)

    comparator = comparator_figures(corner, timing=False)
    print(f"comparator: trim code {comparator['code']}, trip {1e3 * comparator['trip']:+.4f} mV, "
          f"input {1e15 * comparator['input_p']:.1f} fF and {1e15 * comparator['input_n']:.1f} fF "
          f"({comparator['decisions']} decisions, {clock.lap():.1f} CPU s)", flush=True)
    figures["comparator_trip_v"] = comparator["trip"]
    sources["comparator_trip_v"] = (f"comparator deck, trim search {comparator['code']}, "
                                    f"bisection to {1e6 * comparator['resolution']:.0f} uV")
    timing = nominal["comparator"]
    figures["decision_t0_ns"] = timing["t0_ns"]
    figures["decision_tau_ns"] = timing["tau_ns"]
    sources["decision_t0_ns"] = sources["decision_tau_ns"] = (
        f"fit of {timing['timed']} timed decisions of the comparator deck without mismatch")

    figures["comparator_noise_v"] = 1e-6 * nominal["noise"]["noise_uv"]
    sources["comparator_noise_v"] = "benches/noise.sp without mismatch, .noise over the integration window"

    loop = nominal["loop"]
    add_loop(figures, sources, loop, "loop deck without mismatch")

    # scale the nominal DAC steps by this seed's bit halves
    dac = nominal["dac"]
    plate_p, plate_n, halves = dac_capacitances(corner, loop["loop_step_ns"] * 1e-9, comparator["input_p"],
                                                comparator["input_n"])
    weights = scaled_weights({(name[0], int(name[1:])): values for name, values in dac["weights"].items()},
                             (dac["plate_p"], dac["plate_n"], dac["halves"]), (plate_p, plate_n, halves))
    print(f"DAC: plates {1e12 * plate_p:.3f} pF and {1e12 * plate_n:.3f} pF ({clock.lap():.1f} CPU s)",
          flush=True)
    add_dac(figures, sources, corner, weights, plate_p, plate_n, loop, "DAC deck without mismatch",
            ", scaled by this seed's bit halves")

    add_switch(figures, sources, nominal["switch"], "switch deck without mismatch")
    print(f"block_cpu_s = {clock.now() - clock.start:.1f}")
    return figures, sources


def write_figures(path, figures, sources, title):
    lines = [f"# {title}"]
    for name, value in figures.items():
        lines.append(f"{name} {value:.10g}" if not isinstance(value, int) else f"{name} {value}")
    Path(path).write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"  {name} {value:.6g}  ({sources[name]})")
