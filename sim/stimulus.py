"""Burst stimulus for the benches"""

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
