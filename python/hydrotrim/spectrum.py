# Sine spectrum figures

import math

import numpy as np

from hydrotrim.codes import check_codes
from hydrotrim.measure import MeasurementError

HARMONICS = 5


def alias(frequency_bin, count):
    folded = frequency_bin % count
    return count - folded if folded > count // 2 else folded


def bin_powers(values):
    # take one-sided bin powers in squared codes
    count = len(values)
    spectrum = np.fft.rfft(values)
    power = np.abs(spectrum) ** 2 / count**2
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    return power


def sine_figures(codes, cycles, bits=10, harmonics=HARMONICS):
    values = check_codes(codes, bits)
    count = values.size
    if count < 16:
        raise MeasurementError(f"{count} samples are too few for a spectrum")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)):
        raise MeasurementError(f"the cycle count must be a whole number, got {cycles!r}")
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not between DC and Nyquist")
    if math.gcd(int(cycles), count) != 1:
        raise MeasurementError(f"{cycles} cycles and {count} samples share a factor, so the record is not coherent")

    power = bin_powers(values)
    signal = power[cycles]
    if signal <= 0.0:
        raise MeasurementError(f"no signal in bin {cycles}")

    # sum all bins but DC and the signal
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    noise_and_distortion = others.sum()
    if noise_and_distortion <= 0.0:
        raise MeasurementError("the record holds a pure tone and nothing else")

    # fold the harmonics below Nyquist
    harmonic_bins = sorted({alias(order * cycles, count) for order in range(2, harmonics + 1)} - {0, cycles})
    distortion = float(sum(power[index] for index in harmonic_bins))
    noise = noise_and_distortion - distortion

    spur_bin = int(np.argmax(others))
    full_scale = (1 << (bits - 1)) ** 2 / 2.0
    sndr = 10.0 * math.log10(signal / noise_and_distortion)
    return {
        "samples": count,
        "cycles": int(cycles),
        "signal_dbfs": 10.0 * math.log10(signal / full_scale),
        "sndr_db": sndr,
        "snr_db": 10.0 * math.log10(signal / noise) if noise > 0.0 else math.inf,
        "thd_db": 10.0 * math.log10(distortion / signal) if distortion > 0.0 else -math.inf,
        "sfdr_db": 10.0 * math.log10(signal / others[spur_bin]),
        "spur_bin": spur_bin,
        "harmonic_bins": harmonic_bins,
        "enob": (sndr - 1.76) / 6.02,
    }


def spectrum_dbfs(codes, bits=10):
    # scale each bin but DC to a full-scale sine
    values = check_codes(codes, bits)
    power = bin_powers(values)[1:]
    full_scale = (1 << (bits - 1)) ** 2 / 2.0
    floor = full_scale * 1e-20
    return np.arange(1, len(power) + 1), 10.0 * np.log10(np.maximum(power, floor) / full_scale)


def fit_sine(values, cycles, iterations=30):
    # Fit amplitude, phase, offset and frequency by least squares, starting from the given cycles in
    # the record; returns the fit and its residual.
    values = np.asarray(values, dtype=float)
    count = values.size
    if values.ndim != 1 or count < 8:
        raise MeasurementError(f"{values.size} samples are too few for a sine fit")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("the record holds a value that is not a number")
    if not 0 < cycles < count / 2:
        raise MeasurementError(f"{cycles} cycles in {count} samples is not between DC and Nyquist")
    index = np.arange(count)
    omega = 2.0 * math.pi * cycles / count

    # solve the three-parameter fit, then step the frequency by its linearized term
    for _ in range(iterations):
        basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(count)])
        (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
        slope = index * (sine * np.cos(omega * index) - cosine * np.sin(omega * index))
        (cosine, sine, offset, step), *_ = np.linalg.lstsq(np.column_stack([basis, slope]), values, rcond=None)
        omega += step
        if abs(step) < 1e-12 * omega:
            break
    else:
        raise MeasurementError("the sine fit did not converge")
    basis = np.column_stack([np.cos(omega * index), np.sin(omega * index), np.ones(count)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ np.array([cosine, sine, offset])
    amplitude = math.hypot(cosine, sine)
    if not amplitude > 1e-9 * max(1.0, float(np.max(np.abs(values)))):
        raise MeasurementError("the fit found no sine in the record")
    return {
        "amplitude": amplitude,
        "phase": math.atan2(cosine, sine),
        "offset": float(offset),
        "cycles": omega * count / (2.0 * math.pi),
        "residual": residual,
    }


def fitted_sinad(codes, cycles, bits=10):
    # SINAD of a record against its own four-parameter sine fit
    values = check_codes(codes, bits)
    fit = fit_sine(values, cycles)
    noise = float(np.mean(fit["residual"] ** 2))
    if noise <= 0.0:
        raise MeasurementError("the record is a pure sine and nothing else")
    return 10.0 * math.log10(fit["amplitude"] ** 2 / 2.0 / noise), fit
