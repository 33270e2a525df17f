"""Pulse responses from spectra, and the amplifier stand-in"""

import numpy as np


class SpectrumError(ValueError):
    pass


def trapezoid_spectrum(freq, amplitude, width, edge, start):
    """Spectrum of a pulse that ramps up over edge from start, and down width later."""
    freq = np.asarray(freq, dtype=float)
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(freq * width) * np.sinc(freq * edge)
            * np.exp(-2j * np.pi * freq * centre))


def trapezoid(time, amplitude, width, edge, start):
    """The same pulse in time."""
    time = np.asarray(time, dtype=float)
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - width) / edge, 0, 1)
    return amplitude * (rise - fall)


def response_from_transfer(transfer, step, points, input_spectrum):
    """Response on a grid of points samples of step seconds to an input, by inverse FFT.

    transfer holds the system's values at 0, df, 2 df ... with df = 1 / (points step); bins
    above its last one are taken as zero, so it must reach where the input has died out.
    """
    transfer = np.asarray(transfer, dtype=complex)
    bins = points // 2 + 1
    if len(transfer) > bins:
        raise SpectrumError("transfer reaches past the grid's Nyquist frequency")
    if not np.all(np.isfinite(transfer)):
        raise SpectrumError("transfer is not finite")
    freq = np.arange(bins) / (points * step)
    spectrum = np.zeros(bins, dtype=complex)
    spectrum[:len(transfer)] = transfer * input_spectrum(freq[:len(transfer)])
    return np.fft.irfft(spectrum, n=points) / step


def filtered(samples, transfer, upsample=1):
    """Samples passed through a transfer given at the FFT bins of their own grid.

    upsample > 1 returns the result on a grid that many times finer (zero-padded spectrum).
    """
    samples = np.asarray(samples, dtype=float)
    points = len(samples)
    spectrum = np.fft.rfft(samples)
    transfer = np.asarray(transfer, dtype=complex)
    if len(transfer) > len(spectrum):
        raise SpectrumError("transfer has more bins than the samples")
    output = np.zeros(points * upsample // 2 + 1, dtype=complex)
    output[:len(transfer)] = spectrum[:len(transfer)] * transfer
    return np.fft.irfft(output, n=points * upsample) * upsample


def mismatch(reference, other):
    """Largest difference between two responses as a share of the reference's peak."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.shape != other.shape or reference.size == 0:
        raise SpectrumError("responses differ in length")
    peak = np.max(np.abs(reference))
    if not peak > 0 or not np.all(np.isfinite(other)):
        raise SpectrumError("reference has no peak or the other response is not finite")
    return float(np.max(np.abs(reference - other)) / peak)


def ctle_stand_in(freq, code, dc_gain_db=-1.5, poles=(10e9, 20e9), peak_frequency=8e9,
                  peak_per_code_db=1.0):
    """First-order equaliser: one zero and two poles, peaking code x 1 dB at 8 GHz over DC."""
    freq = np.asarray(freq, dtype=float)
    target = 10 ** (code * peak_per_code_db / 20)
    poles_gain = np.prod([abs(1 + 1j * peak_frequency / pole) for pole in poles])
    ratio = (target * poles_gain) ** 2 - 1
    if ratio <= 0:
        raise SpectrumError(f"code {code} needs less peaking than the poles allow")
    zero = peak_frequency / np.sqrt(ratio)
    gain = 10 ** (dc_gain_db / 20)
    response = gain * (1 + 1j * freq / zero)
    for pole in poles:
        response = response / (1 + 1j * freq / pole)
    return response
