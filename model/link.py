"""Peak-distortion link model"""

from dataclasses import dataclass, field

import numpy as np
from scipy.special import erfc
from scipy.stats import norm

from sim import measure

UI = 125e-12
TARGET_FREQUENCY = 4e9
RUN_BITS = 24
RANDOM_JITTER = 1e-12
ERROR_RATE = 1e-12
FREQUENCY_ERROR = 0.004
LONGEST_RUN = 7
PREAMBLE = 8
FIRST_JUDGED = 4
GRID_STEP = 0.5e-12


def q_factor(rate=ERROR_RATE):
    """Gaussian tail factor for a one-sided error rate."""
    if not 0 < rate < 0.5:
        raise ValueError(f"error rate must lie in (0, 0.5), got {rate}")
    return float(norm.isf(rate))


@dataclass
class PulseResponse:
    """Response at the sampler inputs (dp - dn) to one 1 of one UI from idle 0.

    tau is the time since the bit's leading 50 % point at the driver, and values
    are the differential voltage minus the idle level.
    """
    tau: np.ndarray
    values: np.ndarray
    idle: float
    ui: float = UI

    def __post_init__(self):
        self.tau = np.asarray(self.tau, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.tau.ndim != 1 or self.tau.shape != self.values.shape or self.tau.size < 4:
            raise ValueError("pulse response needs matching 1-D tau and values of at least 4 points")
        if not (np.all(np.isfinite(self.tau)) and np.all(np.isfinite(self.values))):
            raise ValueError("pulse response contains NaN or infinite values")
        if np.any(np.diff(self.tau) <= 0):
            raise ValueError("pulse response times must rise strictly")
        if not np.isfinite(self.idle):
            raise ValueError(f"idle level must be finite, got {self.idle}")
        if self.ui <= 0:
            raise ValueError(f"UI must be positive, got {self.ui}")
        if self.values.max() <= 0:
            raise ValueError("pulse response never rises above the idle level")

    def at(self, tau):
        """Response at any time, zero outside the stored window."""
        return np.interp(tau, self.tau, self.values, left=0.0, right=0.0)

    def peak_time(self):
        return float(self.tau[int(np.argmax(self.values))])

    def cursors(self, tau):
        """Contributions at time tau of bits k UI earlier (k > 0) and later (k < 0), keyed by k."""
        first = int(np.floor((tau - self.tau[-1]) / self.ui))
        last = int(np.ceil((tau - self.tau[0]) / self.ui))
        ks = np.arange(first, last + 1)
        return ks, self.at(tau + ks * self.ui)


@dataclass
class DelayTable:
    """Clock-path delay from a crossing at the cml2cmos input to the next sampling edge.

    rising[n - 1] and falling[n - 1] hold the delay in seconds after a run of n identical
    bits, n = 1 to 7. Longer runs take the last entry.
    """
    rising: np.ndarray
    falling: np.ndarray
    counts: dict = field(default_factory=dict)

    def __post_init__(self):
        for name in ("rising", "falling"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (LONGEST_RUN,):
                raise ValueError(f"{name} delays need {LONGEST_RUN} entries, got shape {values.shape}")
            if not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise ValueError(f"{name} delays must be positive and finite")
            setattr(self, name, values)

    def delay(self, run, rising):
        if run < 1:
            raise ValueError(f"a run has at least one bit, got {run}")
        table = self.rising if rising else self.falling
        return float(table[min(int(run), LONGEST_RUN) - 1])

    def all(self):
        return np.concatenate([self.rising, self.falling])

    def spread(self):
        return float(np.ptp(self.all()))

    def mean(self):
        return float(np.mean(self.all()))

    def shifted(self, shift):
        """The same table with every delay moved by shift seconds, as a phase trim moves it."""
        return DelayTable(self.rising + shift, self.falling + shift, dict(self.counts))


# Superposition

def bit_sequence(schedule):
    """Driver start time and value of every bit of every burst."""
    try:
        bursts = schedule["bursts"]
        ui = schedule["ui"]
    except (KeyError, TypeError):
        raise ValueError("schedule must hold bursts and ui") from None
    if not bursts:
        raise ValueError("schedule has no burst")
    times, bits = [], []
    for burst in bursts:
        values = list(burst["bits"])
        if any(bit not in (0, 1) for bit in values):
            raise ValueError("bits must be 0 or 1")
        times.append(burst["start"] + ui * np.arange(len(values)))
        bits.append(np.asarray(values, dtype=int))
    return np.concatenate(times), np.concatenate(bits)


def waveform(pulse, bit_times, bits, t):
    """Idle level plus one pulse response for every 1 sent."""
    bit_times = np.asarray(bit_times, dtype=float)
    bits = np.asarray(bits)
    if bit_times.shape != bits.shape:
        raise ValueError(f"{bits.size} bits against {bit_times.size} bit times")
    v = np.full(np.shape(t), pulse.idle, dtype=float)
    for start in bit_times[bits == 1]:
        v += pulse.at(t - start)
    return v


def transitions(schedule):
    """Every transition sent: driver time, +1 rising or -1 falling, and the run before it.

    Idle before a burst and in a gap counts as a run longer than any table entry.
    """
    ui = schedule["ui"]
    result = []
    level, run, last_end = 0, 10 ** 6, None
    for burst in schedule["bursts"]:
        if last_end is not None and burst["start"] > last_end + ui / 2:
            if level == 1:
                result.append((last_end, -1, run))
                level = 0
            run = 10 ** 6
        for index, bit in enumerate(list(burst["bits"])):
            if bit != level:
                result.append((burst["start"] + index * ui, 1 if bit else -1, run))
                level, run = bit, 1
            else:
                run += 1
        last_end = burst["start"] + len(burst["bits"]) * ui
    if level == 1:
        result.append((last_end, -1, run))
    return result


# Oscillator phase

def sample_times(crossings, directions, runs, table, half_period, stop):
    """Sampling edges: each crossing restarts the ring at crossing + delay, then every half period.

    A stream runs until half a half-period before the next crossing's realigned edge,
    the last one until stop.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size == 0:
        raise ValueError("no crossing to realign the ring")
    if np.any(np.diff(crossings) <= 0):
        raise ValueError("crossings must rise strictly")
    if len(directions) != crossings.size or len(runs) != crossings.size:
        raise ValueError("every crossing needs a direction and a run")
    if not half_period > 0:
        raise ValueError(f"half period must be positive, got {half_period}")
    starts = np.array([crossing + table.delay(run, direction > 0)
                       for crossing, direction, run in zip(crossings, directions, runs)])
    samples = []
    for index, start in enumerate(starts):
        end = starts[index + 1] - half_period / 2 if index + 1 < starts.size else stop
        count = max(int(np.floor((end - start) / half_period)) + 1, 0)
        samples.append(start + half_period * np.arange(count))
        if count and samples[-1][-1] >= end:
            samples[-1] = samples[-1][:-1]
    return np.concatenate(samples)


def match_crossings(t, v, threshold, sent, delay, ui):
    """Crossings of threshold paired with the sent transition nearest each, same direction."""
    found = []
    for direction in (1, -1):
        try:
            times = measure.crossings(t, v, threshold, direction)
        except ValueError:
            continue
        candidates = [(time, run) for time, sense, run in sent if sense == direction]
        if not candidates:
            continue
        sent_times = np.array([time for time, _ in candidates]) + delay
        for time in times:
            index = int(np.argmin(np.abs(sent_times - time)))
            if abs(sent_times[index] - time) < ui / 2:
                found.append((time, direction, candidates[index][1]))
            else:
                raise ValueError(f"crossing at {time:.4g} s matches no sent transition")
    if not found:
        raise ValueError("no crossing of the threshold")
    found.sort()
    return (np.array([item[0] for item in found]), [item[1] for item in found],
            [item[2] for item in found])


def predict_lane(blocks, schedule, code, frequency_error=None, trim_shift=0.0):
    """Model of the lane run: eye and sampling margin of each burst, worst of both.

    trim_shift moves every clock-path delay, as the phase trim does against its mid code.
    """
    ui = schedule["ui"]
    pulse = blocks.pulse
    bit_times, bits = bit_sequence(schedule)

    # Build the waveform at the sampler inputs
    stop = schedule["end"] + pulse.tau[-1]
    t = np.arange(0.0, stop, GRID_STEP)
    v = waveform(pulse, bit_times, bits, t)
    starts = bit_times + measure.align_delay(t, v, bit_times, bits, ui)
    delay = starts[0] - bit_times[0]

    # Place the sampling edges
    if frequency_error is None:
        frequency = float(blocks.ring.frequency(code))
    else:
        frequency = TARGET_FREQUENCY * (1 + frequency_error)
    if not frequency > 0:
        raise ValueError(f"ring frequency at code {code} is {frequency}")
    crossings, directions, runs = match_crossings(t, v, blocks.c2c_offset, transitions(schedule),
                                                  delay, ui)
    samples = sample_times(crossings, directions, runs, blocks.delay.shifted(trim_shift), 1 / (2 * frequency),
                           schedule["end"] + delay + ui)

    # Judge each burst
    results, begin = [], 0
    for burst in schedule["bursts"]:
        end = begin + len(burst["bits"])
        prbs = slice(begin + PREAMBLE, end)
        eye = measure.inner_eye(t, v, starts[prbs], bits[prbs], ui)
        judged = starts[begin + FIRST_JUDGED:end]
        inside = (samples >= judged[0]) & (samples < judged[-1] + ui)
        margin, _ = measure.sampling_margin(samples[inside], judged, ui, eye)
        results.append({"eye": eye, "margin_ui": margin, "samples": samples[inside]})
        begin = end
    return {
        "eye_height_v": min(result["eye"]["height"] for result in results),
        "eye_width_ui": min(result["eye"]["width_ui"] for result in results),
        "margin_ui": min(result["margin_ui"] for result in results),
        "bursts": results,
        "sample_times": samples,
        "t": t,
        "v": v,
        "starts": starts,
        "frequency": frequency,
    }


# Peak distortion

def worst_levels(pulse, tau, fixed=None):
    """Lowest level of a 1 and highest level of a 0 at time tau of bit 0 over every pattern.

    fixed maps cursor offsets k (bit k UI earlier) to a value held for every pattern.
    """
    fixed = dict(fixed or {})
    ks, cursors = pulse.cursors(tau)
    free = np.ones(ks.size, dtype=bool)
    held = np.zeros(ks.size)
    for k, bit in fixed.items():
        if bit not in (0, 1):
            raise ValueError(f"fixed bit {bit!r} is neither 0 nor 1")
        where = ks == k
        free &= ~where
        held[where] = bit * cursors[where]
    main = cursors[ks == 0].sum()
    others = ~(ks == 0)
    base = pulse.idle + held[others].sum()
    low = base + np.minimum(cursors[others & free], 0.0).sum()
    high = base + np.maximum(cursors[others & free], 0.0).sum()
    return low + main, high


def worst_eye(pulse, threshold, step=GRID_STEP):
    """Worst-case inner eye over every pattern: height, and its edges at the threshold.

    The edges are times since the bit's start at the driver, so they share an axis
    with the crossing times below.
    """
    ui = pulse.ui
    centre = pulse.peak_time()
    tau = centre + np.arange(-ui, ui + step / 2, step)
    levels = np.array([worst_levels(pulse, time) for time in tau])
    one_low, zero_high = levels[:, 0], levels[:, 1]
    opening = one_low - zero_high
    peak = int(np.argmax(opening))
    height = float(opening[peak])
    is_open = (one_low > threshold) & (zero_high < threshold)
    if height <= 0 or not is_open[peak]:
        return {"height": height, "left": float(tau[peak]), "right": float(tau[peak]),
                "width_ui": 0.0, "tau": tau, "one_low": one_low, "zero_high": zero_high}
    first = last = peak
    while first > 0 and is_open[first - 1]:
        first -= 1
    while last + 1 < tau.size and is_open[last + 1]:
        last += 1
    if first == 0 or last == tau.size - 1:
        raise ValueError("eye stays open over two UI; the pulse response is too short")

    # Interpolate the edges at the threshold
    def edge(inside, outside):
        a = min(one_low[inside] - threshold, threshold - zero_high[inside])
        b = min(one_low[outside] - threshold, threshold - zero_high[outside])
        return float(tau[inside] + (tau[outside] - tau[inside]) * a / (a - b))

    left, right = edge(first, first - 1), edge(last, last + 1)
    return {"height": height, "left": left, "right": right, "width_ui": (right - left) / ui,
            "tau": tau, "one_low": one_low, "zero_high": zero_high}


def worst_crossings(pulse, threshold, step=GRID_STEP):
    """Earliest and latest crossing of the threshold for a rising and a falling transition.

    Bit 0 follows bit 1 (one UI earlier) of the other value, and every other bit is free.
    The search runs from the centre of bit 1 to the centre of bit 0, and times are since
    bit 0's start at the driver.
    """
    ui = pulse.ui
    centre = pulse.peak_time()
    tau = centre + np.arange(-ui, step / 2, step)
    result = {}
    for name, previous, current in (("rising", 0, 1), ("falling", 1, 0)):
        lows, highs = [], []
        for time in tau:
            ks, cursors = pulse.cursors(time)
            sure = pulse.idle + current * cursors[ks == 0].sum() + previous * cursors[ks == 1].sum()
            free = cursors[(ks != 0) & (ks != 1)]
            lows.append(sure + np.minimum(free, 0.0).sum())
            highs.append(sure + np.maximum(free, 0.0).sum())
        lows, highs = np.array(lows), np.array(highs)

        # Rising edges cross first on the highest waveform, falling ones on the lowest
        sense = 1 if current else -1
        early = highs if current else lows
        late = lows if current else highs
        result[name] = (_crossing(tau, early, threshold, sense, first=True),
                        _crossing(tau, late, threshold, sense, first=False))
    return result


def _crossing(tau, v, threshold, sense, first):
    try:
        times = measure.crossings(tau, v, threshold, sense)
    except ValueError:
        raise ValueError(f"worst-case waveform never crosses {threshold:.4g} V between "
                         "the two bit centres, so the eye is closed") from None
    return float(times[0] if first else times[-1])


def timing_margin(eye, crossings, table, frequency_error=FREQUENCY_ERROR, run=RUN_BITS,
                  jitter=RANDOM_JITTER, rate=ERROR_RATE, ui=UI):
    """Margin of the sampling edge of the last of run identical bits after a transition.

    The edge lies at crossing + delay + (run - 1) half periods with the ring off by
    frequency_error. A slow ring pushes it towards the right eye edge with the latest
    crossing and longest delay, a fast ring towards the left edge with the earliest
    crossing and shortest delay. Random jitter is taken off both as Q times its rms, the
    dual-Dirac combination with the deterministic worst case.
    """
    if not 0 <= frequency_error < 1:
        raise ValueError(f"frequency error must lie in [0, 1), got {frequency_error}")
    if run < 1:
        raise ValueError(f"run must be at least one bit, got {run}")
    if eye["width_ui"] <= 0:
        raise ValueError("worst-case eye is closed")
    jitter_ui = q_factor(rate) * jitter / ui
    margins = {}
    for name, rising in (("rising", True), ("falling", False)):
        early, late = crossings[name]
        delays = table.rising if rising else table.falling
        bits_after = (run - 1) * ui
        slow = late + delays.max() + bits_after / (1 - frequency_error)
        fast = early + delays.min() + bits_after / (1 + frequency_error)
        margins[f"{name}_slow"] = (eye["right"] + bits_after - slow) / ui - jitter_ui
        margins[f"{name}_fast"] = (fast - eye["left"] - bits_after) / ui - jitter_ui
    worst = min(margins, key=margins.get)
    return {"margin_ui": margins[worst], "worst": worst, "margins": margins,
            "jitter_ui": jitter_ui, "q": q_factor(rate)}


def bathtub(eye, jitter=RANDOM_JITTER, ui=UI, points=401):
    """Estimated error rate against sampling phase from the worst-case eye edges."""
    phase = np.linspace(eye["left"] - 0.2 * ui, eye["right"] + 0.2 * ui, points)
    scale = jitter * np.sqrt(2)
    rate = 0.5 * erfc((phase - eye["left"]) / scale) + 0.5 * erfc((eye["right"] - phase) / scale)
    return phase, np.minimum(rate, 0.5)


def plot_bathtub(eye, path, title, jitter=RANDOM_JITTER, ui=UI):
    """Bathtub curve, saved small."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from PIL import Image

    phase, rate = bathtub(eye, jitter, ui)
    centre = (eye["left"] + eye["right"]) / 2
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.semilogy((phase - centre) / ui, np.maximum(rate, 1e-30), color="tab:blue")
    axis.axhline(ERROR_RATE, color="tab:red", linestyle="--", linewidth=1, label="1e-12")
    axis.set_ylim(1e-20, 1)
    axis.set_xlabel("sampling phase from the worst-case eye centre (UI)")
    axis.set_ylabel("estimated error rate")
    axis.set_title(title, fontsize=9)
    axis.legend(loc="upper center", fontsize=8)
    axis.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    Image.open(path).convert("RGB").quantize(colors=64).save(path, optimize=True)
