# Real-number model runs

import subprocess
from pathlib import Path

from hydrotrim.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["model/ht_analog_model.sv", "model/ht_converter_model.sv", "model/ht_model_tb.sv",
           "rtl/ht_sar_logic.sv"]

# coherent sine near 490 kHz at 1 MS/s, and a ramp of 16 samples per code from just past either end
SINE_SAMPLES = 4096
SINE_CYCLES = 2007
SINE_AMPLITUDE = 1.18
RAMP_SAMPLES = 16 * 1024 + 64
RAMP_LOW = -1.2 - 32 * 2.4 / 1024 / 16
RAMP_HIGH = 1.2 + 32 * 2.4 / 1024 / 16


def compile_model(folder):
    # Build the model with the project's SAR logic into the run folder.
    target = Path(folder) / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(target)] + [str(ROOT / name) for name in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:500]}")
    return target


def read_codes(path, count):
    try:
        lines = Path(path).read_text().split()
    except OSError as error:
        raise MeasurementError(f"no codes from the model: {error}") from None
    try:
        codes = [int(line) for line in lines]
    except ValueError:
        raise MeasurementError(f"{path}: a code is not a whole number") from None
    if len(codes) != count:
        raise MeasurementError(f"{path}: {len(codes)} codes, expected {count}")
    return codes


def run_model(folder, program, parameters, mode, codes_name, samples, extra=()):
    folder = Path(folder)
    arguments = ["vvp", "-n", str(Path(program).resolve()), f"+model_params={Path(parameters).resolve()}", f"+mode={mode}",
                 f"+codes={codes_name}", f"+samples={samples}"] + list(extra)
    print(f"running the model: {mode}, {samples} samples", flush=True)
    result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
    (folder / f"model_{mode}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"the model failed in {mode} (see {folder / f'model_{mode}.log'})")
    return read_codes(folder / codes_name, samples)


def sine_codes(folder, program, parameters, samples=SINE_SAMPLES, cycles=SINE_CYCLES,
               amplitude=SINE_AMPLITUDE):
    return run_model(folder, program, parameters, "sine", "sine_codes.txt", samples,
                     [f"+cycles={cycles}", f"+amplitude={amplitude}"])


def ramp_codes(folder, program, parameters, samples=RAMP_SAMPLES, low=RAMP_LOW, high=RAMP_HIGH):
    return run_model(folder, program, parameters, "ramp", "ramp_codes.txt", samples,
                     [f"+ramp_low={low:.9g}", f"+ramp_high={high:.9g}"])


def dc_codes(folder, program, parameters, levels):
    # Convert a list of DC inputs, one sample each, as the ramp mode with a held input per sample.
    path = Path(folder) / "dc_levels.txt"
    path.write_text("\n".join(f"{level:.9g}" for level in levels) + "\n")
    return run_model(folder, program, parameters, "list", "dc_codes.txt", len(levels),
                     [f"+levels={path.name}"])
