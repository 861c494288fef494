"""SNDR and SFDR of a coherent record in a band, from an unwindowed FFT."""

import numpy as np

from measure import MeasureError


def band_bins(samples, centre_hz, width_hz, sample_rate_hz):
    """First and last FFT bin of a band, both inside it."""
    low = int(np.ceil((centre_hz - width_hz / 2) / sample_rate_hz * samples))
    high = int(np.floor((centre_hz + width_hz / 2) / sample_rate_hz * samples))
    if not 0 < low <= high < samples // 2:
        raise MeasureError(f"band {centre_hz} +- {width_hz / 2} Hz lies outside the record's bins")
    return low, high


def _power(record, signal_bin, band):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 16 or not np.all(np.isfinite(record)):
        raise MeasureError("record is empty, too short or not finite")
    low, high = band
    if not low <= signal_bin <= high < record.size // 2:
        raise MeasureError(f"signal bin {signal_bin} outside the band {low} to {high}")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    others = np.concatenate((power[low:signal_bin], power[signal_bin + 1:high + 1]))
    if power[signal_bin] == 0:
        raise MeasureError("no signal in its bin")
    return power[signal_bin], others


def sndr_db(record, signal_bin, band):
    """Signal against everything else in the band."""
    signal, others = _power(record, signal_bin, band)
    total = others.sum()
    if total == 0:
        raise MeasureError("no noise or distortion in the band: the record is too ideal to judge")
    return float(10 * np.log10(signal / total))


def sfdr_db(record, signal_bin, band):
    """Signal against the largest other bin in the band."""
    signal, others = _power(record, signal_bin, band)
    if others.size == 0 or others.max() == 0:
        raise MeasureError("no other bin in the band")
    return float(10 * np.log10(signal / others.max()))


def low_band_bins(samples, width_hz, sample_rate_hz):
    """First and last FFT bin of a band from DC. The DC bin itself is left out, as the record's mean is."""
    high = int(np.floor(width_hz / sample_rate_hz * samples))
    if not 1 <= high < samples // 2:
        raise MeasureError(f"band of {width_hz} Hz from DC lies outside the record's bins")
    return 1, high
