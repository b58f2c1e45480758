import numpy as np
from scipy.signal.windows import blackmanharris

from cacus.bitstream import DITHER_GAIN, added_back
from cacus.waves import WaveError

# half-width of the 4-term blackman-harris main lobe, in bins
LOBE_BINS = 4


def read_bits(path, count=None):
    """Bitstream file of 0 and 1 characters, whitespace ignored; count, if given, must be met exactly."""
    try:
        with open(path) as stream:
            text = "".join(stream.read().split())
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file")
    if not text:
        raise WaveError(f"{path}: no bits")
    bits = np.frombuffer(text.encode("ascii", errors="replace"), dtype=np.uint8) - ord("0")
    bad = np.flatnonzero(bits > 1)
    if bad.size:
        raise WaveError(f"{path}: character {text[bad[0]]!r} at bit {bad[0]} is neither 0 nor 1")
    if count is not None and bits.size != count:
        raise WaveError(f"{path}: {bits.size} bits, expected {count}")
    return bits.astype(int)


def windowed_spectrum(bits):
    """Spectrum of a 0/1 bitstream read as -1 and +1, mean removed, under a Blackman-Harris window; and the window."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise WaveError("the bitstream must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise WaveError("the bitstream holds values other than 0 and 1")
    return signal_spectrum(2.0 * bits - 1.0)


def signal_spectrum(signal):
    """Spectrum of a sequence in full-scale units, mean removed, under a Blackman-Harris window; and the window."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or signal.size == 0:
        raise WaveError("the signal must be a non-empty sequence")
    if not np.all(np.isfinite(signal)):
        raise WaveError("the signal holds values that are not finite")
    window = blackmanharris(signal.size, sym=False)
    return np.fft.rfft((signal - signal.mean()) * window), window


def lobe_amplitude(lobe_power, window):
    """Sine amplitude of a main lobe's summed power; a full-scale sine has amplitude 1."""
    return 2.0 * np.sqrt(lobe_power / np.sum(window ** 2) / window.size)


def tone_analysis(bits, clock_hz, tone_hz, band=(20.0, 8000.0)):
    """SNDR, tone amplitude and tone phase of a 0/1 bitstream, read as -1 and +1.

    The mean is removed and a Blackman-Harris window applied. Signal is the tone's main lobe;
    noise and distortion are every other bin of the band outside the DC lobe.
    """
    return _analysis(windowed_spectrum(bits), clock_hz, tone_hz, band)


def dithered_tone_analysis(bits, dither, clock_hz, tone_hz, band=(20.0, 8000.0), gain=DITHER_GAIN):
    """The same analysis of y + g d, the bitstream with the subtractive dither added back."""
    return _analysis(signal_spectrum(added_back(bits, dither, gain)), clock_hz, tone_hz, band)


def _analysis(transform, clock_hz, tone_hz, band):
    spectrum, window = transform
    count = window.size
    resolution = clock_hz / count
    tone_bin = int(round(tone_hz / resolution))
    low_bin = int(np.ceil(band[0] / resolution))
    high_bin = int(np.floor(band[1] / resolution))
    if high_bin >= count // 2:
        raise WaveError(f"the band's upper edge {band[1]:g} Hz lies above half the clock")
    if tone_bin - LOBE_BINS <= LOBE_BINS or tone_bin < low_bin or tone_bin > high_bin:
        raise WaveError(f"{count} bits resolve {resolution:g} Hz, too coarse to part the tone from DC in the band")

    power = np.abs(spectrum) ** 2

    tone_bins = np.arange(tone_bin - LOBE_BINS, tone_bin + LOBE_BINS + 1)
    in_band = np.zeros(power.size, dtype=bool)
    in_band[max(low_bin, LOBE_BINS + 1):high_bin + 1] = True
    in_band[tone_bins] = False
    tone_power = power[tone_bins].sum()
    noise_power = power[in_band].sum()
    if noise_power <= 0:
        raise WaveError("no noise in the band, so the SNDR is undefined")

    amplitude = lobe_amplitude(tone_power, window)
    phase = np.degrees(np.angle(spectrum[tone_bin]))
    return {
        "sndr_db": 10.0 * np.log10(tone_power / noise_power),
        "amplitude_fs": amplitude,
        "phase_deg": phase,
        "noise_bins": int(in_band.sum()),
    }


def sndr_db(bits, clock_hz, tone_hz, band=(20.0, 8000.0)):
    return tone_analysis(bits, clock_hz, tone_hz, band)["sndr_db"]
