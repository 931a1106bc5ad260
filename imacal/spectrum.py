import numpy as np

WINDOWS = {"none": 0, "hann": 1, "hann2": 2}


def _window(name, length):
    if name not in WINDOWS:
        raise ValueError(f"unknown window {name!r}, expected one of {sorted(WINDOWS)}")
    # Periodic windows keep a coherent tone inside 2*half_width + 1 bins.
    hann = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)
    return hann ** WINDOWS[name]


def in_band_spectrum(samples, window="hann"):
    """Power spectrum of a coherent record, one-sided, in bins of fs/N."""
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1:
        raise ValueError(f"samples must be one-dimensional, got shape {data.shape}")
    if data.size < 16:
        raise ValueError(f"too few samples ({data.size}) for a spectrum")
    if not np.all(np.isfinite(data)):
        raise ValueError("samples contain NaN or infinity")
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
