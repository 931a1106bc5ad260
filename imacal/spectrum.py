import numpy as np
from scipy.signal import windows

WINDOWS = {"none": 0, "hann": 1, "hann2": 2}


def _window(name, length):
    if name not in WINDOWS:
        raise ValueError(f"unknown window {name!r}, expected one of {sorted(WINDOWS)}")
    # Periodic windows keep a coherent tone inside 2*half_width + 1 bins.
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    return hann ** WINDOWS[name]


def _record(samples, length=None):
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1:
        raise ValueError(f"samples must be one-dimensional, got shape {data.shape}")
    if data.size < 16:
        raise ValueError(f"too few samples ({data.size}) for a spectrum")
    if length is not None and data.size != length:
        raise ValueError(f"the record holds {data.size} samples, {length} needed")
    if not np.all(np.isfinite(data)):
        raise ValueError("samples contain NaN or infinity")
    return data


def in_band_spectrum(samples, window="hann"):
    """Power spectrum of a coherent record, one-sided, in bins of fs/N."""
    data = _record(samples)
    spectrum = np.abs(np.fft.rfft(data * _window(window, data.size))) ** 2
    return spectrum


def sndr_db(samples, tone_bin, band_bins, window="hann"):
    """In-band SNDR in dB of a coherent tone.

    tone_bin is the tone frequency in bins of fs/N (an integer, the record
    holds exactly that many periods); band_bins is the last in-band bin,
    N / (2 OSR). Noise and distortion are summed over bins 1..band_bins
    less the tone's bins; DC and its window spread are left out.
    window is "none" (rectangular), "hann" or "hann2" (Hann squared, for
    records whose shaped noise would leak into the band through Hann).
    """
    if isinstance(tone_bin, bool) or int(tone_bin) != tone_bin:
        raise ValueError(f"tone_bin must be an integer, got {tone_bin!r}")
    if isinstance(band_bins, bool) or int(band_bins) != band_bins:
        raise ValueError(f"band_bins must be an integer, got {band_bins!r}")
    tone_bin = int(tone_bin)
    band_bins = int(band_bins)
    spectrum = in_band_spectrum(samples, window)
    spread = WINDOWS[window]

    if band_bins >= spectrum.size:
        raise ValueError(f"band_bins {band_bins} beyond Nyquist ({spectrum.size - 1})")
    if not spread < tone_bin - spread or tone_bin + spread > band_bins:
        raise ValueError(
            f"tone bin {tone_bin} with window {window!r} overlaps DC or leaves the band of {band_bins} bins"
        )

    tone = np.arange(tone_bin - spread, tone_bin + spread + 1)
    noise_bins = np.setdiff1d(np.arange(spread + 1, band_bins + 1), tone)
    if noise_bins.size == 0:
        raise ValueError("no in-band noise bins left")
    signal_power = spectrum[tone].sum()
    noise_power = spectrum[noise_bins].sum()

    # Fill the bins hidden under the tone and DC with the median noise bin,
    # which a stray harmonic does not pull up (a bin of white noise is
    # exponentially distributed, so its median is ln 2 times its mean).
    hidden = band_bins - noise_bins.size
    noise_power += hidden * np.median(spectrum[noise_bins]) / np.log(2)
    if signal_power <= 0:
        raise ValueError("no signal power at the tone bin")
    if noise_power <= 0:
        raise ValueError("in-band noise is exactly zero; the record cannot be judged")
    return float(10 * np.log10(signal_power / noise_power))


# MODEL RECORD
# 40 whole periods of the 1280-frame tone. A rectangular window is not safe even on whole periods: the
# modulator's first integrator need not end where it started, and a record whose levels sum to +1 or -1
# then leaks into the band. The periodic Blackman window puts a coherent tone into its bin and two on
# each side, and DC into bins 0 to 2.
MODEL_FRAMES = 51200
MODEL_SIGNAL_BINS = (37, 43)
MODEL_BAND_BINS = (3, 200)
MODEL_BAND_WIDTH = 200  # bins from DC to fs / (2 OSR)


def model_sndr_db(samples):
    """In-band SNDR in dB of the model's record of MODEL_FRAMES frames, with a Blackman window.

    The signal is bins 37 to 43. Noise and distortion, harmonics included, are the bins 3 to 200
    less the signal's; the nine band bins that the tone and the window's DC leakage hide are counted
    at the mean of the others, so white noise reads its in-band power.
    """
    data = _record(samples, MODEL_FRAMES)
    spectrum = np.abs(np.fft.rfft(data * windows.blackman(data.size, sym=False))) ** 2
    first, last = MODEL_SIGNAL_BINS
    signal_power = spectrum[first:last + 1].sum()
    noise_bins = np.setdiff1d(np.arange(MODEL_BAND_BINS[0], MODEL_BAND_BINS[1] + 1), np.arange(first, last + 1))
    noise_power = spectrum[noise_bins].mean() * MODEL_BAND_WIDTH
    if signal_power <= 0:
        raise ValueError("no signal power in bins 37 to 43")
    if noise_power <= 0:
        raise ValueError("in-band noise is exactly zero; the record cannot be judged")
    return float(10 * np.log10(signal_power / noise_power))


def model_harmonics_dbc(samples, orders=range(2, 6)):
    """Harmonics of the model's tone against it, each summed over its seven Blackman bins, in dBc."""
    data = _record(samples, MODEL_FRAMES)
    spectrum = np.abs(np.fft.rfft(data * windows.blackman(data.size, sym=False))) ** 2
    first, last = MODEL_SIGNAL_BINS
    tone = (first + last) // 2
    half = (last - first) // 2
    signal_power = spectrum[first:last + 1].sum()
    if signal_power <= 0:
        raise ValueError("no signal power in bins 37 to 43")
    result = {}
    for order in orders:
        centre = order * tone
        if centre + half >= spectrum.size:
            raise ValueError(f"harmonic {order} lies beyond half the frame rate")
        power = spectrum[centre - half:centre + half + 1].sum()
        result[order] = float(10 * np.log10(power / signal_power + 1e-300))
    return result
