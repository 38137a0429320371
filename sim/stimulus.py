"""Burst stimulus for the benches"""

import numbers

UI = 125e-12
TAIL = 10e-3
BACK_TERMINATION = 50.0

# Edges are given as 20-80 % times, as limiting-amplifier data sheets quote them. The PWL ramps
# are linear, so each ramp runs from 0 to 100 % in EDGE / 0.6 and crosses 50 % at the bit boundary.
EDGE = 25e-12
RAMP_PER_EDGE = 1 / 0.6

PREAMBLE = (1, 0, 1, 0, 1, 0, 1, 0)
PAYLOAD_BITS = 56
GAP_UI = 16
STEP_UI = 0.5
LEAD_IN = 1e-9


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits; the state holds the last seven bits, newest in bit 0."""
    if not isinstance(state, int) or not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 seed must be 1 to 127, not {state!r}")
    if not isinstance(count, int) or count < 0:
        raise ValueError(f"bit count must be a whole number of at least 0, not {count!r}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def ramp(edge=EDGE):
    """Full 0-100 % length of a linear edge with the given 20-80 % time."""
    return edge * RAMP_PER_EDGE


def schedule(bursts=2, lead_in=LEAD_IN, gap=GAP_UI, step=STEP_UI, ui=UI, seed=0x7F, edge=EDGE):
    """Bursts of preamble and PRBS7 after an idle lead-in, each later one after a gap plus a step.

    The lead-in is in seconds, the gap and step in UI. A burst's start is the leading 50 %
    crossing of its first bit at the driver, and "end" is the trailing boundary of the last bit.
    """
    if not isinstance(bursts, int) or bursts < 1:
        raise ValueError(f"burst count must be at least 1, not {bursts!r}")
    if ui <= 0:
        raise ValueError(f"UI must be positive, not {ui!r}")
    if gap < 0:
        raise ValueError(f"gap must not be negative, not {gap!r}")
    if gap + step < 0:
        raise ValueError(f"a step of {step} UI would overlap the bursts across a {gap} UI gap")
    if ramp(edge) >= ui:
        raise ValueError(f"edges of {edge!r} s (20-80 %) do not fit in a {ui!r} s UI")
    if lead_in < ramp(edge) / 2:
        raise ValueError(f"lead-in of {lead_in!r} s is shorter than half an edge")

    payload = prbs7(PAYLOAD_BITS * bursts, seed)
    result = []
    start = lead_in
    for index in range(bursts):
        bits = list(PREAMBLE) + payload[index * PAYLOAD_BITS:(index + 1) * PAYLOAD_BITS]
        result.append({"start": start, "bits": bits})
        start += (len(bits) + gap + step) * ui
    last = result[-1]
    return {"bursts": result, "end": last["start"] + len(last["bits"]) * ui, "ui": ui}


def corner_points(plan, edge=EDGE):
    """Corner points (time, logic level 0 to 1) of the data, idle at 0 around every burst."""
    half = ramp(edge) / 2
    points = [(0.0, 0)]
    level = 0
    for burst in plan["bursts"]:
        # Close every burst at idle, so a trailing 1 falls at the burst's end
        for index, bit in enumerate(list(burst["bits"]) + [0]):
            if bit not in (0, 1):
                raise ValueError(f"bit {bit!r} is neither 0 nor 1")
            if bit != level:
                boundary = burst["start"] + index * plan["ui"]
                if boundary - half < points[-1][0]:
                    raise ValueError(f"edge at {boundary!r} s overlaps the previous one")
                points.append((boundary - half, level))
                points.append((boundary + half, bit))
                level = bit
    return points


def _pwl(points, low, high, per_line=6):
    pairs = [f"{time * 1e12:.4f}p {low + (high - low) * level:.6g}" for time, level in points]
    rows = [" ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return "PWL(" + "\n+ ".join(rows) + ")"


def _driver(name, outp, outn, vterm, points, tail, supply):
    lines = [f"* {name}: CML driver, {BACK_TERMINATION:g} ohm a side to {vterm}"]
    if supply is not None:
        lines.append(f"V{name}term {vterm} 0 {supply}")
    lines += [f"R{name}p {vterm} {outp} {BACK_TERMINATION:g}",
              f"R{name}n {vterm} {outn} {BACK_TERMINATION:g}",
              f"I{name}p {outp} 0 {_pwl(points, tail, 0.0)}",
              f"I{name}n {outn} 0 {_pwl(points, 0.0, tail)}"]
    return lines


def driver_lines(name, outp, outn, vterm, plan, tail=TAIL, edge=EDGE, supply=None):
    """SPICE lines for the limiting amplifier sending a burst schedule.

    A logic 1 steers the tail to the outn side, so outp is high. With supply set (for example
    "{vdd}"), a source for vterm is added as well.
    """
    return _driver(name, outp, outn, vterm, corner_points(plan, edge), tail, supply)


def pulse_lines(name, outp, outn, vterm, start, width=UI, tail=TAIL, edge=EDGE, supply=None):
    """SPICE lines for the same driver sending a single 1 from idle, width between 50 % points."""
    if width < ramp(edge):
        raise ValueError(f"pulse of {width!r} s is shorter than one edge")
    if start < ramp(edge) / 2:
        raise ValueError(f"pulse start {start!r} s leaves no room for its leading edge")
    plan = {"bursts": [{"start": start, "bits": [1]}], "end": start + width, "ui": width}
    return _driver(name, outp, outn, vterm, corner_points(plan, edge), tail, supply)


def ramp_points(initial, times, levels, edge):
    """Corner points of a wave held at initial from time 0, then ramped to each level over edge.

    Each ramp is centred on its time. A level equal to the one before adds no point.
    """
    if len(times) != len(levels):
        raise ValueError(f"{len(levels)} levels against {len(times)} times")
    if not edge > 0:
        raise ValueError(f"edge must be positive, not {edge!r}")
    points = [(0.0, initial)]
    for time, level in zip(times, levels):
        if level == points[-1][1]:
            continue
        if time - edge / 2 <= points[-1][0]:
            raise ValueError(f"ramp at {time!r} s overlaps the point at {points[-1][0]!r} s")
        points.append((time - edge / 2, points[-1][1]))
        points.append((time + edge / 2, level))
    return points


def pwl_text(points, parameter=None):
    """PWL pairs on one line, levels in volts or as multiples of a deck parameter such as vdd."""
    for point in points:
        if len(point) != 2 or not all(isinstance(number, numbers.Real) for number in point):
            raise ValueError(f"PWL point {point!r} is not a time and a level")
    if parameter is None:
        return " ".join(f"{time * 1e12:.4f}p {level:.6g}" for time, level in points)
    return " ".join(f"{time * 1e12:.4f}p {{{parameter}*{level:.6g}}}" for time, level in points)


def clock_pwl(first, changes, period, edge, start_high=False):
    """PWL text of a square wave between 0 and {vdd}, its first change centred on first."""
    if not isinstance(changes, int) or changes < 1:
        raise ValueError(f"change count must be a whole number of at least 1, not {changes!r}")
    if not 0 < edge < period / 2:
        raise ValueError(f"edges of {edge!r} s do not fit in half of a {period!r} s period")
    level = 1 if start_high else 0
    times = [first + index * period / 2 for index in range(changes)]
    levels = [(level + index + 1) % 2 for index in range(changes)]
    return pwl_text(ramp_points(level, times, levels, edge), "vdd")


def inverter_pair(name, source, out, first, second):
    """Two ASAP7 inverters in series, buffering an ideal source the way a real driver would.

    first and second give the nmos and pmos fin counts of each stage.
    """
    for stage in (first, second):
        if len(stage) != 2 or not all(isinstance(fins, numbers.Integral) and fins > 0 for fins in stage):
            raise ValueError(f"stage fins {stage!r} must be two whole numbers of at least 1")
    middle = f"{name}_m"
    return "\n".join([
        f"N{name}n1 {middle} {source} 0 0 nmos_rvt l=20n nfin={first[0]}",
        f"N{name}p1 {middle} {source} vdd vdd pmos_rvt l=20n nfin={first[1]}",
        f"N{name}n2 {out} {middle} 0 0 nmos_rvt l=20n nfin={second[0]}",
        f"N{name}p2 {out} {middle} vdd vdd pmos_rvt l=20n nfin={second[1]}",
    ])
