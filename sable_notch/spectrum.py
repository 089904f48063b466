"""In-band SNDR of a bitstream."""

import numpy as np

from .tone import blackman_harris
from .waveform import WaveformError

CLOCK_HZ = 6e6
BAND_HZ = (445e3, 465e3)

# the 4-term Blackman-Harris window's main lobe reaches its first zeros 4 bins either side
MAIN_LOBE_BINS = 4


def band_bins(samples, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """First and last DFT bin whose centre lies inside the band, both included."""
    resolution = clock_hz / samples
    return int(np.ceil(band_hz[0] / resolution)), int(np.floor(band_hz[1] / resolution))


def sndr_db(bits, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """Signal to noise and distortion in the band, in dB.

    The samples are windowed with the 4-term Blackman-Harris window of sable_notch.tone
    (periodic, -92 dB sidelobes) and transformed whole. The tone must be placed on a bin
    (65536 samples at 6 MHz make the bins 91.55 Hz apart), so that its power falls in the main
    lobe, which is the largest in-band bin and the 4 bins either side of it. The signal is the
    power of those 9 bins. The noise is the power of every other bin whose centre lies in the
    band (445 to 465 kHz, 219 bins at 65536 samples), harmonics and spurs included. Both are
    sums of the same windowed spectrum, so the window's gain cancels in the ratio. The tone's
    whole main lobe must lie inside the band.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size < 1024:
        raise WaveformError(f"need a 1-D record of at least 1024 samples for an SNDR, got shape {bits.shape}")
    if not np.all(np.isfinite(bits)):
        raise WaveformError("a sample of the record is not finite")

    power = np.abs(np.fft.rfft(bits * blackman_harris(bits.size))) ** 2
    first, last = band_bins(bits.size, clock_hz, band_hz)
    if last - first < 4 * MAIN_LOBE_BINS:
        raise WaveformError(f"the band holds only {last - first + 1} bins at {bits.size} samples")

    tone = first + int(np.argmax(power[first:last + 1]))
    if tone - MAIN_LOBE_BINS < first or tone + MAIN_LOBE_BINS > last:
        raise WaveformError(f"the largest in-band bin ({tone * clock_hz / bits.size:.6g} Hz) is too close "
                            "to the band's edge for its main lobe to lie inside")
    signal = power[tone - MAIN_LOBE_BINS:tone + MAIN_LOBE_BINS + 1].sum()
    noise = power[first:last + 1].sum() - signal
    if not noise > 0:
        raise WaveformError("the band holds no noise at all, so the SNDR is unbounded")
    return 10 * np.log10(signal / noise)
