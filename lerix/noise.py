"""Equivalent noise charge of the re-read pipeline, from .noise spectra and kT/C terms."""

import numpy as np

Q = 1.602176634e-19
K = 1.380649e-23


class NoiseError(Exception):
    pass


def kelvin(celsius):
    return celsius + 273.15


def kt_c(capacitance, temperature):
    """rms voltage that kT/C leaves on a capacitor (temperature in K)."""
    return np.sqrt(K * temperature / capacitance)


def resistor_density(resistance, temperature):
    """Thermal noise voltage density of a resistor, V/sqrt(Hz)."""
    return np.sqrt(4 * K * temperature * resistance)


def interpolate(frequency, psd, points):
    """Density at the given points, as a power law between sweep points."""
    index = np.clip(np.searchsorted(frequency, points, side="right") - 1, 0, len(frequency) - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    s1, s2 = psd[index], psd[index + 1]
    share = np.log(points / f1) / np.log(f2 / f1)

    # A zero density has no logarithm, so such a segment is taken as a straight line.
    positive = (s1 > 0) & (s2 > 0)
    ratio = np.where(positive, s2, 1) / np.where(positive, s1, 1)
    return np.where(positive, s1 * ratio**share, s1 + (s2 - s1) * share)


def check_band(frequency, low, high):
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"the band {low:.3g} to {high:.3g} Hz is not inside the sweep "
                         f"({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")


def band_integral(frequency, psd, low, high):
    """Integral of a density (V^2/Hz) over [low, high], exact for power-law segments."""
    check_band(frequency, low, high)
    points = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    values = interpolate(frequency, psd, points)
    f1, f2, s1, s2 = points[:-1], points[1:], values[:-1], values[1:]

    positive = (s1 > 0) & (s2 > 0)
    ratio = f2 / f1
    exponent = np.log(np.where(positive, s2, 1) / np.where(positive, s1, 1)) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    power = s1 * f1 * (ratio ** exponent - 1) / np.where(flat, 1, exponent)
    segments = np.where(flat, s1 * f1 * np.log(ratio), power)
    segments = np.where(positive, segments, (s1 + s2) / 2 * (f2 - f1))
    return float(np.sum(segments))


def cds_integral(frequency, closed, opened, period, low, high):
    """Variance of the difference of two samples taken a period apart.

    closed and opened are the output densities before and after the first sample.
    The cosine term swings every 1/period in frequency, so the spectra are resampled
    onto a linear grid fine enough for it, merged with a logarithmic one for the
    low end.
    """
    check_band(frequency, low, high)
    decades = np.log10(high / low)
    grid = np.union1d(np.geomspace(low, high, int(200 * decades) + 2),
                      np.arange(low, high, 1 / (64 * period)))
    grid = np.union1d(grid, [high])
    sc = interpolate(frequency, closed, grid)
    so = interpolate(frequency, opened, grid)
    weight = sc + so - 2 * np.sqrt(sc * so) * np.cos(2 * np.pi * grid * period)
    return float(np.sum(np.diff(grid) * (weight[1:] + weight[:-1])) / 2)


def midband_c1(frequency, impedance):
    """Feedback capacitance from the peak of the charge gain |Z| 2 pi f."""
    return 1 / np.max(np.asarray(impedance) * 2 * np.pi * np.asarray(frequency))


def write_transfer(frequency, impedance):
    """Feedback capacitance and low -3 dB corner of the write transfer.

    impedance is |V(out)/I(in)|. Its charge gain |Z| 2 pi f is flat at 1/C1 between
    the pseudo-resistor corner and the amplifier's rise-time pole, so C1 is taken at
    the peak of the charge gain, where it is flattest.
    """
    gain = np.asarray(impedance) * 2 * np.pi * np.asarray(frequency)
    peak = int(np.argmax(gain))
    if peak == len(gain) - 1:
        raise NoiseError("the charge gain still rises at the top of the sweep")
    level = gain[peak] / np.sqrt(2)
    below = np.flatnonzero(gain[:peak] < level)
    if not len(below):
        raise NoiseError("the charge gain has no low -3 dB corner within the sweep")

    index = below[-1]
    corner = np.interp(np.log(level), np.log(gain[index:index + 2]), np.log(frequency[index:index + 2]))
    return 1 / gain[peak], float(np.exp(corner))


def reread_gain(c1, ratio=7 / 3):
    """Re-read transfer (V/C) of a cell Cs = ratio * C1."""
    return ratio / c1


def enc_write(sigma, c1):
    return sigma * c1 / Q


def enc_reread(sigma, gain):
    return sigma / gain / Q


def enc_cell(cs, c1, temperature):
    """kT/C of the two cell capacitors, sampled on write."""
    return np.sqrt(2 * K * temperature / cs) * c1 / Q


def enc_reset(c1, temperature):
    """kT C1 that the pseudo-resistor and the soft reset leave on both C1."""
    return np.sqrt(2 * K * temperature * c1) / Q


def soft_release(frequency, psd, capacitance, tau, low, high):
    """Charge (e) that opening the soft path freezes on the input node.

    psd is the noise density across the inputs while the soft path is closed. The node's
    capacitance to ground turns it into charge, and the soft path passes that charge to
    C1 only below its corner 1/(2 pi tau).
    """
    if not capacitance > 0 or not tau > 0:
        raise NoiseError(f"no soft release with {capacitance:.3g} F and a time constant of {tau:.3g} s")
    weight = 1 / (1 + (2 * np.pi * np.asarray(frequency) * tau) ** 2)
    return capacitance * np.sqrt(band_integral(frequency, np.asarray(psd) * weight, low, high)) / Q


def input_node(frequency, far, node, across, strip):
    """Soft path conductance, feedback and input capacitance from the input node's current balance.

    The arguments are differential phasors per ampere into the strip's far end: far at the
    strip's far end, node at the OTA inputs and across over C1. Every unit of input current
    goes into the strip, the input node's own capacitance or the feedback, so
    1 - s strip far = (G + s C1) across + s C node, which is fitted over the sweep.
    Returns G, C1, C and the worst relative misfit.
    """
    s = 2j * np.pi * np.asarray(frequency)
    far, node, across = (np.asarray(value, complex) for value in (far, node, across))
    if not all(np.all(np.isfinite(value)) for value in (far, node, across)) or len(s) < 3:
        raise NoiseError("the input node's phasors are missing or not finite")
    current = 1 - s * strip * far
    matrix = np.stack([across, s * across, s * node], axis=1)
    solution = np.linalg.lstsq(np.concatenate([matrix.real, matrix.imag]),
                               np.concatenate([current.real, current.imag]), rcond=None)[0]
    if not np.all(solution > 0):
        raise NoiseError("the input node does not balance with a positive conductance and capacitances")
    misfit = np.max(np.abs(matrix @ solution - current) / np.abs(current))
    return (*(float(value) for value in solution), float(misfit))


def enc_latch(cl, hold, gain, temperature):
    """kT/C of LR and LS opening, both sides, referred back through the latch divider."""
    reset = K * temperature / (cl + hold)
    sample = K * temperature * cl / (hold * (cl + hold))
    sigma = np.sqrt(2 * (reset + sample))
    return sigma / (gain * cl / (cl + hold)) / Q


def quadrature(*terms):
    return float(np.sqrt(np.sum(np.square(terms))))
