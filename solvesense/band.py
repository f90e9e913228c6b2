"""Peak gain and -3 dB band of a magnitude response, for the sized model and the simulated sweep alike."""

import math


class BandError(ValueError):
    pass


def _crossing(f0, m0, f1, m1, level):
    """Frequency where the magnitude passes level, interpolated in log frequency and dB."""
    d0, d1, dl = (20 * math.log10(value) for value in (m0, m1, level))
    share = (dl - d0) / (d1 - d0)
    return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))


def band(freq, mag):
    """Peak gain in dB and the -3 dB points on each side of the peak."""
    if len(freq) < 3 or len(freq) != len(mag):
        raise BandError("the sweep needs at least three points")
    if any(f1 <= f0 for f0, f1 in zip(freq, freq[1:])) or freq[0] <= 0:
        raise BandError("frequencies must be positive and rising")
    if any(value <= 0 or not math.isfinite(value) for value in mag):
        raise BandError("magnitudes must be positive and finite")
    peak = max(range(len(mag)), key=lambda index: mag[index])
    level = mag[peak] / math.sqrt(2)
    low = next((index for index in range(peak, 0, -1) if mag[index - 1] < level), None)
    high = next((index for index in range(peak, len(mag) - 1) if mag[index + 1] < level), None)
    if low is None:
        raise BandError("the gain does not fall by 3 dB below the peak within the sweep")
    if high is None:
        raise BandError("the gain does not fall by 3 dB above the peak within the sweep")
    f_low = _crossing(freq[low - 1], mag[low - 1], freq[low], mag[low], level)
    f_high = _crossing(freq[high], mag[high], freq[high + 1], mag[high + 1], level)
    return {
        "gain_db": 20 * math.log10(mag[peak]),
        "f_low_hz": f_low,
        "f_high_hz": f_high,
        "bw_hz": f_high - f_low,
        "f_peak_hz": freq[peak],
    }
