# Sine spectrum tests

import math

import numpy as np
import pytest

from hydrotrim import codes, spectrum
from hydrotrim.measure import MeasurementError

SAMPLES = 4096
CYCLES = 127
FULL_SCALE = 1.0 - 1.0 / 1024


def quantize(signal, bits=10):
    size = 1 << bits
    return np.clip(np.floor(size * (signal + 1.0) / 2.0), 0, size - 1).astype(int)


def tone(amplitude, cycles=CYCLES, samples=SAMPLES, order=1):
    phase = 2.0 * np.pi * cycles * np.arange(samples) / samples + 0.3
    return amplitude * np.sin(order * phase)


def ideal_sndr(amplitude, noise_rms_lsb=0.0, bits=10):
    # signal power over quantization plus added noise, in squared LSB
    signal = (amplitude * (1 << (bits - 1))) ** 2 / 2.0
    return 10.0 * math.log10(signal / (1.0 / 12.0 + noise_rms_lsb**2))


def check_ideal_full_scale(module):
    print("ideal 10-bit sine at full scale")
    figures = module.sine_figures(quantize(tone(FULL_SCALE)), CYCLES)
    assert ideal_sndr(FULL_SCALE) == pytest.approx(61.958, abs=0.001)
    assert figures["sndr_db"] == pytest.approx(ideal_sndr(FULL_SCALE), abs=0.3)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76, abs=0.3)
    assert figures["enob"] == pytest.approx(10.0, abs=0.05)
    assert figures["signal_dbfs"] == pytest.approx(20.0 * math.log10(FULL_SCALE), abs=0.01)


def check_half_scale(module):
    print("ideal 10-bit sine at half scale")
    figures = module.sine_figures(quantize(tone(FULL_SCALE / 2.0)), CYCLES)
    assert figures["sndr_db"] == pytest.approx(ideal_sndr(FULL_SCALE / 2.0), abs=0.3)
    assert figures["signal_dbfs"] == pytest.approx(20.0 * math.log10(FULL_SCALE / 2.0), abs=0.01)


def check_third_harmonic(module, cycles):
    print(f"third harmonic at -50 dBc, {cycles} cycles")
    amplitude = 0.9
    harmonic = amplitude * 10.0 ** (-50.0 / 20.0)
    codes = quantize(tone(amplitude, cycles) + tone(harmonic, cycles, order=3))
    figures = module.sine_figures(codes, cycles)
    assert figures["sfdr_db"] == pytest.approx(50.0, abs=0.1)
    assert figures["spur_bin"] == spectrum.alias(3 * cycles, SAMPLES)
    assert figures["thd_db"] == pytest.approx(-50.0, abs=0.1)
    return figures


def test_ideal_full_scale():
    check_ideal_full_scale(spectrum)


def test_half_scale_loses_six_db():
    check_half_scale(spectrum)


def test_third_harmonic():
    figures = check_third_harmonic(spectrum, CYCLES)
    assert figures["spur_bin"] == 3 * CYCLES


def test_aliased_third_harmonic():
    # 3 x 1365 = 4095 folds back to bin 1
    figures = check_third_harmonic(spectrum, 1365)
    assert figures["spur_bin"] == 1
    assert 1 in figures["harmonic_bins"]


def test_white_noise():
    print("sine with 2 LSB rms of white noise")
    generator = np.random.default_rng(1)
    noise = generator.normal(0.0, 2.0 / 512, SAMPLES)
    figures = spectrum.sine_figures(quantize(tone(0.9) + noise), CYCLES)
    assert figures["sndr_db"] == pytest.approx(ideal_sndr(0.9, 2.0), abs=0.25)
    assert figures["sndr_db"] == pytest.approx(44.15, abs=0.25)
    assert figures["snr_db"] >= figures["sndr_db"]


def test_spectrum_dbfs_peak():
    bins, level = spectrum.spectrum_dbfs(quantize(tone(0.5)))
    assert bins[np.argmax(level)] == CYCLES
    assert level.max() == pytest.approx(20.0 * math.log10(0.5), abs=0.01)


@pytest.mark.parametrize(
    "codes, cycles",
    [
        ([], CYCLES),
        ([512.0] * 100 + [math.nan] + [512.0] * 100, 3),
        (np.full(SAMPLES, 512.5), CYCLES),
        (np.full(SAMPLES, 1024), CYCLES),
        (np.full(SAMPLES, -1), CYCLES),
        (["512", "garbled"] * 100, 3),
        (np.zeros((64, 64), dtype=int), CYCLES),
        (quantize(tone(0.5)), 0),
        (quantize(tone(0.5)), 128),
        (quantize(tone(0.5)), 2048),
        (quantize(tone(0.5)), 4000),
        (quantize(tone(0.5)), 127.0),
        (quantize(tone(0.5)), None),
    ],
)
def test_bad_record_raises(codes, cycles):
    with pytest.raises(MeasurementError):
        spectrum.sine_figures(codes, cycles)


def test_pure_dc_raises():
    with pytest.raises(MeasurementError):
        spectrum.sine_figures(np.full(SAMPLES, 512), CYCLES)


def test_code_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("1\n2\n\n1023\n")
    assert codes.read_codes(path) == [1, 2, 1023]
    path.write_text("1\n2.5\n")
    with pytest.raises(MeasurementError):
        codes.read_codes(path)
    path.write_text("\n")
    with pytest.raises(MeasurementError):
        codes.read_codes(path)
    with pytest.raises(MeasurementError):
        codes.read_codes(tmp_path / "missing.txt")


# four-parameter sine fit

def test_sine_fit_recovers_a_sine_off_its_starting_frequency():
    print("sine fit: 64 samples, 31.02 cycles, started from 31")
    index = np.arange(64)
    values = 511.5 + 480.0 * np.sin(2.0 * np.pi * 31.02 * index / 64 + 0.7)
    fit = spectrum.fit_sine(values, 31)
    assert fit["cycles"] == pytest.approx(31.02, abs=1e-9)
    assert fit["amplitude"] == pytest.approx(480.0, abs=1e-6)
    assert fit["offset"] == pytest.approx(511.5, abs=1e-6)
    assert fit["phase"] == pytest.approx(0.7, abs=1e-9)


def test_fitted_sinad_of_a_known_residual():
    # Take a harmonic less its part along the fit's four directions at the true sine, so that the fit
    # must return exactly that sine and leave exactly that residual.
    print("fitted SINAD: 480-code sine at 31.02 cycles with a known residual 60 dB and 40 dB down")
    index = np.arange(64)
    phase = 2.0 * np.pi * 31.02 * index / 64 + 0.7
    directions = np.column_stack([np.cos(phase), np.sin(phase), np.ones(64), index * np.cos(phase)])
    for level_db in (60.0, 40.0):
        harmonic = np.sin(3 * phase + 0.2)
        residual = harmonic - directions @ np.linalg.lstsq(directions, harmonic, rcond=None)[0]
        residual *= 480.0 / math.sqrt(2.0) * 10.0 ** (-level_db / 20.0) / math.sqrt(np.mean(residual**2))
        values = 512.0 + 480.0 * np.sin(phase) + residual
        fit = spectrum.fit_sine(values, 31)
        assert np.max(np.abs(fit["residual"] - residual)) < 1e-6
        sinad, _ = spectrum.fitted_sinad(np.round(1000.0 * values), 31, bits=20)
        assert sinad == pytest.approx(level_db, abs=0.01)


def test_fitted_sinad_of_ideal_codes_is_near_the_quantization_limit():
    print("fitted SINAD of an ideal 10-bit sine, 4096 samples")
    sinad, fit = spectrum.fitted_sinad(quantize(tone(FULL_SCALE)), CYCLES)
    assert sinad == pytest.approx(ideal_sndr(FULL_SCALE), abs=0.3)
    assert fit["cycles"] == pytest.approx(CYCLES, abs=1e-4)


@pytest.mark.parametrize("codes, cycles", [
    ([512] * 4, 1),
    ([512.0] * 31 + [math.nan] + [512.0] * 32, 31),
    (np.full(64, 512), 31),
    (quantize(tone(0.5, 31, 64)), 0),
    (quantize(tone(0.5, 31, 64)), 40),
])
def test_bad_record_fails_the_fit(codes, cycles):
    with pytest.raises(MeasurementError):
        spectrum.fitted_sinad(codes, cycles)
