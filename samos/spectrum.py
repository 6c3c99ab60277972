# ------------------------------------------------------------------------------
# spectrum.py  tone amplitude and in-band noise
# ------------------------------------------------------------------------------
"""Sine fits for tone amplitudes and FFT ratios for quantization noise."""

import numpy as np


class SpectrumError(Exception):
    """The record cannot give the figure asked of it."""


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of the sine at frequency in signal over [start, stop], by least squares.

    The window should hold whole periods, so that harmonics and the offset stay out
    of the fit. Samples are weighted by the time that each one stands for, because
    ngspice's steps are uneven.
    """
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 16:
        raise SpectrumError(f"only {inside.sum()} samples between {start:g} and {stop:g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise SpectrumError(f"the window holds {periods:.4f} periods, not a whole number")

    t, v = time[inside], signal[inside]
    weights = np.gradient(t)
    phase = 2 * np.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), np.sin(phase), np.cos(phase)])
    root = np.sqrt(weights)
    fit, *_ = np.linalg.lstsq(basis * root[:, None], v * root, rcond=None)
    return float(np.hypot(fit[1], fit[2]))


def error_db(measured, design):
    """Measured amplitude against the design value, in dB (positive when larger)."""
    if measured <= 0 or design <= 0:
        raise SpectrumError(f"amplitudes must be positive: {measured:g} against {design:g}")
    return float(20 * np.log10(measured / design))


def inband_ratio_db(samples, cycles, band_fraction):
    """Signal to in-band noise of a coherent record, in dB.

    The tone holds exactly `cycles` periods in the record, so it falls in one bin and
    no window is needed. The band runs from bin 1 up to band_fraction of the sample
    rate, and everything in it but the tone bin counts as noise.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64:
        raise SpectrumError(f"{length} samples are too few for a spectrum")
    last = int(np.floor(band_fraction * length))
    if not 1 <= cycles < last:
        raise SpectrumError(f"the tone bin {cycles} lies outside the band of {last} bins")
    power = np.abs(np.fft.rfft(samples)) ** 2
    noise = power[1:last + 1].sum() - power[cycles]
    if noise <= 0:
        raise SpectrumError("the band holds no noise at all")
    return float(10 * np.log10(power[cycles] / noise))


def harmonics_dbc(samples, cycles, orders=(2, 3)):
    """{order: level of that harmonic against the tone, in dBc} of a coherent record.

    The tone holds exactly `cycles` periods, so each harmonic below the Nyquist
    frequency falls in one bin. A harmonic beyond it would alias and is refused.
    """
    samples = np.asarray(samples, dtype=float)
    length = len(samples)
    if length < 64:
        raise SpectrumError(f"{length} samples are too few for a spectrum")
    if max(orders) * cycles >= length // 2:
        raise SpectrumError(f"harmonic {max(orders)} of bin {cycles} lies beyond the Nyquist bin")
    magnitude = np.abs(np.fft.rfft(samples - samples.mean()))
    if magnitude[cycles] == 0:
        raise SpectrumError("the record holds no tone")
    floor = np.finfo(float).tiny
    return {order: float(20 * np.log10(max(magnitude[order * cycles], floor) / magnitude[cycles])) for order in orders}
