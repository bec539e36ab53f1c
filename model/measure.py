"""Figures of the model's runs: SNDR of a bitstream, settling into a steady envelope."""

import math

import numpy as np

# 4-term Blackman-Harris: a coherent tone falls into exactly 7 bins (2 x 4 - 1)
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
TONE_HALF_WIDTH = len(BLACKMAN_HARRIS) - 1

# bins next to DC left out of the noise: the window's main lobe of the bitstream's mean
DC_BINS = TONE_HALF_WIDTH + 1


class MeasureError(Exception):
    pass


def blackman_harris(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** order * weight * np.cos(order * phase) for order, weight in enumerate(BLACKMAN_HARRIS))


def spectrum(samples):
    """One-sided power spectrum in dBFS, a full-scale sine (amplitude 1) at 0 dBFS in its peak bin's lobe."""
    samples = _checked(samples)
    window = blackman_harris(len(samples))
    power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
    scale = (np.sum(window) / 2) ** 2
    return 10 * np.log10(np.maximum(power / scale, 1e-30))


def sndr_db(samples, tone_bin, band_bins):
    """Signal to noise and distortion in bins up to band_bins, the tone's 7 bins as signal and every
    other bin from DC_BINS on as noise, harmonics included."""
    samples = _checked(samples)
    if not DC_BINS + TONE_HALF_WIDTH <= tone_bin <= band_bins - TONE_HALF_WIDTH:
        raise MeasureError(f"tone bin {tone_bin} leaves no room in a band of {band_bins} bins")
    if band_bins >= len(samples) // 2:
        raise MeasureError(f"band of {band_bins} bins is wider than half of {len(samples)} samples")
    window = blackman_harris(len(samples))
    power = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
    signal = np.sum(power[tone_bin - TONE_HALF_WIDTH:tone_bin + TONE_HALF_WIDTH + 1])
    noise = np.sum(power[DC_BINS:band_bins + 1]) - signal
    if not noise > 0:
        raise MeasureError("no noise in the band")
    return 10 * math.log10(signal / noise)


def envelope(values, margin=0.1):
    """Range of a steady record, widened on both sides by a share of its width."""
    values = _checked(values)
    low, high = float(np.min(values)), float(np.max(values))
    extra = margin * (high - low)
    return low - extra, high + extra


def settle_frames(records, envelopes):
    """First frame from which every record stays inside its envelope to the record's end; the length
    of the records if they never do."""
    if len(records) != len(envelopes) or not records:
        raise MeasureError("each record needs one envelope")
    length = len(records[0])
    outside = np.zeros(length, dtype=bool)
    for record, (low, high) in zip(records, envelopes):
        record = _checked(record)
        if len(record) != length:
            raise MeasureError("records of unequal length")
        outside |= (record < low) | (record > high)
    late = np.flatnonzero(outside)
    return int(late[-1] + 1) if len(late) else 0


def _checked(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a record needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a record holds a value that is not finite")
    return values
