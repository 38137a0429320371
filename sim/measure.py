"""Lane waveform measurements."""

import numpy as np


def checked_series(name, values, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: expected at least {minimum} values, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or infinite values")
    return array


def checked_times(name, values, minimum=1):
    array = checked_series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name}: values must be strictly increasing")
    return array


def _waveform(t, v, name="v"):
    t = checked_times("t", t, minimum=2)
    v = checked_series(name, v, minimum=2)
    if v.size != t.size:
        raise ValueError(f"{name}: {v.size} values against {t.size} time points")
    return t, v


def _bits(name, values, count):
    array = checked_series(name, values)
    if array.size != count:
        raise ValueError(f"{name}: {array.size} values against {count} bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name}: values must be 0 or 1")
    return array.astype(int)


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: expected a number, got {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name}: expected a finite number, got {value}")
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError(f"{name}: must be positive, got {value}")
    return number


def _nearest(grid, times):
    if grid.size == 1:
        return np.full(times.shape, grid[0])
    right = np.clip(np.searchsorted(grid, times), 1, grid.size - 1)
    left = right - 1
    return np.where(times - grid[left] <= grid[right] - times, grid[left], grid[right])


def _level_crossings(t, v, level):
    above = v > level
    index = np.flatnonzero(above[:-1] != above[1:])
    before = v[index] - level
    after = v[index + 1] - level
    times = t[index] - before * (t[index + 1] - t[index]) / (after - before)
    directions = np.where(above[index + 1], 1, -1)
    return times, directions


def crossings(t, v, level=0.0, direction=0):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _waveform(t, v)
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or +1, got {direction}")
    level = _number("level", level)
    times, directions = _level_crossings(t, v, level)
    if direction:
        times = times[directions == direction]
    if times.size == 0:
        raise ValueError(f"no crossing of {level} V in direction {direction}")
    return times


def edges(t, v, level, direction=+1):
    """Clock edges through level, rising by default."""
    return crossings(t, v, level, direction)


def _match_transitions(times, directions, transition_times, transition_directions, delay, ui):
    offsets = []
    for sense in (1, -1):
        sent = transition_times[transition_directions == sense]
        seen = times[directions == sense]
        if sent.size == 0 or seen.size == 0:
            continue
        shifted = seen - delay
        nearest = _nearest(sent, shifted)
        close = np.abs(shifted - nearest) < ui / 2
        offsets.append(seen[close] - nearest[close])
    return np.concatenate(offsets) if offsets else np.array([])


def align_delay(t, v, bit_times, bits, ui):
    """Delay from the sent bit grid to the differential waveform v."""
    t, v = _waveform(t, v)
    bit_times = checked_times("bit_times", bit_times)
    bits = _bits("bits", bits, bit_times.size)
    ui = _positive("ui", ui)

    # Correlate the pattern at bit centres
    symbols = 2 * bits - 1
    centres = bit_times + ui / 2
    delays = np.arange(-ui / 2, t[-1] - bit_times[0], ui / 16)
    if delays.size == 0:
        raise ValueError("waveform ends before the first bit is sent")
    scores = np.empty(delays.size)
    for index, delay in enumerate(delays):
        inside = (centres + delay >= t[0]) & (centres + delay <= t[-1])
        scores[index] = np.sum(symbols[inside] * np.sign(np.interp(centres[inside] + delay, t, v)))
    best = int(np.argmax(scores))

    # Take the middle of the best plateau
    first = last = best
    while first > 0 and scores[first - 1] == scores[best]:
        first -= 1
    while last + 1 < delays.size and scores[last + 1] == scores[best]:
        last += 1
    delay = (delays[first] + delays[last]) / 2
    inside = (centres + delay >= t[0]) & (centres + delay <= t[-1])
    if not inside.any():
        raise ValueError("no bit centre falls inside the waveform")
    agreement = np.mean(symbols[inside] * np.sign(np.interp(centres[inside] + delay, t, v)) > 0)
    if agreement < 0.75:
        raise ValueError(f"bit pattern not found in the waveform (best agreement {agreement:.2f})")

    # Refine on crossings against sent transitions
    changes = np.flatnonzero(np.diff(bits)) + 1
    transition_times = bit_times[changes]
    transition_directions = np.where(bits[changes] == 1, 1, -1)
    times, directions = _level_crossings(t, v, 0.0)
    for _ in range(2):
        offsets = _match_transitions(times, directions, transition_times,
                                     transition_directions, delay, ui)
        if offsets.size < 4:
            raise ValueError(f"only {offsets.size} crossings match a sent transition, need 4")
        delay = float(np.median(offsets))
    return delay


def _bit_windows(t, starts, ui):
    if starts[0] < t[0] or starts[-1] + ui > t[-1]:
        raise ValueError(f"bits span {starts[0]:.4g} to {starts[-1] + ui:.4g} s, "
                         f"outside the waveform's {t[0]:.4g} to {t[-1]:.4g} s")


def inner_eye(t, v, starts, values, ui, step=0.5e-12):
    """Inner eye of v over the given bits: height, width and centre phase."""
    t, v = _waveform(t, v)
    starts = checked_times("starts", starts)
    values = _bits("values", values, starts.size)
    ui = _positive("ui", ui)
    step = _positive("step", step)
    _bit_windows(t, starts, ui)
    if values.min() == values.max():
        raise ValueError("eye needs bits of both values")

    # Open the eye phase by phase
    # Count the phases rather than use arange, whose float end can add a point at ui itself.
    phase = step * np.arange(int(np.ceil(ui / step - 1e-9)))
    samples = np.interp(starts[:, None] + phase[None, :], t, v)
    opening = samples[values == 1].min(axis=0) - samples[values == 0].max(axis=0)
    peak = int(np.argmax(opening))
    height = float(opening[peak])
    if height <= 0:
        return {"height": height, "width_ui": 0.0, "centre": float(phase[peak]),
                "phase": phase, "opening": opening}
    is_open = opening > 0
    if is_open.all():
        return {"height": height, "width_ui": 1.0, "centre": float(phase[peak]),
                "phase": phase, "opening": opening}

    # Find the open run around the peak, across the UI boundary too
    closed = int(np.flatnonzero(~is_open)[0])
    rolled = np.roll(is_open, -closed)
    position = (peak - closed) % phase.size
    first = last = position
    while rolled[first - 1]:
        first -= 1
    while last + 1 < rolled.size and rolled[last + 1]:
        last += 1
    width = (last - first + 1) * step
    centre = ((closed + (first + last) / 2) * step) % ui
    return {"height": height, "width_ui": width / ui, "centre": centre,
            "phase": phase, "opening": opening}


def judge(sample_times, decisions, starts, values, ui):
    """Per-bit check of sampler decisions against the bits sent."""
    sample_times = checked_times("sample_times", sample_times)
    decisions = _bits("decisions", decisions, sample_times.size)
    starts = checked_times("starts", starts)
    values = _bits("values", values, starts.size)
    ui = _positive("ui", ui)

    # Count samples in each bit
    first = np.searchsorted(sample_times, starts, side="left")
    after = np.searchsorted(sample_times, starts + ui, side="left")
    sampled = after - first
    single = sampled == 1
    decision = np.full(starts.size, -1)
    decision[single] = decisions[first[single]]
    error = ~single | (decision != values)
    return {"sampled": sampled, "decision": decision, "error": error,
            "errors": int(error.sum())}


def centring(sample_times, starts, ui, centre):
    """Worst distance in UI of a sample from its own bit's eye centre, and every distance."""
    sample_times = checked_series("sample_times", sample_times)
    starts = checked_times("starts", starts)
    ui = _positive("ui", ui)
    centre = _number("centre", centre)
    if not 0 <= centre < ui:
        raise ValueError(f"centre must lie in [0, ui), got {centre}")

    # Place each sample in its own bit
    bit = np.searchsorted(starts, sample_times, side="right") - 1
    inside = bit >= 0
    inside[inside] = sample_times[inside] < starts[bit[inside]] + ui
    if not inside.any():
        raise ValueError("no sample falls inside a bit")
    distances = (sample_times[inside] - starts[bit[inside]] - centre) / ui
    return float(np.max(np.abs(distances))), distances


def sampling_margin(sample_times, starts, ui, eye):
    """Worst distance in UI from a sample to the nearer edge of the open eye, and every distance.

    The eye is the one inner_eye gives for the same bits: open for width_ui about its centre.
    A sample outside the open eye has a negative margin.
    """
    if not isinstance(eye, dict) or "width_ui" not in eye or "centre" not in eye:
        raise ValueError("eye must be an inner_eye result with width_ui and centre")
    width = _number("width_ui", eye["width_ui"])
    if not 0 <= width <= 1:
        raise ValueError(f"eye width must lie in [0, 1] UI, got {width}")

    # Subtract each sample's distance from the centre from half the width
    _, distances = centring(sample_times, starts, ui, eye["centre"])
    margins = width / 2 - np.abs(distances)
    return float(margins.min()), margins


def crossing_spread(t, v, starts, ui):
    """Peak-to-peak spread of the zero crossings of v about the bit boundaries."""
    t, v = _waveform(t, v)
    starts = checked_times("starts", starts)
    ui = _positive("ui", ui)

    # Compare each crossing with its nearest boundary
    times, _ = _level_crossings(t, v, 0.0)
    offsets = times - _nearest(starts, times)
    offsets = offsets[np.abs(offsets) <= ui / 2]
    if offsets.size < 2:
        raise ValueError(f"only {offsets.size} crossings near a bit boundary, need 2")
    return float(offsets.max() - offsets.min())


def energy(t, current, voltage, t0, t1):
    """Energy in joules delivered by a supply between t0 and t1."""
    t, current = _waveform(t, current, "current")
    voltage = checked_series("voltage", np.atleast_1d(voltage))
    if voltage.size == 1:
        voltage = np.full(t.size, voltage[0])
    elif voltage.size != t.size:
        raise ValueError(f"voltage: {voltage.size} values against {t.size} time points")
    t0 = _number("t0", t0)
    t1 = _number("t1", t1)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} s must be increasing and inside "
                         f"{t[0]} to {t[-1]} s")

    # Integrate power over the window
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    power = np.interp(times, t, current * voltage)
    return float(np.sum(np.diff(times) * (power[1:] + power[:-1]) / 2))


def prbs_errors_after(errors_per_bit, burst_slices, first):
    """Errors in each burst after its first bits, and their total."""
    errors = checked_series("errors_per_bit", errors_per_bit)
    first = _number("first", first)
    if first < 0 or int(first) != first:
        raise ValueError(f"first must be a whole number of bits, got {first}")
    if len(burst_slices) == 0:
        raise ValueError("no burst given")

    # Count each burst after its head
    counts = []
    for begin, end in burst_slices:
        if not 0 <= begin < end <= errors.size:
            raise ValueError(f"burst ({begin}, {end}) lies outside the {errors.size} bits")
        if end - begin <= first:
            raise ValueError(f"burst ({begin}, {end}) has no bit after the first {first}")
        counts.append(int(np.count_nonzero(errors[begin + int(first):end])))
    return sum(counts), counts


def latency(bit_pad_times, word_times, word_first_bit):
    """Delay from each word's first bit at the pad to the word edge that presents it."""
    pad_times = checked_series("bit_pad_times", bit_pad_times)
    word_times = checked_series("word_times", word_times)
    first_bit = checked_series("word_first_bit", word_first_bit)
    if first_bit.size != word_times.size:
        raise ValueError(f"word_first_bit: {first_bit.size} values against {word_times.size} words")
    if np.any(first_bit != np.round(first_bit)) or first_bit.min() < 0 \
            or first_bit.max() >= pad_times.size:
        raise ValueError(f"word_first_bit must index the {pad_times.size} bits")

    # Subtract pad times
    delays = word_times - pad_times[first_bit.astype(int)]
    if np.any(delays < 0):
        raise ValueError("a word edge comes before its first bit reaches the pad")
    return delays.tolist()


def level_crossings(t, v, level=0.0):
    """Every crossing of level and its direction (+1 rising, -1 falling), empty if there is none."""
    t, v = _waveform(t, v)
    level = _number("level", level)
    return _level_crossings(t, v, level)


def mean_period(edges, minimum=2):
    """Average spacing of a train of edges, from its first and last."""
    if not isinstance(minimum, int) or minimum < 2:
        raise ValueError(f"minimum must be a whole number of at least 2, got {minimum!r}")
    edges = checked_series("edges", edges)
    if edges.size < minimum:
        raise ValueError(f"{edges.size} edges, need at least {minimum}")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be strictly increasing")
    return float((edges[-1] - edges[0]) / (edges.size - 1))


def pulse_widths(t, v, level, polarity=+1):
    """Start and width of every whole pulse of v above level, or below it for polarity -1."""
    if polarity not in (-1, 1):
        raise ValueError(f"polarity must be -1 or +1, got {polarity}")
    times, directions = level_crossings(t, v, level)

    # Pair each leading crossing with the next one
    leading = np.flatnonzero(directions[:-1] == polarity)
    return times[leading], times[leading + 1] - times[leading]


def pulses_starting_in(t, v, level, spans):
    """Widths of the whole pulses of v above level that start inside any of the (start, stop) spans."""
    starts, widths = pulse_widths(t, v, level, +1)
    inside = np.zeros(starts.size, dtype=bool)
    for start, stop in spans:
        inside |= (starts >= start) & (starts <= stop)
    return widths[inside]


def open_time(t, waves, level, start, stop):
    """Time between start and stop during which every wave lies below level."""
    if not t[0] <= start < stop <= t[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the run or is empty")
    cuts = [start, stop]
    for wave in waves:
        times, _ = level_crossings(t, wave, level)
        cuts += list(times[(times > start) & (times < stop)])
    cuts = np.unique(cuts)
    middles = (cuts[:-1] + cuts[1:]) / 2
    closed = np.zeros(middles.size, dtype=bool)
    for wave in waves:
        closed |= np.interp(middles, t, wave) > level
    return float(np.sum(np.diff(cuts)[~closed]))


def open_times(t, waves, level, windows):
    """open_time in each (start, stop) window."""
    if not len(windows):
        raise ValueError("no window to measure the open time in")
    return np.array([open_time(t, waves, level, start, stop) for start, stop in windows])


def narrowest_pulse(t, v, level, after=None):
    """Narrowest pulse of v above or below level among those starting after the given time."""
    after = -np.inf if after is None else _number("after", after)
    widths = []
    for polarity in (1, -1):
        starts, width = pulse_widths(t, v, level, polarity)
        widths.append(width[starts > after])
    widths = np.concatenate(widths)
    if widths.size == 0:
        raise ValueError(f"no whole pulse through {level} V after {after} s")
    return float(widths.min())


def rise_times(t, v, low, high):
    """Time of each rising edge from low to high, such as the 20-80 % time."""
    low = _number("low", low)
    high = _number("high", high)
    if not low < high:
        raise ValueError(f"low level {low} must lie below high level {high}")
    starts = edges(t, v, low, +1)
    ends = edges(t, v, high, +1)

    # Pair each start with the first end after it and before the next start
    following = np.searchsorted(ends, starts, side="right")
    valid = following < ends.size
    valid[:-1] &= ends[np.minimum(following[:-1], ends.size - 1)] < starts[1:]
    if not valid.any():
        raise ValueError(f"no rising edge passes from {low} to {high}")
    return ends[following[valid]] - starts[valid]


def delay_to_next(times, edges):
    """Delay from each time to the first edge after it; NaN where no edge follows."""
    times = checked_series("times", times)
    edges = checked_times("edges", edges)
    following = np.searchsorted(edges, times, side="right")
    delays = np.full(times.size, np.nan)
    found = following < edges.size
    delays[found] = edges[following[found]] - times[found]
    return delays


def delay_from_last(times, edges):
    """Delay to each time from the last edge before it; NaN where no edge comes before."""
    times = checked_series("times", times)
    edges = checked_times("edges", edges)
    previous = np.searchsorted(edges, times, side="left") - 1
    delays = np.full(times.size, np.nan)
    found = previous >= 0
    delays[found] = times[found] - edges[previous[found]]
    return delays


def edge_count_error(edges, start, stop, spacing):
    """Edges after start up to stop, less the count expected at one edge a spacing."""
    edges = checked_series("edges", edges, minimum=0)
    start = _number("start", start)
    stop = _number("stop", stop)
    spacing = _positive("spacing", spacing)
    if not start < stop:
        raise ValueError(f"window {start} to {stop} s must be increasing")
    count = int(np.count_nonzero((edges > start) & (edges <= stop)))
    return count - int(round((stop - start) / spacing))


def wrap_phase(values, reference, period):
    """Values moved by whole periods to lie within half a period of the reference; NaN stays NaN."""
    values = np.asarray(values, dtype=float)
    if values.ndim > 1 or np.any(np.isinf(values)):
        raise ValueError("values must be a 1-D array of finite numbers or NaN")
    reference = _number("reference", reference)
    period = _positive("period", period)
    return reference + (values - reference + period / 2) % period - period / 2


def settled_index(values, target, tolerance):
    """First index from which every value stays within tolerance of the target.

    The target is one number, or one number for each value.
    """
    values = checked_series("values", values)
    target = np.asarray(target, dtype=float)
    if target.ndim > 1 or (target.ndim == 1 and target.size != values.size) \
            or not np.all(np.isfinite(target)):
        raise ValueError(f"target must be one finite number or {values.size} of them")
    tolerance = _positive("tolerance", tolerance)
    outside = np.flatnonzero(np.abs(values - target) > tolerance)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def edge_charge(t, current, edges, before, after):
    """Charge carried by a current around each edge, over windows that lie inside the waveform."""
    t, current = _waveform(t, current, "current")
    edges = checked_series("edges", edges)
    before = _number("before", before)
    after = _number("after", after)
    if before < 0 or after < 0 or before + after <= 0:
        raise ValueError(f"window of {before} s before and {after} s after an edge is empty")

    # Integrate each window that fits, as the energy at 1 V
    charges = [energy(t, current, 1.0, edge - before, edge + after) for edge in edges
               if t[0] <= edge - before and edge + after <= t[-1]]
    if not charges:
        raise ValueError("no edge window lies inside the waveform")
    return np.array(charges)
