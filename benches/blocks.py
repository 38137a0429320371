#!/usr/bin/env python3
"""Block measurements for the model and the lane"""

import concurrent.futures
import dataclasses
import functools
import heapq
import itertools
import multiprocessing
import pathlib
import re
import resource
import string
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import measure as waves, spice, stimulus  # noqa: E402
from model import channel as channels  # noqa: E402
from model.link import DelayTable, PulseResponse, transitions, match_crossings  # noqa: E402
from model.ring import RingCurve  # noqa: E402

CODE_BITS = 10
TRIM_BITS = 5
MID_TRIM = 16
IREF = 320e-6
RESET_RELEASE = 0.1e-9
REPLICA_STOP = 2.4e-9
REPLICA_SETTLE = 0.4e-9
MAX_STEP = "2p"

# Wire load of every local net of the ring, the generator and the samplers
CLOCK_WIRE_CAP = 0.15e-15

# The transients take KLU, which gives the same time points and waveforms as Sparse in less
# time. The operating-point decks keep Sparse, because the lane starts from their reset state.
SOLVER = ".options klu"


def bias_lines(code):
    """Bench sources shared by the replica and lane decks."""
    lines = [
        "* A gigaohm from every node to ground lets the operating point settle the unreset latches.",
        ".options rshunt=1e9 gminsteps=20",
        "* supplies and reference",
        "Vip vdd 0 {vdd}",
        f"Iref 0 iref_src dc {IREF:.4g}",
        "Rref iref_src 0 1Meg",
        "Cref iref_src 0 10f",
        "Rref_series iref_src iref 1k",
        "* reset, released once the bias has settled",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_RELEASE:.4g} {{vdd}} {RESET_RELEASE + 20e-12:.4g} 0)",
        "Rrst rst_src rst 1k",
        f"Vrstb rstb_src 0 pwl(0 0 {RESET_RELEASE:.4g} 0 {RESET_RELEASE + 20e-12:.4g} {{vdd}})",
        "Rrstb rstb_src rstb 1k",
        "* code from the frequency loop",
    ]
    for bit in range(CODE_BITS):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"Vcode{bit} code{bit} 0 {level}")
    return lines


def trim_levels(trim=MID_TRIM):
    """Rail of each phase trim bit at a trim code, trim0 first."""
    if not isinstance(trim, int) or isinstance(trim, bool) or not 0 <= trim < 1 << TRIM_BITS:
        raise ValueError(f"trim code must be a whole number from 0 to {(1 << TRIM_BITS) - 1}, not {trim!r}")
    return ["vdd" if (trim >> bit) & 1 else "vss" for bit in range(TRIM_BITS)]


def trim_lines(trim=MID_TRIM):
    """Phase trim sources of a deck that instantiates the lane top."""
    return ["* phase trim"] + [f"Vtrim{bit} trim{bit} 0 {'{vdd}' if level == 'vdd' else '0'}"
                               for bit, level in enumerate(trim_levels(trim))]


BIAS_INSTANCES = [
    "xbias iref nctle idac_in vdd 0 ibias",
    "xdac " + " ".join(f"code{bit}" for bit in range(CODE_BITS)) + " idac_in vbn vbp vdd 0 idac",
]


def bias_point(header, cells, code, folder):
    """Operating point of the bias block and the DAC alone."""
    lines = ["Bias operating point", header, cells] + bias_lines(code) + BIAS_INSTANCES
    return spice.operating_point("\n".join(lines) + "\n", folder, "bias")


def clock_wires(clock_wire_cap):
    """Instance parameter that sets the ring, generator and sampler wire loads."""
    if not 0 < clock_wire_cap < 10e-15:
        raise ValueError(f"clock wire load of {clock_wire_cap!r} F is not a wire load")
    return f"clock_wire_cap={clock_wire_cap:.4g}"


def reset_state(header, cells, folder, clock_wire_cap=CLOCK_WIRE_CAP):
    """Operating point of the bias and both rings' clock paths under reset, at the first code that converges.

    The replica carries only the clock-pin loads, so the main ring's generator, samplers, demuxes
    and divider are solved beside it (nodes xmain.* and main_div), idling as the line does, for
    the runs that start the main side. Their latches have no reset, and the operating point converges
    only from some starting points. The reset state of the ring and its loads
    hardly depends on the code, so one converged state serves every code, with
    the bias lines taken from each code's own bias operating point.

    The ring is solved on vbn and vbp held at the bias block's operating point, with Newton
    started from the replica's reset state at the typical corner, and the two solutions are
    joined. With the DAC's selector tree in the same deck, Newton from scratch spent over ten
    minutes in gmin and source stepping at ff and failed at codes 1023, 682 and 511.
    """
    folder = pathlib.Path(folder) / "reset_state"
    top = (1 << CODE_BITS) - 1
    typical = typical_reset_guess(cells, folder, clock_wire_cap)
    for code in (2 * top // 3, top // 2, top, top // 3):
        bias = bias_point(header, cells, code, folder / f"bias_{code}")
        held = {net: bias[net] for net in ("vbn", "vbp")}
        body, _ = replica_deck(header, cells, code, clock_wire_cap=clock_wire_cap, held_bias=held)
        body += main_at_reset(clock_wire_cap)
        guess = {node: value for node, value in typical.items() if node not in bias}
        try:
            ring = spice.operating_point(body + nodeset_lines(guess), folder, f"code_{code}")
        except spice.SpiceError:
            print(f"reset state: the replica's operating point failed at code {code}", flush=True)
            continue
        state = dict(bias)
        state.update({node: value for node, value in ring.items() if node not in held})
        return state
    raise RuntimeError("the replica's operating point failed at every code tried")


def typical_reset_guess(cells, folder, clock_wire_cap=CLOCK_WIRE_CAP):
    """The replica under reset at the typical corner, on bias lines held at that corner's values.

    It is only a starting point for Newton at the corner being run; no figure is taken from it.
    """
    header = spice.header("tt")
    top = (1 << CODE_BITS) - 1

    # Try two thirds of full scale first. With the trim cells and the ck90 line, Newton at code 1023
    # spent about 6.8 CPU minutes in gmin and source stepping before it failed, and 682 converged in 8 s.
    for code in (2 * top // 3, top, top // 2):
        bias = bias_point(header, cells, code, pathlib.Path(folder) / f"typical_bias_{code}")
        body, _ = replica_deck(header, cells, code, clock_wire_cap=clock_wire_cap,
                               held_bias={net: bias[net] for net in ("vbn", "vbp")})
        body += main_at_reset(clock_wire_cap)
        try:
            return spice.operating_point(body, pathlib.Path(folder), f"typical_{code}")
        except spice.SpiceError:
            print(f"reset state: the typical replica's operating point failed at code {code}", flush=True)
    raise RuntimeError("the typical replica's operating point failed at every code tried")


def main_at_reset(clock_wire_cap=CLOCK_WIRE_CAP):
    """The main clock path as the line idles (d low, sampler decisions 0), for the reset state."""
    return clock_core() + "\n".join([
        "xmain 0 vdd 0 vdd vbn vbp rst rstb main_div vdd 0 clock_core " + clock_wires(clock_wire_cap),
        "Cload_main_div main_div 0 1f",
    ]) + "\n"


def main_side_nodes(state):
    """The main clock path's nodes of the reset state, named as in a lane instance xlane."""
    nodes = {}
    for node, value in state.items():
        if node == "main_div":
            nodes["wck"] = value
        elif node.startswith("xmain."):
            inner = node[len("xmain."):]
            if inner == "divb":
                nodes["xlane.wckb"] = value
            elif re.fullmatch(r"q[abe]\d", inner):
                nodes[inner] = value
            else:
                nodes["xlane." + inner] = value
    return nodes


def replica_nodes(state):
    """The reset state without the main clock path."""
    return {node: value for node, value in state.items()
            if not node.startswith("xmain.") and node != "main_div"}


node_cards = spice.node_cards


def nodeset_lines(values):
    """Values as .nodeset cards, a starting guess for the operating point only."""
    return node_cards(".nodeset", values)


def initial_lines(values):
    """Values as .ic cards, which hold the nodes during the transient's operating point."""
    return node_cards(".ic", values)


def replica_deck(header, cells, code, stop=REPLICA_STOP, clock_wire_cap=CLOCK_WIRE_CAP, held_bias=None):
    """Replica ring, its loads and its divider at one code, or on bias lines held at given voltages."""
    lines = [f"Replica ring at code {code}", header, cells,
             f".include {ROOT / 'cells' / 'lane.spice'}"]
    lines += bias_lines(code)
    if held_bias is None:
        lines += BIAS_INSTANCES
    else:
        lines += [f"Vheld_{net} {net} 0 {value:.9g}" for net, value in held_bias.items()]
    lines += [
        "xrep vbn vbp rst rstb div vdd 0 replica " + clock_wires(clock_wire_cap),
        "Cload_div div 0 1f",
    ]
    analysis = "\n".join([
        SOLVER,
        ".tran 1p {stop:.4g} 0 {step}".format(stop=stop, step=MAX_STEP),
        ".control",
        "save v(xrep.ck0) v(div)",
        "run",
        "wrdata replica.dat v(xrep.ck0) v(div)",
        ".endc",
        ".end",
    ])
    return "\n".join(lines) + "\n", analysis + "\n"


def replica_period(header, cells, code, folder, vdd, state, clock_wire_cap=CLOCK_WIRE_CAP):
    """Eight ring periods of the replica at one code, with its divider checked."""
    run_folder = pathlib.Path(folder) / f"replica_{code}"
    body, analysis = replica_deck(header, cells, code, clock_wire_cap=clock_wire_cap)
    start = replica_nodes(state)
    start.update(bias_point(header, cells, code, run_folder))
    spice.run(body + initial_lines(start) + analysis, run_folder, "replica")
    data = spice.read_wrdata(run_folder / "replica.dat", ["ck0", "div"])
    t = data["x"]
    try:
        clock = waves.edges(t, data["ck0"], vdd / 2, +1)
        divided = waves.crossings(t, data["div"], vdd / 2, 0)
    except ValueError:
        return None
    clock = clock[clock > REPLICA_SETTLE]
    if len(clock) < 3 or len(divided) < 2:
        return None
    between = np.sum((clock > divided[-2]) & (clock <= divided[-1]))
    if between != 4:
        raise RuntimeError(f"replica divider gave {between} clock edges in a half period at code {code}")
    return 8 * (clock[-1] - clock[0]) / (len(clock) - 1)


# Measurement settings
UI = stimulus.UI
TARGET_FREQUENCY = 4e9
MID_CODE = 512
COARSE_CODES = (256, 512, 768, 1023)
COARSE_STOP = 2.2e-9
FINE_ROUNDS = 3

# The clock path is the longest run and waits for the coarse ring runs, so they go first
PRIORITY = {"coarse": 0, "clock_path": 1, "fine": 2, "offsets": 3, "pulse": 4, "trim": 5}

CLOCK_PERIOD = 250e-12
CLOCK_EDGE = 20e-12
DECISION_DELAY = 100e-12
PULSE_START = 0.3e-9
PULSE_WINDOW = 4.0e-9
TAIL_LIMIT = 0.01
PATH_LEAD_IN = 0.15e-9
# The last crossing reaches dp - dn about 0.7 ns after the pattern ends, and its sampling edge
# follows up to 0.1 ns later with a slow cml2cmos
PATH_TAIL = 1.0e-9

# The clock path carries the demuxes' clock-pin loads only, as the replica does, because
# nothing behind a demux's clock inverters loads ck0, ck180 or the divider output.
PATH_DEMUX = "demux_clock"

LOCK_TRANSITIONS = 4
SEED_COUNT = 16
SIGMA_ONE_FIN = 0.015
# The steering spans about 33 mV each way at dp - dn over the long channel at ff, where both CTLE
# stages lose 4.6 dB at DC. Half of it left seeds of -10.7 mV untripped when the run ended.
STEER_RANGE = 1.4e-3
STEER_START = 0.3e-9
STEER_RAMP = 2.1e-9
STEER_HOLD = 0.7e-9
# The steering ramps are slow, so the trip points at 5 ps hold to within a few microvolts of a
# 2 ps run at less than half the time points
C2C_STEP = "5p"
# The sampler ramp keeps 1 mV a clock from a whole millivolt, so a narrower span leaves the
# input at every decision where it was. The worst seed's offset is 11.9 mV at ff, and a
# threshold outside the span sends the samplers through a ramp twice as wide.
RAMP_SPAN = 0.032
RAMP_PERIODS = 32
RAMP_START = 0.5e-9
SOURCE_RESISTANCE = 300
FRONT_INSTANCES = [
    "xpad padp padn 0 rx_pad",
    "xterm padp padn 0 rx_term",
    "xctle padp padn c1p c1n nctle boost0 boost1 vdd 0 ctle",
    "xctle2 c1p c1n dp dn nctle boost0 boost1 vdd 0 ctle2",
    "Cw_c1p c1p 0 {0.15f*cap_scale}",
    "Cw_c1n c1n 0 {0.15f*cap_scale}",
]
BOOST_BITS = 2
# Boost code of each named host channel, as the datasheet gives it
BOOST_CODES = {"host": 0, "long": 3}
# Highest loss at 4 GHz that each boost code serves, as the datasheet's code table gives it
BOOST_TABLE = ((9.5, 0), (11.5, 2), (16.1, 3))


def boost_for_loss(loss):
    """The datasheet's boost code for a host channel of the given loss at 4 GHz."""
    for highest, code in BOOST_TABLE:
        if loss <= highest:
            return code
    raise ValueError(f"no boost code serves a host channel of {loss:.2f} dB at 4 GHz")


@dataclasses.dataclass(frozen=True)
class Front:
    """Host channel and boost code of the decks that run through the channel."""
    channel: object = "host"
    boost: int = None

    def __post_init__(self):
        channels.length_of(self.channel)
        if self.boost is None:
            if self.channel in BOOST_CODES:
                code = BOOST_CODES[self.channel]
            else:
                code = boost_for_loss(channels.loss_db([channels.LOSS_FREQUENCY], self.channel)[0])
            object.__setattr__(self, "boost", code)
        if isinstance(self.boost, bool) or not isinstance(self.boost, int) or not 0 <= self.boost < 1 << BOOST_BITS:
            raise ValueError(f"boost code {self.boost!r} is not a whole number from 0 to {(1 << BOOST_BITS) - 1}")

    @property
    def name(self):
        return channels.subckt_name(self.channel)

    @functools.cached_property
    def extra_flight(self):
        """Flight time beyond the specification's channel, which every run through the channel waits for."""
        extra = channels.flight_time(name=self.channel) - channels.flight_time(name="host")
        return max(float(extra), 0.0)

    def channel_lines(self, inp="txp", inn="txn"):
        """The channel's subcircuit, included or written out, and its instance to the pads."""
        if self.channel in channels.CHANNELS:
            lines = [f".include {ROOT / 'benches' / 'channel.spice'}"]
        else:
            lines = channels.subckt_lines(self.channel)
        return lines + [f"xchannel {inp} {inn} padp padn {self.name}"]

    def boost_lines(self):
        """Boost code from the logic, as CMOS levels."""
        lines = [f"* boost code {self.boost}"]
        for bit in range(BOOST_BITS):
            level = "{vdd}" if (self.boost >> bit) & 1 else "0"
            lines.append(f"Vboost{bit} boost{bit} 0 {level}")
        return lines


HOST = Front()


@dataclasses.dataclass
class Blocks:
    """Block figures at one corner for the link model, each with where it came from."""
    corner: str
    vdd: float
    pulse: PulseResponse
    ring: RingCurve
    delay: DelayTable
    sampler_offset: float
    sampler_offsets: list
    c2c_offset: float
    c2c_offsets: list
    code_4ghz: int
    delay_code: int
    spacing: float
    linearity: dict
    sigma_one_fin: float
    sources: dict
    cpu_seconds: dict
    clock_wire_cap: float = CLOCK_WIRE_CAP
    front: Front = HOST
    trim: object = None

    def worst_sampler_offset(self):
        return _worst(self.sampler_offsets, "sampler")

    def worst_c2c_offset(self):
        return _worst(self.c2c_offsets, "cml2cmos")


def _worst(offsets, cell):
    if len(offsets) == 0:
        raise ValueError(f"no seed offsets of the {cell}: the blocks were measured without seeds")
    return max(offsets, key=abs)


# Parallel runs with their CPU time

def _timed(function, args):
    """Run one simulation job in a worker and return its value and its ngspice CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    value = function(*args)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return value, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


class Runner:
    """At most cores ngspice runs at once, each in a worker process of its own.

    A worker runs one job at a time, so its children's CPU time is that job's alone. Waiting
    jobs start by priority, lowest first, and in the order submitted within a priority.
    """

    def __init__(self, cores):
        if not isinstance(cores, int) or isinstance(cores, bool) or cores < 1:
            raise ValueError(f"cores must be a whole number of at least 1, not {cores!r}")
        self.pool = concurrent.futures.ProcessPoolExecutor(
            cores, mp_context=multiprocessing.get_context("spawn"))
        self.cores = cores
        self.cpu = {}
        self.lock = threading.Lock()
        self.waiting = []
        self.running = 0
        self.order = itertools.count()

    def submit(self, part, function, *args, priority=0):
        result = concurrent.futures.Future()
        with self.lock:
            heapq.heappush(self.waiting, (priority, next(self.order), part, function, args, result))
        self._start()
        return result

    def call(self, part, function, *args, priority=0):
        return self.submit(part, function, *args, priority=priority).result()

    def _start(self):
        while True:
            with self.lock:
                if self.running >= self.cores or not self.waiting:
                    return
                _, _, part, function, args, result = heapq.heappop(self.waiting)
                self.running += 1
            try:
                future = self.pool.submit(_timed, function, args)
            except BaseException as error:
                with self.lock:
                    self.running -= 1
                result.set_exception(error)
                continue
            future.add_done_callback(functools.partial(self._finished, part, result))

    def _finished(self, part, result, finished):
        with self.lock:
            self.running -= 1
        try:
            value, seconds = finished.result()
        except BaseException as error:
            result.set_exception(error)
        else:
            with self.lock:
                self.cpu[part] = self.cpu.get(part, 0.0) + seconds
            result.set_result(value)
        self._start()

    def close(self):
        with self.lock:
            waiting, self.waiting = self.waiting, []
        for *_, result in waiting:
            result.cancel()
        self.pool.shutdown(wait=True, cancel_futures=True)


# Mismatched copies of a cell

def subckt_text(cells, name):
    """One subcircuit's text from the netlist."""
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", cells, re.M | re.S | re.I)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return match.group(0)


def mismatched(cells, name, seed, sigma=SIGMA_ONE_FIN):
    """A copy of a cell named NAME_mSEED, every transistor given delvtrand of sigma / sqrt(nfin).

    In the kit's BSIM-CMG model a positive delvtrand lowers the threshold magnitude of
    N and P devices alike, so the draw is zero-mean and its sign carries no meaning.
    """
    text = subckt_text(cells, name)
    rng = np.random.default_rng(1000 * seed + sum(name.encode()))
    lines, devices = [], 0
    for line in text.splitlines():
        if line[:1] and line[0] in "Nn":
            body = line.split("$")[0].rstrip()
            fins = re.search(r"\bnfin\s*=\s*(\S+)", body, re.I)
            if not fins or not fins.group(1).isdigit():
                raise ValueError(f"{name}: device without a whole-number nfin: {line.strip()}")
            shift = rng.normal(0.0, sigma / np.sqrt(int(fins.group(1))))
            line = f"{body} delvtrand={shift:.6e}"
            devices += 1
        lines.append(line)
    if devices == 0:
        raise ValueError(f"{name}: no transistor to mismatch")
    lines[0] = re.sub(rf"(\.subckt\s+){name}\b", rf"\g<1>{name}_m{seed}", lines[0], flags=re.I)
    lines[-1] = re.sub(rf"(\.ends\s+){name}\b", rf"\g<1>{name}_m{seed}", lines[-1], flags=re.I)
    return "\n".join(lines) + "\n"


# Pulse response at the sampler inputs

def clock_lines(name, out, delay, period=CLOCK_PERIOD, running=True):
    """Bench clock from a pulse source through two inverters, for real edges, or held low."""
    high = period / 2 - CLOCK_EDGE
    source = (f"pulse(0 {{vdd}} {delay:.4g} {CLOCK_EDGE:.4g} {CLOCK_EDGE:.4g} {high:.4g} {period:.4g})"
              if running else "0")
    return [
        f"V{name} {name}_src 0 {source}",
        f"N{name}n1 {name}_mid {name}_src 0 0 nmos_rvt l=20n nfin=4",
        f"N{name}p1 {name}_mid {name}_src vdd vdd pmos_rvt l=20n nfin=6",
        f"N{name}n2 {out} {name}_mid 0 0 nmos_rvt l=20n nfin=16",
        f"N{name}p2 {out} {name}_mid vdd vdd pmos_rvt l=20n nfin=24",
        f"Cw_{name}_mid {name}_mid 0 {{0.15f*cap_scale}}",
    ]


def wire_lines(nets):
    return [f"Cw_{net} {net} 0 {{0.15f*cap_scale}}" for net in nets]


def front_load_lines(clock_wire_cap=CLOCK_WIRE_CAP):
    """Pad, termination and CTLE loaded as in the lane, the samplers' clocks held low."""
    lines = FRONT_INSTANCES + [
        f"xsa dp dn ck0 sa sab vdd 0 sampler wire_cap={clock_wire_cap:.4g}",
        f"xsb dp dn ck180 sb sbb vdd 0 sampler wire_cap={clock_wire_cap:.4g}",
        "xc2c dp dn d db vbn vdd 0 cml2cmos",
        "xgd d d1 vbn vbp vdd 0 starved_inv",
        "xgb db b1 vbn vbp vdd 0 starved_inv",
        "xgd2 d1 d2 vbn vbp vdd 0 starved_inv",
        "xgb2 b1 b2 vbn vbp vdd 0 starved_inv",
    ]
    lines += clock_lines("ck0", "ck0", 0, running=False) + clock_lines("ck180", "ck180", 0, running=False)
    lines += wire_lines(["dp", "dn", "d", "db", "d1", "b1", "d2", "b2", "sa", "sab", "sb", "sbb",
                         "ck0", "ck180"])
    return lines


def front_deck(header, cells, code, driver, stop, title, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST,
               solver=SOLVER):
    """Driver, channel, pad, termination and CTLE, loaded by both samplers and the cml2cmos.

    The samplers' clocks are held low. Clocked samplers kick back about 28 mV pp onto dp and
    dn at tt, and the part of it that follows the decision would land in the pulse response
    at whatever phase the bench clock had, not at the bit centre as in the lane. The
    cml2cmos drives two generator input cells, each into a second cell, in place of the
    whole generator.
    """
    lines = [title, header, cells]
    lines += bias_lines(code) + BIAS_INSTANCES + front.boost_lines()
    lines += ["* limiting amplifier, back-terminated to the receiver's supply", "Vterm vterm 0 {vdd}"]
    lines += driver
    lines += front.channel_lines() + front_load_lines(clock_wire_cap)
    lines += [
        solver,
        f".tran 1p {stop:.4g} 0 {MAX_STEP}",
        ".control",
        "save v(dp) v(dn)",
        "run",
        "wrdata front.dat v(dp) v(dn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def front_run(header, cells, bits, folder, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST):
    """dp - dn for a pattern of bits from PULSE_START, or for idle 0 when bits is empty."""
    stop = PULSE_START + PULSE_WINDOW + front.extra_flight
    if bits:
        plan = {"bursts": [{"start": PULSE_START, "bits": list(bits)}], "ui": UI,
                "end": PULSE_START + len(bits) * UI}
    else:
        plan = {"bursts": [{"start": PULSE_START, "bits": [0]}], "ui": UI, "end": PULSE_START + UI}
    if list(bits) == [1]:
        driver = stimulus.pulse_lines("drv", "txp", "txn", "vterm", PULSE_START)
    else:
        driver = stimulus.driver_lines("drv", "txp", "txn", "vterm", plan)
    name = "".join(str(bit) for bit in bits) or "idle"
    title = f"Front end, pattern {name}"

    # Run the front end, with Sparse where KLU finds no operating point
    spice.run_or_sparse(lambda solver: front_deck(header, cells, MID_CODE, driver, stop, title, clock_wire_cap,
                                                  front, solver),
                        SOLVER, folder, "front", f"front end, pattern {name}")
    data = spice.read_wrdata(pathlib.Path(folder) / "front.dat", ["dp", "dn"])
    return data["x"], data["dp"] - data["dn"]


def front_schedule_run(header, cells, schedule, folder, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST):
    """dp - dn of the same front end for a whole burst schedule."""
    stop = schedule["end"] + PULSE_WINDOW + front.extra_flight
    driver = stimulus.driver_lines("drv", "txp", "txn", "vterm", schedule)
    spice.run(front_deck(header, cells, MID_CODE, driver, stop, "Front end, burst schedule",
                         clock_wire_cap, front), folder, "front")
    data = spice.read_wrdata(pathlib.Path(folder) / "front.dat", ["dp", "dn"])
    return data["x"], data["dp"] - data["dn"]


def pulse_response(runner, header, cells, folder, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST):
    """Pulse response minus the idle run, and a two-bit run to check superposition."""
    folder = pathlib.Path(folder)
    jobs = {name: runner.submit("pulse", front_run, header, cells, bits, folder / name, clock_wire_cap,
                                front, priority=PRIORITY["pulse"])
            for name, bits in (("idle", ()), ("pulse", (1,)), ("double", (1, 1)))}
    runs = {name: job.result() for name, job in jobs.items()}

    # Subtract the idle run on a common grid
    tau = np.arange(-PULSE_START, PULSE_WINDOW + front.extra_flight, 0.5e-12)
    base = np.interp(tau + PULSE_START, *runs["idle"])
    values = np.interp(tau + PULSE_START, *runs["pulse"]) - base
    idle = float(np.mean(base))
    pulse = PulseResponse(tau, values, idle, UI)

    # Check the tail and the superposition of two bits
    peak = float(values.max())
    tail = float(np.max(np.abs(values[tau > tau[-1] - 0.5e-9])))
    if tail > TAIL_LIMIT * peak:
        raise RuntimeError(f"pulse response still at {100 * tail / peak:.2f}% of its peak "
                           f"{(PULSE_WINDOW + front.extra_flight) * 1e9:.1f} ns after the bit")
    double = np.interp(tau + PULSE_START, *runs["double"]) - base
    predicted = pulse.at(tau) + pulse.at(tau - UI)
    error = float(np.max(np.abs(double - predicted)))
    linearity = {"peak_v": peak, "tail_v": tail, "two_bit_error_v": error,
                 "two_bit_error_pct": 100 * error / peak}
    return pulse, linearity


# Ring frequency against code

def replica_frequency(header, cells, code, folder, vdd, state, stop, clock_wire_cap=CLOCK_WIRE_CAP):
    """Ring frequency of the replica from its ck0 period, without the divider check."""
    run_folder = pathlib.Path(folder) / f"coarse_{code}"
    body, analysis = replica_deck(header, cells, code, stop, clock_wire_cap)
    start = replica_nodes(state)
    start.update(bias_point(header, cells, code, run_folder))
    spice.run(body + initial_lines(start) + analysis, run_folder, "replica")
    data = spice.read_wrdata(run_folder / "replica.dat", ["ck0", "div"])
    try:
        clock = waves.edges(data["x"], data["ck0"], vdd / 2, +1)
    except ValueError:
        return None
    clock = clock[clock > REPLICA_SETTLE]
    if len(clock) < 3:
        return None
    return (len(clock) - 1) / (clock[-1] - clock[0])


def replica_point(header, cells, code, folder, vdd, state, clock_wire_cap=CLOCK_WIRE_CAP):
    period = replica_period(header, cells, code, folder, vdd, state, clock_wire_cap)
    return None if period is None else 8 / period


def straddling_codes(curve, target=TARGET_FREQUENCY):
    """The neighbouring codes on either side of the target on a ring curve, lower first."""
    table = curve.table()
    reached = np.flatnonzero(table >= target)
    upper = int(reached[0]) if reached.size else table.size - 1
    upper = max(upper, 1)
    return upper - 1, upper


def straddled(fine, target=TARGET_FREQUENCY):
    """Whether two neighbouring measured codes lie on either side of the target."""
    return any(code + 1 in fine and fine[code] <= target <= fine[code + 1] for code in fine)


def ring_curve(runner, header, cells, folder, vdd, estimate, state_job, queued,
               clock_wire_cap=CLOCK_WIRE_CAP):
    """Coarse codes over the range, then pairs of codes until two neighbours straddle 4 GHz."""
    folder = pathlib.Path(folder)
    state = state_job.result()
    coarse, fine = {}, {}

    def run(codes, found, priority, function, *extra):
        codes = sorted(set(codes) - set(found))
        jobs = [runner.submit("ring", function, header, cells, code, folder, vdd, state, *extra,
                              priority=priority)
                for code in codes]
        queued.set()
        for code, job in zip(codes, jobs):
            found[code] = job.result()
            shown = "no clock" if found[code] is None else f"{found[code] / 1e9:.4f} GHz"
            print(f"ring: code {code} gives {shown}", flush=True)

    def curve():
        merged = {code: value for code, value in coarse.items() if value is not None}
        merged.update({code: value for code, value in fine.items() if value is not None})
        if len(merged) < 2:
            raise RuntimeError("the replica oscillates at fewer than two codes")
        codes = sorted(merged)
        return RingCurve(codes, [merged[code] for code in codes])

    # Sweep coarsely, then publish an estimate
    run(COARSE_CODES, coarse, PRIORITY["coarse"], replica_frequency, COARSE_STOP, clock_wire_cap)
    guess = curve().nearest_code(TARGET_FREQUENCY)
    estimate.set_result((guess, state))
    print(f"ring: 4 GHz estimated near code {guess}", flush=True)

    # Close in on 4 GHz
    for _ in range(FINE_ROUNDS):
        run(straddling_codes(curve()), fine, PRIORITY["fine"], replica_point, clock_wire_cap)
        running = {code: value for code, value in fine.items() if value is not None}
        if straddled(running):
            break
    else:
        raise RuntimeError(f"no two neighbouring codes straddle 4 GHz: {sorted(fine.items())}")
    code = min(running, key=lambda item: abs(running[item] - TARGET_FREQUENCY))
    return curve(), code


# Clock-path delay

CLOCK_CORE_TEMPLATE = string.Template("""* Clock path behind the cml2cmos, with the lane's loads
.subckt clock_core d db dp dn vbn vbp rst rstb div vdd vss params: wire_cap=0.15f clock_wire_cap=0.15f
xgen d db vbn vbp $trim hps hpsb hpl hplb vdd vss hpsg wire_cap={clock_wire_cap}
xmo hps hpsb hpl hplb vbn vbp rst ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss mo wire_cap={clock_wire_cap}
xck ph0 ph4 ph2 ph6 ck0 ck180 ck90 vbn vbp vdd vss clkbuf wire_cap={wire_cap}
xsa dp dn ck0 sa sab vdd vss sampler wire_cap={clock_wire_cap}
xsb dp dn ck180 sb sbb vdd vss sampler wire_cap={clock_wire_cap}
$sampler_e
$demux_a
$demux_b
$demux_e
xdiv ck180 ck0 div divb rstb vdd vss div8 wire_cap={wire_cap}
Cw_hps hps vss {clock_wire_cap*cap_scale}
Cw_hpsb hpsb vss {clock_wire_cap*cap_scale}
Cw_hpl hpl vss {clock_wire_cap*cap_scale}
Cw_hplb hplb vss {clock_wire_cap*cap_scale}
Cw_ck0 ck0 vss {wire_cap*cap_scale}
Cw_ck180 ck180 vss {wire_cap*cap_scale}
Cw_ck90 ck90 vss {wire_cap*cap_scale}
Cw_sa sa vss {wire_cap*cap_scale}
Cw_sab sab vss {wire_cap*cap_scale}
Cw_sb sb vss {wire_cap*cap_scale}
Cw_sbb sbb vss {wire_cap*cap_scale}
Cw_divb divb vss {wire_cap*cap_scale}
.ends clock_core
""")

# Demux instances of the clock core, whole or as their clock-pin loads
DEMUX_LINES = {
    "demux": ("xdma sa ck0 div " + " ".join(f"qa{bit}" for bit in range(8)) + " vdd vss demux wire_cap={wire_cap}",
              "xdmb sb ck0 div " + " ".join(f"qb{bit}" for bit in range(8)) + " vdd vss demux wire_cap={wire_cap}",
              "xdme se ck0 div " + " ".join(f"qe{bit}" for bit in range(8)) + " vdd vss demux wire_cap={wire_cap}"),
    "demux_clock": ("xdma ck0 div vdd vss demux_clock wire_cap={wire_cap}",
                    "xdmb ck0 div vdd vss demux_clock wire_cap={wire_cap}",
                    "xdme ck0 div vdd vss demux_clock wire_cap={wire_cap}"),
}

# Sampler E of the clock core, whole or as its clock-pin load, since only ck90's edges are read
SAMPLER_E_LINES = {
    "demux": "xse dp dn ck90 se seb vdd vss sampler wire_cap={clock_wire_cap}\n"
             "Cw_se se vss {wire_cap*cap_scale}\nCw_seb seb vss {wire_cap*cap_scale}",
    "demux_clock": "xse ck90 vdd vss sampler_clock wire_cap={clock_wire_cap}",
}

# Main-side demux and sampler E nodes of the reset state, and those that the clock-pin loads still hold
DEMUX_NODE = re.compile(r"^xmain\.(xdm[abe]\.(\w+)|q[abe]\d|xse\.(\w+)|se|seb)$", re.I)
CLOCK_PIN_NODES = {"ckn", "wkn"}
SAMPLER_PIN_NODES = {"pin"}


def clock_core(demux="demux", trim=MID_TRIM):
    """The clock path's subcircuit, with whole demuxes or with demux_clock, its phase trim tied at a code."""
    if demux not in DEMUX_LINES:
        raise ValueError(f"no clock core with {demux!r}; choose from {sorted(DEMUX_LINES)}")
    demux_a, demux_b, demux_e = DEMUX_LINES[demux]
    return CLOCK_CORE_TEMPLATE.substitute(demux_a=demux_a, demux_b=demux_b, demux_e=demux_e,
                                          sampler_e=SAMPLER_E_LINES[demux], trim=" ".join(trim_levels(trim)))


def kept_in_core(node, demux):
    """Whether a main-side node of the reset state exists in a clock core with these demuxes."""
    match = DEMUX_NODE.match(node)
    if demux == "demux" or not match:
        return True
    if match.group(2):
        return match.group(2).lower() in CLOCK_PIN_NODES
    return (match.group(3) or "").lower() in SAMPLER_PIN_NODES


def path_pattern():
    """Preamble, then runs of 2 to 7 ones and zeros, then single bits."""
    bits = list(stimulus.PREAMBLE)
    for run in range(2, 8):
        bits += [1] * run + [0] * run
    return bits + [1, 0, 1]


def clock_path_run(header, cells, code, folder, vdd, state, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST,
                   trim=MID_TRIM):
    """Clock edges after the pattern's crossings, with the lane's front end and loads, at one trim code."""
    folder = pathlib.Path(folder)
    bits = path_pattern()
    plan = {"bursts": [{"start": PATH_LEAD_IN, "bits": bits}], "ui": UI,
            "end": PATH_LEAD_IN + len(bits) * UI}
    stop = plan["end"] + PATH_TAIL + front.extra_flight
    lines = [f"Clock path at code {code}, trim {trim}", header, cells, clock_core(PATH_DEMUX, trim)]
    lines += bias_lines(code) + BIAS_INSTANCES + front.boost_lines()
    lines += ["* limiting amplifier, back-terminated to the receiver's supply", "Vterm vterm 0 {vdd}"]
    lines += stimulus.driver_lines("drv", "txp", "txn", "vterm", plan)
    lines += front.channel_lines() + FRONT_INSTANCES + [
        "xc2c dp dn d db vbn vdd 0 cml2cmos",
        "xcp d db dp dn vbn vbp rst rstb div vdd 0 clock_core " + clock_wires(clock_wire_cap),
        "Cload_div div 0 1f",
    ]
    lines += wire_lines(["dp", "dn", "d", "db"])

    # Start the clock core from its copy in the reset state, less the demux nodes it does not hold
    start = {("xcp." + node[len("xmain."):] if node.startswith("xmain.") else "div"): value
             for node, value in state.items()
             if (node.startswith("xmain.") or node == "main_div") and kept_in_core(node, PATH_DEMUX)}
    start.update(bias_point(header, cells, code, folder))
    analysis = "\n".join([
        SOLVER,
        f".tran 1p {stop:.4g} 0 {MAX_STEP}",
        ".control",
        "save v(dp) v(dn) v(xcp.ck0) v(xcp.ck180) v(xcp.ck90)",
        "run",
        "wrdata path.dat v(dp) v(dn) v(xcp.ck0) v(xcp.ck180) v(xcp.ck90)",
        ".endc",
        ".end",
    ])
    spice.run("\n".join(lines) + "\n" + initial_lines(start) + analysis + "\n", folder, "path")
    data = spice.read_wrdata(folder / "path.dat", ["dp", "dn", "ck0", "ck180", "ck90"])
    return plan, data


def quadrature_spacing(plan, data, vdd):
    """Mean time from each ck0 rising edge to the next ck90 rising edge, from the first bit to the run's end."""
    t = data["x"]
    first = plan["bursts"][0]["start"]
    ck0 = waves.edges(t, data["ck0"], vdd / 2, +1)
    ck90 = waves.edges(t, data["ck90"], vdd / 2, +1)
    ck90 = ck90[ck90 > first]
    previous = np.searchsorted(ck0, ck90) - 1
    if np.count_nonzero(previous >= 0) < 2:
        raise RuntimeError("fewer than two ck90 edges after a ck0 edge in the clock-path run")
    return float(np.mean(ck90[previous >= 0] - ck0[previous[previous >= 0]]))


def delay_table(plan, data, vdd):
    """Delay from each crossing of dp - dn to the next sampling edge, by run and direction."""
    t = data["x"]
    diff = data["dp"] - data["dn"]
    bit_times = plan["bursts"][0]["start"] + UI * np.arange(len(plan["bursts"][0]["bits"]))
    bits = np.asarray(plan["bursts"][0]["bits"])
    delay = waves.align_delay(t, diff, bit_times, bits, UI)
    crossings, directions, runs = match_crossings(t, diff, 0.0, transitions(plan), delay, UI)
    edges = np.sort(np.concatenate([waves.edges(t, data["ck0"], vdd / 2, +1),
                                    waves.edges(t, data["ck180"], vdd / 2, +1)]))

    # Group the delays after lock
    groups = {}
    for crossing, direction, run in list(zip(crossings, directions, runs))[LOCK_TRANSITIONS:]:
        later = edges[edges > crossing]
        if later.size == 0:
            raise RuntimeError(f"no sampling edge after the crossing at {crossing:.4g} s")
        groups.setdefault((direction, min(run, 7)), []).append(later[0] - crossing)
    table = {}
    for direction in (1, -1):
        values = []
        for run in range(1, 8):
            if (direction, run) not in groups:
                raise RuntimeError(f"no {'rising' if direction > 0 else 'falling'} crossing after "
                                   f"a run of {run} in the clock-path run")
            values.append(float(np.mean(groups[(direction, run)])))
        table[direction] = values
    counts = {f"{'rising' if key[0] > 0 else 'falling'}_{key[1]}": len(value)
              for key, value in groups.items()}
    return DelayTable(table[1], table[-1], counts)


# Offsets

def c2c_offset_run(header, cells, code, folder, seeds, front=HOST):
    """Slow up and down ramp of the driver's steering into the CTLE and the cml2cmos copies.

    Copy 0 is the cell as drawn and one mismatched copy follows per seed. The trip point of each is
    the dp - dn at which its outputs cross, averaged over the rising and the falling ramp so
    that the cell's own delay cancels. A DC sweep was tried first and needed source stepping
    at most points, because the termination's centre tap has no DC path.
    """
    lines = ["cml2cmos offset", header, cells]
    lines += [mismatched(cells, "cml2cmos", seed) for seed in seeds]
    lines += bias_lines(code) + BIAS_INSTANCES + front.boost_lines()
    top = STEER_START + STEER_RAMP
    fall = top + STEER_HOLD
    stop = fall + STEER_RAMP + STEER_HOLD
    lines += [
        "* driver at its mid-point, steered differentially by Isteer",
        "Vterm vterm 0 {vdd}",
        f"Rdrvp vterm txp {stimulus.BACK_TERMINATION:g}",
        f"Rdrvn vterm txn {stimulus.BACK_TERMINATION:g}",
        f"Idrvp txp 0 {stimulus.TAIL / 2:g}",
        f"Idrvn txn 0 {stimulus.TAIL / 2:g}",
        f"Isteer txn txp pwl(0 {-STEER_RANGE:g} {STEER_START:.4g} {-STEER_RANGE:g} "
        f"{top:.4g} {STEER_RANGE:g} {fall:.4g} {STEER_RANGE:g} {fall + STEER_RAMP:.4g} {-STEER_RANGE:g})",
    ] + front.channel_lines() + FRONT_INSTANCES
    vectors = ["v(dp)", "v(dn)"]
    for copy in (0,) + seeds:
        cell = "cml2cmos" if copy == 0 else f"cml2cmos_m{copy}"
        lines += [f"xc{copy} dp dn out{copy} outb{copy} vbn vdd 0 {cell}",
                  f"xl{copy} out{copy} l{copy} vbn vbp vdd 0 starved_inv",
                  f"xlb{copy} outb{copy} lb{copy} vbn vbp vdd 0 starved_inv"]
        lines += wire_lines([f"{net}{copy}" for net in ("out", "outb", "l", "lb")])
        vectors += [f"v(out{copy})", f"v(outb{copy})"]

    # Keep Sparse here, because with KLU the operating point failed at ff with a 32-fin cml2cmos tail
    lines += [
        f".tran 1p {stop:.4g} 0 {C2C_STEP}",
        ".control",
        "save " + " ".join(vectors),
        "run",
        "wrdata c2c.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    spice.run("\n".join(lines) + "\n", folder, "c2c")
    names = ["dp", "dn"] + [f"{side}{copy}" for copy in (0,) + seeds for side in ("out", "outb")]
    data = spice.read_wrdata(pathlib.Path(folder) / "c2c.dat", names)
    t = data["x"]
    diff = data["dp"] - data["dn"]
    turn = t[int(np.argmax(diff))]
    trips = []
    for copy in (0,) + seeds:
        output = data[f"out{copy}"] - data[f"outb{copy}"]
        up = waves.crossings(t, output, 0.0, +1)
        down = waves.crossings(t, output, 0.0, -1)
        up, down = up[(up > STEER_START) & (up < turn)], down[down > turn]
        if up.size != 1 or down.size != 1:
            raise RuntimeError(f"cml2cmos copy {copy} trips {up.size} times going up and "
                               f"{down.size} times going down")
        trips.append(float(np.interp(up[0], t, diff) + np.interp(down[0], t, diff)) / 2)
    middle = int(np.argmin(np.abs(diff[t < turn])))
    common_mode = float((data["dp"][middle] + data["dn"][middle]) / 2)
    return trips[0], trips[1:], common_mode


def sampler_offset_run(header, cells, common_mode, folder, vdd, seeds):
    """Trip points of the drawn sampler and of each seed's copy, on the narrow ramp if it holds them.

    A copy whose offset lies outside the narrow ramp stops that deck, and the run is made again
    on a ramp twice as wide at the same millivolt a clock.
    """
    try:
        return sampler_ramp_run(header, cells, common_mode, folder, vdd, seeds, RAMP_SPAN, RAMP_PERIODS)
    except RampMissError as error:
        print(f"offsets: {error}; running the samplers again on a ramp of "
              f"{1e3 * RAMP_SPAN:.0f} mV each way", flush=True)
    return sampler_ramp_run(header, cells, common_mode, pathlib.Path(folder) / "wide", vdd, seeds,
                            2 * RAMP_SPAN, 2 * RAMP_PERIODS)


def sampler_ramp_run(header, cells, common_mode, folder, vdd, seeds, span, periods):
    """Slow ramp of dp - dn under a 4 GHz clock into the samplers, each through its own source.

    Copy 0 is the cell as drawn and one mismatched copy follows per seed. Each copy has its own
    clock driver, because one driver into all 17 clock inputs stalled the time step at ff.
    A 2-fin inverter on each output stands in for the demux input.
    """
    ramp_stop = RAMP_START + periods * CLOCK_PERIOD
    stop = ramp_stop + CLOCK_PERIOD
    low, high = common_mode - span / 4, common_mode + span / 4
    lines = ["Sampler offset", header, cells]
    lines += [mismatched(cells, "sampler", seed) for seed in seeds]
    lines += [
        "Vsup vdd 0 {vdd}",
        f"Vrp rp 0 pwl(0 {low:.6f} {RAMP_START:.4g} {low:.6f} {ramp_stop:.4g} {high:.6f})",
        f"Vrn rn 0 pwl(0 {high:.6f} {RAMP_START:.4g} {high:.6f} {ramp_stop:.4g} {low:.6f})",
    ]
    vectors = []
    for copy in (0,) + seeds:
        cell = "sampler" if copy == 0 else f"sampler_m{copy}"
        lines += clock_lines(f"clk{copy}", f"clk{copy}", CLOCK_PERIOD / 2)
        lines += [
            f"Rp{copy} rp inp{copy} {{{SOURCE_RESISTANCE}*res_scale}}",
            f"Rn{copy} rn inn{copy} {{{SOURCE_RESISTANCE}*res_scale}}",
            f"xs{copy} inp{copy} inn{copy} clk{copy} q{copy} qb{copy} vdd 0 {cell}",
            f"Nlq{copy}n lq{copy} q{copy} 0 0 nmos_rvt l=20n nfin=2",
            f"Nlq{copy}p lq{copy} q{copy} vdd vdd pmos_rvt l=20n nfin=2",
            f"Nlb{copy}n lb{copy} qb{copy} 0 0 nmos_rvt l=20n nfin=2",
            f"Nlb{copy}p lb{copy} qb{copy} vdd vdd pmos_rvt l=20n nfin=2",
        ]
        lines += wire_lines([f"{net}{copy}" for net in ("inp", "inn", "q", "qb", "lq", "lb")])
        vectors += [f"v(clk{copy})", f"v(inp{copy})", f"v(inn{copy})", f"v(q{copy})"]
    analysis = [
        f".tran 1p {stop:.4g} 0 {MAX_STEP}",
        ".control",
        "save " + " ".join(vectors),
        "run",
        "wrdata sampler.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]

    # Fall back to Sparse where KLU finds no operating point. A ramp 4 uV lower in common mode
    # was enough to stop KLU's operating point at tt.
    spice.run_or_sparse(lambda solver: "\n".join(lines + [solver] + analysis) + "\n",
                        SOLVER, folder, "sampler", "offsets, samplers")
    names = [f"{kind}{copy}" for copy in (0,) + seeds for kind in ("clk", "inp", "inn", "q")]
    data = spice.read_wrdata(pathlib.Path(folder) / "sampler.dat", names)
    t = data["x"]
    trips = []
    for copy in (0,) + seeds:
        edges = waves.edges(t, data[f"clk{copy}"], vdd / 2, +1)
        edges = edges[(edges > RAMP_START) & (edges + DECISION_DELAY < t[-1])]
        inputs = np.interp(edges, t, data[f"inp{copy}"] - data[f"inn{copy}"])
        decisions = np.interp(edges + DECISION_DELAY, t, data[f"q{copy}"]) > vdd / 2
        trips.append(decision_threshold(inputs, decisions))
    return trips[0], trips[1:]


class RampMissError(ValueError):
    """A sampler's offset lies outside the ramp of its deck."""


def decision_threshold(inputs, decisions):
    """Input midway between the last 0 and the first of the final run of 1s on a rising ramp."""
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if inputs.size != decisions.size or inputs.size < 2:
        raise ValueError("need matching inputs and decisions, at least two")
    if np.any(np.diff(inputs) <= 0):
        raise ValueError("inputs must rise")
    if decisions[0] or not decisions[-1]:
        raise RampMissError("the ramp does not take the sampler from 0 to 1; its offset lies outside it")
    last_zero = int(np.flatnonzero(~decisions)[-1])
    return float((inputs[last_zero] + inputs[last_zero + 1]) / 2)


def offsets(runner, header, cells, folder, vdd, estimate, seeds, front=HOST):
    code, _ = estimate.result()
    c2c, c2c_seeds, common_mode = runner.call("offsets", c2c_offset_run, header, cells, code,
                                              pathlib.Path(folder) / "c2c", seeds, front,
                                              priority=PRIORITY["offsets"])
    print(f"offsets: cml2cmos trips at {1e3 * c2c:.2f} mV as drawn, "
          f"input common mode {1e3 * common_mode:.0f} mV", flush=True)
    sampler, sampler_seeds = runner.call("offsets", sampler_offset_run, header, cells, common_mode,
                                         pathlib.Path(folder) / "sampler", vdd, seeds,
                                         priority=PRIORITY["offsets"])
    print(f"offsets: sampler trips at {1e3 * sampler:.2f} mV as drawn", flush=True)
    return c2c, c2c_seeds, sampler, sampler_seeds


def clock_path(runner, header, cells, folder, vdd, estimate, clock_wire_cap=CLOCK_WIRE_CAP, front=HOST):
    code, state = estimate.result()
    plan, data = runner.call("clock_path", clock_path_run, header, cells, code,
                             pathlib.Path(folder), vdd, state, clock_wire_cap, front,
                             priority=PRIORITY["clock_path"])
    table = delay_table(plan, data, vdd)
    spacing = quadrature_spacing(plan, data, vdd)
    print(f"clock path: delay {table.mean() / UI:.3f} UI mean, {table.spread() / UI:.3f} UI spread, "
          f"ck90 {spacing / UI:.4f} UI after ck0 at code {code}", flush=True)
    return table, spacing, code


def phase_trim(runner, header, cells, folder, vdd, estimate, clock_wire_cap=CLOCK_WIRE_CAP):
    from benches import trim_sweep

    code, _ = estimate.result()
    table = runner.call("trim", trim_sweep.trim_table, header, cells, code, pathlib.Path(folder), vdd,
                        clock_wire_cap, priority=PRIORITY["trim"])
    print(f"phase trim: {table.step_ui():.4f} UI a step, {table.range_ui():.3f} UI each way "
          f"at code {code}", flush=True)
    return table


# Every block at one corner

def seed_list(seeds):
    """Fixed seeds 1 to seeds for the mismatched copies; 0 measures the cells as drawn only."""
    if not isinstance(seeds, int) or isinstance(seeds, bool) or seeds < 0:
        raise ValueError(f"seeds must be a whole number of at least 0, not {seeds!r}")
    return tuple(range(1, seeds + 1))


def measure(header, cells, vdd, folder, cores=3, corner=None, seeds=SEED_COUNT,
            clock_wire_cap=CLOCK_WIRE_CAP, front=HOST):
    """Every block measurement at the corner of header and cells, through front's channel and code."""
    seeds = seed_list(seeds)
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = corner or header.splitlines()[0].lstrip("* ").strip()
    runner = Runner(cores)
    started = time.time()
    try:
        # Queue the reset state and the coarse ring runs first, since the clock path waits for them
        estimate = concurrent.futures.Future()
        state_job = runner.submit("ring", reset_state, header, cells, folder / "ring", clock_wire_cap,
                                  priority=PRIORITY["coarse"])
        queued = threading.Event()

        def ring_part():
            try:
                return ring_curve(runner, header, cells, folder / "ring", vdd, estimate, state_job, queued,
                                  clock_wire_cap)
            finally:
                queued.set()

        def pulse_part():
            queued.wait()
            return pulse_response(runner, header, cells, folder / "pulse", clock_wire_cap, front)

        with concurrent.futures.ThreadPoolExecutor(5) as parts:
            ring_job = parts.submit(ring_part)
            pulse_job = parts.submit(pulse_part)
            path_job = parts.submit(clock_path, runner, header, cells, folder / "clock_path", vdd, estimate,
                                    clock_wire_cap, front)
            offset_job = parts.submit(offsets, runner, header, cells, folder / "offsets", vdd, estimate,
                                      seeds, front)
            trim_job = parts.submit(phase_trim, runner, header, cells, folder / "trim", vdd, estimate,
                                    clock_wire_cap)

            # Let a failed ring sweep stop the parts that wait for its estimate
            try:
                ring, code = ring_job.result()
            except BaseException as error:
                if not estimate.done():
                    estimate.set_exception(error)
                raise
            pulse, linearity = pulse_job.result()
            table, spacing, delay_code = path_job.result()
            c2c, c2c_seeds, sampler, sampler_seeds = offset_job.result()
            trim = trim_job.result()
    finally:
        runner.close()
    print(f"blocks: done in {time.time() - started:.0f} s", flush=True)
    return Blocks(
        corner=corner, vdd=vdd, pulse=pulse, ring=ring, delay=table,
        sampler_offset=sampler, sampler_offsets=sampler_seeds,
        c2c_offset=c2c, c2c_offsets=c2c_seeds,
        code_4ghz=code, delay_code=delay_code, spacing=spacing, linearity=linearity,
        sigma_one_fin=SIGMA_ONE_FIN,
        sources={
            "pulse": f"driver, {front.name}, pad, termination and both CTLE stages at boost code {front.boost} "
                     "(idac code 512) into two samplers "
                     "with clocks held low and the cml2cmos with two generator input cells; "
                     "pulse run minus idle run",
            "ring": f"replica in its lane loads: codes {', '.join(map(str, COARSE_CODES))} over "
                    f"{COARSE_STOP * 1e9:.1f} ns runs, codes near 4 GHz over {REPLICA_STOP * 1e9:.1f} ns "
                    "runs with the divider checked",
            "delay": f"driver, {front.name} and front end at boost code {front.boost} into cml2cmos, hpsg, mo and clkbuf with samplers, "
                     f"demuxes without their word registers and div8 at code {delay_code}, runs of 1 to 7 "
                     "of both polarities",
            "spacing": "ck90 after the ck0 edge before it in the clock-path run, mean over its edges from the first bit",
            "offsets": "cml2cmos: up and down ramp behind the CTLE; sampler: ramp of "
                       f"{1e3 * RAMP_SPAN:.0f} mV over {RAMP_PERIODS} clocks at 4 GHz through "
                       f"{SOURCE_RESISTANCE} ohm; "
                       + (f"{len(seeds)} seeds with delvtrand of {1e3 * SIGMA_ONE_FIN:g} mV / sqrt(nfin)"
                          if seeds else "cells as drawn, no seeds"),
            "trim": trim.source,
        },
        cpu_seconds=dict(runner.cpu),
        clock_wire_cap=clock_wire_cap,
        front=front,
        trim=trim,
    )
