"""Edge-sampler votes of the phase loop"""

from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from model.link import RANDOM_JITTER, UI
from sim import measure

MID_TRIM = 16
TRIM_CODES = 32


@dataclass
class Boundaries:
    """The boundary after every bit of every burst, seen by the edge sampler at the mid trim.

    offsets[j] is the crossing of the boundary after bit j minus the edge sample that
    follows bit j's sampling edge by the ck90 spacing, in seconds. It is NaN where the two
    bits are equal or bit j has no sampling edge. runs[j] is the run of identical bits that
    ends with bit j.
    """
    bits: list
    offsets: list
    runs: list
    spacing: float
    threshold: float
    ui: float = UI

    def __post_init__(self):
        if not len(self.bits) == len(self.offsets) == len(self.runs) > 0:
            raise ValueError("every burst needs its bits, offsets and runs")
        for bits, offsets, runs in zip(self.bits, self.offsets, self.runs):
            if not len(bits) == len(offsets) == len(runs) > 1:
                raise ValueError("a burst needs matching bits, offsets and runs, two bits or more")
            if any(bit not in (0, 1) for bit in bits):
                raise ValueError("bits must be 0 or 1")
            if any(run < 1 for run in runs):
                raise ValueError("a run holds at least one bit")

    def counted(self):
        """Offsets of the boundaries that the logic votes on: bits differ after a one-bit run."""
        chosen = []
        for bits, offsets, runs in zip(self.bits, self.offsets, self.runs):
            for index in range(len(bits) - 1):
                if bits[index] != bits[index + 1] and runs[index] == 1 and np.isfinite(offsets[index]):
                    chosen.append(offsets[index])
        return np.array(chosen)


def runs_of(bits):
    """Length of the run that ends with each bit."""
    runs = []
    for index, bit in enumerate(bits):
        runs.append(runs[-1] + 1 if index and bits[index - 1] == bit else 1)
    return runs


def boundary_crossing(t, v, threshold, begin, end):
    """Crossing of the threshold between two bit centres, the one nearest their middle."""
    inside = (t >= begin) & (t <= end)
    try:
        times = measure.crossings(t[inside], v[inside], threshold)
    except ValueError:
        return np.nan
    middle = (begin + end) / 2
    return float(times[np.argmin(np.abs(times - middle))])


def boundaries(t, v, samples, starts, bursts, spacing, threshold, ui=UI):
    """Every bit's boundary offset against its edge sample.

    t and v are the waveform at the sampler inputs, samples the sampling edges, starts the
    start of every bit at the sampler inputs and bursts the bits of each burst in order.
    The edge sample of bit j is e_j = s_j + spacing, where s_j is the sampling edge inside
    bit j, and the offset is c_j - e_j, where c_j is the crossing of the threshold between
    the centres of bits j and j + 1.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    samples = np.sort(np.asarray(samples, dtype=float))
    starts = np.asarray(starts, dtype=float)
    total = sum(len(bits) for bits in bursts)
    if starts.size != total:
        raise ValueError(f"{starts.size} bit starts against {total} bits")

    offsets, first = [], 0
    for bits in bursts:
        burst_offsets = []
        for index in range(len(bits)):
            start = starts[first + index]
            inside = samples[(samples >= start) & (samples < start + ui)]
            if index + 1 == len(bits) or bits[index] == bits[index + 1] or inside.size == 0:
                burst_offsets.append(np.nan)
                continue
            sample = inside[np.argmin(np.abs(inside - start - ui / 2))]
            crossing = boundary_crossing(t, v, threshold, start + ui / 2, starts[first + index + 1] + ui / 2)
            burst_offsets.append(crossing - (sample + spacing))
        offsets.append(burst_offsets)
        first += len(bits)
    return Boundaries(bits=[list(bits) for bits in bursts], offsets=offsets,
                      runs=[runs_of(list(bits)) for bits in bursts], spacing=spacing, threshold=threshold, ui=ui)


def from_prediction(prediction, schedule, spacing, threshold):
    """Boundaries of the model's lane prediction (model.link.predict_lane)."""
    bursts = [list(burst["bits"]) for burst in schedule["bursts"]]
    return boundaries(prediction["t"], prediction["v"], prediction["sample_times"], prediction["starts"],
                      bursts, spacing, threshold, schedule["ui"])


def linear_trim(step, codes=TRIM_CODES):
    """Delay of every trim code for a trim of equal steps, zero at code 0."""
    return step * np.arange(codes)


def balance(offsets, delays, jitter=RANDOM_JITTER):
    """Expected late minus early votes a counted boundary at each trim code.

    At code k the edge sample moves by d_k - d_16, and a crossing before it (c - e < d_k - d_16
    plus the jitter) votes late, so P(late) = Phi((d_k - d_16 - offset) / sigma).
    """
    offsets = np.asarray(offsets, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if offsets.size == 0:
        raise ValueError("no counted boundary")
    shift = delays - delays[MID_TRIM]
    late = norm.cdf((shift[:, None] - offsets[None, :]) / jitter)
    return (2 * late - 1).mean(axis=1)


def balance_point(offsets, delays, jitter=RANDOM_JITTER):
    """Trim code, fractional, at which late and early votes balance."""
    expected = balance(offsets, delays, jitter)
    if np.any(np.diff(expected) < 0):
        raise ValueError("the trim delays do not rise with code")
    if expected[0] >= 0:
        return 0.0
    if expected[-1] <= 0:
        return float(len(expected) - 1)
    above = int(np.argmax(expected > 0))
    low, high = expected[above - 1], expected[above]
    return above - 1 + float(-low / (high - low))
