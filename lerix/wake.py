"""Wake-up time of the channel, judged against its settled write-state level."""

from dataclasses import dataclass

import numpy as np

from lerix.measure import MeasureError
from lerix.spice import SpiceError, read_figures, read_table

COLUMNS = ["time", "vd", "cm", "vbn"]
CONSTANTS = ("release_s", "bx_s", "first_edge_s", "clock_edges", "sample_lead_s", "hold_start_s", "hold_end_s")

# Twice the upper limit of the R.C1 row, so that mismatch samples are covered
TAU_BOUND = 100e-6
FIT_SPAN = 20e-6
BAND_LIMIT = 0.25e-3

VD_TOLERANCE = 1e-3
CM_TOLERANCE = 5e-3
BIAS_FRACTION = 0.9
VD_PULLED = 100e-3
CM_PULLED = 20e-3
CM_WINDOW = 30e-3


@dataclass(frozen=True)
class Timing:
    release: float
    bx: float
    first_edge: float
    clock_edges: int
    lead: float
    hold_start: float
    hold_end: float

    @property
    def clock_end(self):
        """End of the last clocked BX, after which the controller stays in write."""
        return self.first_edge + self.clock_edges * self.bx

    def instants(self, end):
        """Sampling instants, the lead before each clock edge, from the first after the release to end."""
        first = int(np.floor((self.release + self.lead - self.first_edge) / self.bx)) + 1
        last = int(np.floor((end + self.lead - self.first_edge) / self.bx))
        return self.first_edge + np.arange(first, last + 1) * self.bx - self.lead


def read_timing(text):
    """The constants the deck echoes, from its log."""
    figures = read_figures(text, wanted="|".join(CONSTANTS))
    missing = [name for name in CONSTANTS if name not in figures]
    if missing:
        raise SpiceError(f"the log lacks {', '.join(missing)}")
    edges = figures["clock_edges"]
    if edges != round(edges) or edges < 1:
        raise SpiceError(f"clock_edges is {edges:g}, not a count")
    timing = Timing(figures["release_s"], figures["bx_s"], figures["first_edge_s"], int(edges),
                    figures["sample_lead_s"], figures["hold_start_s"], figures["hold_end_s"])
    if not (timing.bx > 0 and 0 <= timing.lead < timing.bx and timing.release <= timing.hold_start < timing.hold_end):
        raise SpiceError(f"the timing constants do not fit together: {timing}")
    return timing


def read_waves(path):
    return read_table(path, COLUMNS)


def window(time, signal, start, stop):
    """The signal on [start, stop], its ends interpolated."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the data ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    return np.interp(np.concatenate([[start], time[inside], [stop]]), time, signal)


def settled_band(time, signal, span=FIT_SPAN, tau=TAU_BOUND):
    """End value and end value plus the drift over tau, between which the settled level lies.

    The slope is fitted over the last span of the data. Any motion left there that is an
    exponential of time constant at most tau ends within the band.
    """
    start = time[-1] - span
    if start < time[0]:
        raise MeasureError(f"the data lasts {time[-1] - time[0]:.4g} s, shorter than the {span:.4g} s fit")
    inside = time >= start
    if np.count_nonzero(inside) < 3 or np.ptp(time[inside]) <= 0:
        raise MeasureError("the fit of the tail has fewer than three time points")
    slope = np.polyfit(time[inside] - time[-1], signal[inside], 1)[0]
    return (signal[-1], signal[-1] + slope * tau)


def worst_distance(values, band):
    """Distance of each value from the farther end of the band."""
    values = np.asarray(values, float)
    return np.maximum(np.abs(values - band[0]), np.abs(values - band[1]))


def last_crossing(time, signal, level):
    """Last instant the signal crosses the level in either direction, interpolated."""
    above = signal > level
    index = np.flatnonzero(above[:-1] != above[1:])
    if not len(index):
        raise MeasureError(f"the signal never crosses {level:.4g}")
    k = index[-1]
    return time[k] + (level - signal[k]) / (signal[k + 1] - signal[k]) * (time[k + 1] - time[k])


def last_out(instants, vd, cm, vd_band, cm_settled):
    """Last sampling instant outside either band, or None."""
    out = (worst_distance(vd, vd_band) > VD_TOLERANCE) | (np.abs(np.asarray(cm) - cm_settled) > CM_TOLERANCE)
    return instants[np.flatnonzero(out)[-1]] if out.any() else None


def measure(timing, waves):
    """Figures of the wake bench, and the reasons wake_us is withheld (none if it is given)."""
    time, vd, cm, vbn = (waves[name] for name in COLUMNS)
    if time[0] > timing.hold_start:
        raise MeasureError(f"the data starts at {time[0]:.4g} s, after the hold at {timing.hold_start:.4g} s")
    if time[-1] - FIT_SPAN < timing.clock_end:
        raise MeasureError(f"the frozen tail ends at {time[-1]:.4g} s, too soon for a {FIT_SPAN:.4g} s fit "
                           f"after the clock stops at {timing.clock_end:.4g} s")

    vd_band = settled_band(time, vd)
    cm_settled = cm[-1]
    t_bias = last_crossing(time, vbn, BIAS_FRACTION * vbn[-1])
    vd_low = window(time, vd, timing.hold_start, timing.hold_end).min()
    cm_high = window(time, cm, timing.hold_start, timing.hold_end).max()

    instants = timing.instants(time[-1])
    t_out = last_out(instants, np.interp(instants, time, vd), np.interp(instants, time, cm), vd_band, cm_settled)

    figures = {
        "vd_band_low_mv": min(vd_band) * 1e3,
        "vd_band_high_mv": max(vd_band) * 1e3,
        "vd_band_mv": abs(vd_band[1] - vd_band[0]) * 1e3,
        "cm_end_mv": cm_settled * 1e3,
        "t_bias_us": (t_bias - timing.release) * 1e6,
        "vd_swing_mv": (min(vd_band) - vd_low) * 1e3,
        "cm_swing_mv": (cm_high - cm_settled) * 1e3,
    }

    # A settled level, pulled back from both imbalances, near VCM at the end, and out at least once
    withheld = []
    if not figures["vd_band_mv"] <= BAND_LIMIT * 1e3:
        withheld.append(f"the tail still moves, so its settled level is known only to "
                        f"{figures['vd_band_mv']:.4g} mV (at most {BAND_LIMIT * 1e3:.4g} mV)")
    if not figures["vd_swing_mv"] > VD_PULLED * 1e3:
        withheld.append(f"the differential output came back by only {figures['vd_swing_mv']:.4g} mV")
    if not figures["cm_swing_mv"] > CM_PULLED * 1e3:
        withheld.append(f"the common mode came back by only {figures['cm_swing_mv']:.4g} mV")
    if not abs(cm_settled) < CM_WINDOW:
        withheld.append(f"the settled common mode is {figures['cm_end_mv']:.4g} mV from VCM")
    if t_out is None:
        withheld.append("no sample was outside its band")
    if not withheld:
        figures["wake_us"] = (max(t_out + timing.bx, t_bias) - timing.release) * 1e6
    return figures, withheld
