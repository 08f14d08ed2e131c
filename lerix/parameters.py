"""Model parameters from block simulations, and the model's own figures."""

import re

import numpy as np

from lerix import noise


class ParameterError(Exception):
    pass


def _nearest(frequency, target, tolerance=0.01):
    index = int(np.argmin(np.abs(np.log(frequency / target))))
    if abs(frequency[index] / target - 1) > tolerance:
        raise ParameterError(f"the sweep has no point within {tolerance:.0%} of {target:.4g} Hz")
    return index


def write_transfer(frequency, inp, inn, outp, outn, midband, low=100.0, imaginary=0.05):
    """Open-loop gain, feedback and input capacitance from the write-state AC phasors.

    The phasors are per ampere of charge current into the strip. The OTA's own gain is
    |v(out) / v(in)| at the low frequency. At the midband frequency the real part of
    Q / v(out) is the effective feedback capacitance, and the current balance at INN,
    which has no source, gives C_INPUT / C1 = (v(outp) - v(inn)) / v(inn). The write
    equation C_eff = C1 + (C1 + C_INPUT) / GAIN then gives C1. The pseudo-resistor's
    corner comes from the charge gain's low -3 dB point, and the write settling from its
    upper one.
    """
    frequency = np.asarray(frequency, float)
    inp, inn, outp, outn = (np.asarray(value, complex) for value in (inp, inn, outp, outn))
    if not len(frequency) > 3 or not all(len(value) == len(frequency) for value in (inp, inn, outp, outn)):
        raise ParameterError("the write-state phasors are missing or of unequal length")
    if not all(np.all(np.isfinite(value)) for value in (frequency, inp, inn, outp, outn)):
        raise ParameterError("the write-state phasors hold nan or inf")

    output = outp - outn
    index = _nearest(frequency, low)
    gain = abs(output[index] / (inp[index] - inn[index]))
    corner = noise.write_transfer(frequency, np.abs(output))[1]
    upper = upper_corner(frequency, np.abs(output) * 2 * np.pi * frequency)
    middle = _nearest(frequency, midband, 0.07)
    effective = (1 / (2j * np.pi * frequency[middle] * output[middle])).real
    ratio = (outp[middle] - inn[middle]) / inn[middle]
    if not gain > 10 or not effective > 0:
        raise ParameterError(f"the OTA's open-loop gain is {gain:.3g} and C_eff {effective:.3g} F, so it is not working")
    if not ratio.real > 0 or abs(ratio.imag) > imaginary * abs(ratio.real):
        raise ParameterError(f"the current balance at INN gives C_INPUT / C1 = {ratio:.4g} at {frequency[middle]:.4g} Hz, "
                             "not a real positive ratio")

    feedback = effective / (1 + (1 + ratio.real) / gain)
    return {"gain": gain, "effective": effective, "corner": corner, "upper": upper, "feedback": feedback,
            "input": ratio.real * feedback}


def upper_corner(frequency, gain):
    """Frequency above the peak of a band-pass magnitude where it falls 3 dB below the peak."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, float)
    if len(frequency) < 3 or len(gain) != len(frequency) or not np.all(np.isfinite(gain)) or np.any(np.diff(frequency) <= 0):
        raise ParameterError("the charge gain is missing, not finite or not on a rising sweep")
    peak = int(np.argmax(gain))
    if not gain[peak] > 0 or peak == len(gain) - 1:
        raise ParameterError("the charge gain has no peak within the sweep")
    level = gain[peak] / np.sqrt(2)
    above = np.flatnonzero(gain[peak:] < level)
    if not len(above):
        raise ParameterError("the charge gain has no upper -3 dB corner within the sweep")
    index = peak + above[0] - 1
    return float(np.exp(np.interp(np.log(level), np.log(gain[index:index + 2])[::-1], np.log(frequency[index:index + 2])[::-1])))


def output_bound(charge, output, share=0.9, step=0.01):
    """Output level where the incremental charge gain falls below share of its small-signal value.

    charge and output run from the start of one ramp, either sign. The incremental gain is
    taken over charge steps of the given share of the ramp, and its largest value is the
    small-signal gain, since the output lags the charge for a while at the start.
    """
    charge, output = np.asarray(charge, float), np.asarray(output, float)
    if len(charge) < 10 or len(charge) != len(output) or not np.all(np.isfinite(charge)) or not np.all(np.isfinite(output)):
        raise ParameterError("the ramp is missing, short or not finite")
    sign = np.sign(charge[-1])
    charge, output = charge * sign, output * sign
    if not charge[-1] > 0 or np.any(np.diff(charge) < 0):
        raise ParameterError("the ramp's charge does not grow in one direction")

    grid = np.arange(0, 1 + step / 2, step) * charge[-1]
    level = np.interp(grid, charge, output) - np.interp(0, charge, output)
    incremental = np.diff(level) / np.diff(grid)
    middle = (level[1:] + level[:-1]) / 2
    top = int(np.argmax(incremental))
    if not incremental[top] > 0:
        raise ParameterError("the output does not follow the charge")

    low = np.flatnonzero(incremental[top:] < share * incremental[top])
    if not len(low):
        raise ParameterError(f"the output reaches {middle[-1]:.3g} V without its gain falling to {share:.0%}")
    index = top + low[0]
    fraction = (incremental[index - 1] - share * incremental[top]) / (incremental[index - 1] - incremental[index])
    return middle[index - 1] + fraction * (middle[index] - middle[index - 1])


def cell_capacitance(frequency, current):
    """Capacitance of one side from the AC current into it per volt, Im(I) / omega."""
    capacitance = np.imag(current) / (2 * np.pi * frequency)
    if not np.isfinite(current) or not capacitance > 0:
        raise ParameterError(f"the cell takes {current:.4g} A per volt at {frequency:.4g} Hz, not a capacitive current")
    return float(capacitance)


def leakage(capacitance, start, end, duration, expected, tolerance=0.2):
    """Differential leakage of a cell holding a positive level, positive when the level falls.

    The level must first be within tolerance of the expected one, or the cell never held it.
    """
    if not capacitance > 0 or not duration > 0 or not expected > 0:
        raise ParameterError("the leakage needs a positive capacitance, time and level")
    if not all(np.isfinite([start, end])) or abs(start / expected - 1) > tolerance:
        raise ParameterError(f"the cell holds {start * 1e3:.4g} mV, not the {expected * 1e3:.4g} mV it was given")
    return capacitance * (start - end) / duration


def latch_polynomial(step, output, points=9):
    """Least-squares G1, G2, G3 and an offset of output = offset + G1 x + G2 x^2 + G3 x^3."""
    step, output = np.asarray(step, float), np.asarray(output, float)
    if len(step) != len(output) or len(np.unique(step)) < points:
        raise ParameterError(f"the latch fit needs {points} distinct steps or more, with an output each")
    if not np.all(np.isfinite(output)) or not (step.min() < 0 < step.max()):
        raise ParameterError("the latch steps must be finite and take both signs")
    matrix = np.stack([np.ones_like(step), step, step ** 2, step ** 3], axis=1)
    offset, g1, g2, g3 = np.linalg.lstsq(matrix, output, rcond=None)[0]
    residual = np.max(np.abs(matrix @ [offset, g1, g2, g3] - output))
    return {"g1": g1, "g2": g2, "g3": g3, "offset": offset, "residual": residual}


def wake_time(time, lines, release, share=0.1, moved=0.05, tail=0.2e-6):
    """Time from the release until the last of the lines stays within share of its final value.

    The final value is each line's last sample. A line that moved less than the given
    voltage from its level at the release, or was still outside its band within tail of
    the end, fails.
    """
    time = np.asarray(time, float)
    if not lines or not time[0] <= release < time[-1] - tail:
        raise ParameterError("the wake-up record is empty or ends too soon after the release")
    latest = release
    for name, values in lines.items():
        values = np.asarray(values, float)
        if len(values) != len(time) or not np.all(np.isfinite(values)):
            raise ParameterError(f"{name} is missing or not finite")
        final, start = values[-1], np.interp(release, time, values)
        if abs(final - start) < moved:
            raise ParameterError(f"{name} moved {abs(final - start) * 1e3:.3g} mV after the release, so the bias is not working")
        outside = np.flatnonzero((np.abs(values - final) > share * abs(final)) & (time >= release))
        if not len(outside):
            continue
        settled = time[min(outside[-1] + 1, len(time) - 1)]
        if settled > time[-1] - tail:
            raise ParameterError(f"{name} is still settling at the end of the record")
        latest = max(latest, settled)
    return latest - release


MODEL_LINE = re.compile(r"^\s*(transfer|gain_mv_fc|misses)\b.*$", re.M)


def read_model(text, points=17, span=20.0):
    """gain_mv_fc and the transfer sweep (charge fC, step mV) from the model testbench's output."""
    gains, misses, transfer = [], [], []
    for match in MODEL_LINE.finditer(text):
        words = match[0].replace("=", " ").split()
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ParameterError(f"the model printed a garbled line: {match[0].strip()}") from None
        expected = 2 if words[0] == "transfer" else 1
        if len(values) != expected or not np.all(np.isfinite(values)):
            raise ParameterError(f"the model printed a garbled line: {match[0].strip()}")
        {"transfer": transfer, "gain_mv_fc": gains, "misses": misses}[words[0]].append(values if expected == 2 else values[0])

    if len(gains) != 1:
        raise ParameterError("the model printed no gain_mv_fc" if not gains else "the model printed gain_mv_fc twice")
    if misses != [0]:
        raise ParameterError(f"the model's controller reported misses: {misses or 'no count'}")
    transfer = np.array(transfer)
    if len(transfer) != points or not np.isclose(transfer[0, 0], -span) or not np.isclose(transfer[-1, 0], span):
        raise ParameterError(f"the model's sweep has {len(transfer)} points, not {points} over +-{span:g} fC")
    return gains[0], transfer[:, 0], transfer[:, 1]


def nonlinearity(charge, step):
    """Largest residual from the least-squares line, as a share (%) of the line's range."""
    charge, step = np.asarray(charge, float), np.asarray(step, float)
    if len(charge) != len(step) or len(np.unique(charge)) < 3 or not np.all(np.isfinite(step)):
        raise ParameterError("the nonlinearity needs three or more distinct charges, each with a step")
    slope, offset = np.polyfit(charge, step, 1)
    line = slope * charge + offset
    span = line.max() - line.min()
    if not span > 0:
        raise ParameterError("the transfer line is flat")
    return 100 * np.max(np.abs(step - line)) / span


def gain_error(model, transistor):
    """Model gain error against the transistors, %.

    A transistor gain of the wrong sign is a live re-read that disagrees with the model, so it
    gives an error (200% for an exact flip); only a zero or missing one gives none.
    """
    if not np.isfinite(transistor) or transistor == 0 or not np.isfinite(model):
        raise ParameterError(f"no gain error from a model gain of {model} and a transistor gain of {transistor}")
    return 100 * abs(model - transistor) / abs(transistor)
