# Whole-converter runs

import os
import resource
import subprocess
import sys
from pathlib import Path

from hydrotrim import measure
from hydrotrim.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
DATA = [f"data{bit}" for bit in range(9, -1, -1)]
TRIM = [f"trim{bit}" for bit in range(4, -1, -1)]
REGISTERS = [f"d{side}{bit}" for side in "pn" for bit in range(8, -1, -1)] + ["done"]
PERIOD = 1000e-9
CLOCK_RISE = 300e-9
RESET_RELEASE = 200e-9


class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = environ["SIGNOFF_HEADER"]
            self.netlist = environ["SIGNOFF_NETLIST"]
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vref = float(environ.get("SIGNOFF_VREF", "1.2"))
            self.vcm = float(environ.get("SIGNOFF_VCM", "0.6"))
            self.temp = float(environ["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise MeasurementError(f"{missing} is not set; run this bench through signoff") from None
        except ValueError as error:
            raise MeasurementError(f"bad corner setting: {error}") from None


def sample_time(index, clock_rise=CLOCK_RISE):
    return clock_rise + PERIOD / 2 + index * PERIOD


def includes(corner):
    # HT_LOGIC_NETLIST puts another netlist of the logic in place of the synthesized one (make routed-adc).
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    cells = Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    logic = os.environ.get("HT_LOGIC_NETLIST", ROOT / "build/logic/ht_sar_logic.spice")
    files = [corner.header, corner.netlist, cells, logic, ROOT / "spice/hydrotrim.spice"]
    for name in files:
        if not Path(name).is_file():
            raise MeasurementError(f"missing netlist {name}; run make first")
    return "\n".join(f".include {name}" for name in files)


def input_sources(corner, levels, change_times):
    # Step each input pin between conversions, well after the sampling edge.
    points_p, points_n = [], []
    for index, level in enumerate(levels):
        p, n = corner.vcm + level / 2, corner.vcm - level / 2
        if index == 0:
            points_p.append((0.0, p))
            points_n.append((0.0, n))
        else:
            start = change_times[index - 1]
            previous_p, previous_n = points_p[-1][1], points_n[-1][1]
            points_p += [(start, previous_p), (start + 1e-9, p)]
            points_n += [(start, previous_n), (start + 1e-9, n)]

    def pwl(points):
        return " ".join(f"{time:.12g} {value:.9g}" for time, value in points)

    return (f"vin_p vin_p_source 0 pwl({pwl(points_p)})\n"
            f"vin_n vin_n_source 0 pwl({pwl(points_n)})\n"
            "rin_p vin_p_source vinp 100\n"
            "rin_n vin_n_source vinn 100\n")


def trim_sources(corner, code):
    lines = []
    for bit, name in zip(range(4, -1, -1), TRIM):
        level = corner.vdd if code >> bit & 1 else 0
        lines.append(f"v{name} {name} 0 {level}")
    return "\n".join(lines)


def converter_deck(corner, title, levels, stop_time, trim_code=16, clock=None, supply=None,
                   reset=None, saves=(), options="", output="wave.txt", start_uic=False,
                   power_window=None, clock_rise=CLOCK_RISE, inputs=None):
    change_times = [sample_time(index, clock_rise) + 50e-9 for index in range(len(levels))]
    if clock is None:
        clock = (f"vclk clk_source 0 pulse(0 {corner.vdd} {clock_rise:.12g} 1n 1n "
                 f"{PERIOD / 2 - 1e-9:.12g} {PERIOD:.12g})")
    if supply is None:
        supply = f"vvdd vdd 0 {corner.vdd}"
    if reset is None:
        reset = f"vrst rst_source 0 pwl(0 0 {RESET_RELEASE:.12g} 0 {RESET_RELEASE + 1e-9:.12g} {corner.vdd})"
    vectors = ["v(eoc)"] + [f"v({name})" for name in DATA] + [
        "v(xdut.clk_comp)", "v(xdut.track)", "i(vvdd)", "i(vvref)", "v(rst_n)", "v(xdut.ready)"] + [
        f"v(xdut.{name})" for name in REGISTERS] + list(saves)
    return f"""{title}
{includes(corner)}

* supplies and reference
{supply}
vvref vref_source 0 {corner.vref}
rvref vref_source vref 10
cvref vref 0 100n

* clock, reset, inputs and trim
{clock}
rclk clk_source clk 50
{reset}
rrst rst_source rst_n 100
{inputs or input_sources(corner, levels, change_times)}
{trim_sources(corner, trim_code)}

* converter and output loads
xdut vinp vinn clk rst_n {" ".join(TRIM)} {" ".join(DATA)} eoc vref vdd 0 hydrotrim
{chr(10).join(f"cload_{name} {name} 0 10f" for name in DATA + ["eoc"])}

* Keep reltol at 2e-5 and trtol at 20, because the floating top plates integrate every current
* residue and the latch's first moments decide on a few millivolts. The code-513 case came out
* right up to reltol 3e-5 with trtol 20 and wrong at 3e-5 with trtol 50; at 1e-4 with gear the
* latch took the wrong side of a 3.5 mV input. The 2 ns step cap only keeps the idle time cheap.
* Keep bypass off. It cleared six SAR registers at once in mid-decision, with no clock or reset edge.
.options reltol=2e-5 trtol=20 klu bypass=0 {options}
.tran 0.1n {stop_time:.12g} 0 2n{" uic" if start_uic else ""}
.save {" ".join(vectors)}
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
run
{power_measures(power_window)}
wrdata {output} {" ".join(vectors)}
.endc
.end
"""


def power_measures(window):
    # Average the supply currents over whole clock periods.
    if window is None:
        return ""
    start, stop = window
    lines = []
    for name in ("vdd", "vref"):
        lines.append(f"meas tran mean_{name} avg i(v{name}) from={start:.12g} to={stop:.12g}")
        lines.append(f"echo supply_current {name} $&mean_{name}")
    return "\n".join(lines)


def read_supply_currents(log_path):
    currents = {}
    for line in Path(log_path).read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "supply_current":
            try:
                currents[fields[1]] = float(fields[2])
            except ValueError:
                raise MeasurementError(f"{log_path}: garbled current: {line.strip()}") from None
    for name in ("vdd", "vref"):
        if name not in currents:
            raise MeasurementError(f"{log_path}: no {name} current was printed")
    return currents


def vector_names(saves=()):
    return ["eoc"] + DATA + ["clk_comp", "track", "i_vdd", "i_vref", "rst_n", "ready"] + REGISTERS + [
        name.replace("v(", "").replace(")", "").replace("xdut.", "").replace(".", "_") for name in saves]


def count_upsets(table, vdd, label):
    # Print each register upset of a record and return their number.
    upsets = measure.register_upsets(table, vdd)
    for when, name, direction in upsets:
        print(f"{label}: register upset, {name} {direction} at {when * 1e9:.2f} ns", flush=True)
    return len(upsets)


def deck_failed(folder, name, returncode):
    text = (folder / f"{name}.log").read_text(errors="replace")
    return returncode != 0 or "simulation interrupted" in text or "Error:" in text \
        or "doAnalyses: TRAN" in text


def run_decks(folder, decks, jobs=1, finished=None):
    # Run the decks one after another by default, one ngspice thread each. signoff already keeps
    # every core busy with other benches and corners, and running the decks side by side on top of
    # that doubled the CPU seconds of each simulated microsecond in CI. finished(name) is called as
    # each deck ends well.
    failed = []
    waiting = list(decks.items())
    running = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text = waiting.pop(0)
            path = folder / f"{name}.sp"
            path.write_text(text)
            print(f"starting ngspice on {path.name}", flush=True)
            log = open(folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            running[process.pid] = (name, process, log)
        pid, status = os.wait()
        if pid not in running:
            continue
        name, process, log = running.pop(pid)
        log.close()
        returncode = process.returncode = os.waitstatus_to_exitcode(status)
        if deck_failed(folder, name, returncode):
            failed.append(f"{name} (exit {returncode}, see {folder / (name + '.log')})")
        else:
            print(f"finished {name}", flush=True)
            if finished is not None:
                finished(name)
    if failed:
        raise MeasurementError("simulation failed: " + ", ".join(failed))


def main_guard(main):
    try:
        main()
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    # report the simulators' CPU time for the CPU table
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")
