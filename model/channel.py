"""Host channel model"""

import argparse
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICE_FILE = ROOT / "benches" / "channel.spice"
PLOT_FILE = ROOT / "doc" / "plots" / "channel_loss.png"

PORT_OHMS = 50.0
LOSS_FREQUENCY = 4e9

# Host channels by name: subcircuit and trace length in units of the specification's trace
CHANNELS = {
    "host": {"subckt": "channel", "length": 1, "title": "Host channel, 8 dB at 4 GHz"},
    "long": {"subckt": "channel_long", "length": 2, "title": "Long host channel, 16 dB at 4 GHz"},
}

# Trace, whole length, values per line
# Skin branches are (R, corner) pairs, a resistor across an inductor of R / (2 pi corner).
# Dielectric branches are (C, corner) pairs, a capacitor in series with 1 / (2 pi corner C).
# Corners a factor of 4 to 5 apart keep R within 5 % of a sqrt(f) law and G within 5 % of a
# linear one from 0.3 to 12 GHz.
TRACE = {
    "sections": 100,
    "inductance": 37.5e-9,
    "coupling": 0.1,
    "capacitance": 10.4e-12,
    "coupling_capacitance": 1.15e-12,
    "resistance": 5.0,
    "skin": ((12.0, 0.15e9), (6.5, 0.6e9), (22.0, 2.4e9), (53.5, 10e9)),
    "dielectric": ((1.0e-12, 0.2e9), (0.67e-12, 1e9), (0.72e-12, 5e9), (0.88e-12, 25e9)),
}

# Module connector, values per line
# A pad capacitance at the module end is followed by a short low-impedance section, so the
# connector looks like a capacitive step from either side.
CONNECTOR = {
    "capacitance": 0.15e-12,
    "sections": 2,
    "inductance": 0.6e-9,
    "section_capacitance": 0.4e-12,
}


@dataclass
class Stage:
    """One lumped section of both lines, series part then shunt part."""
    kind: str
    resistance: float = 0.0
    inductance: float = 0.0
    coupling: float = 0.0
    skin: tuple = ()
    capacitance: float = 0.0
    coupling_capacitance: float = 0.0
    dielectric: tuple = ()


def _plain(value):
    return float(f"{value:.6g}")


def length_of(name):
    """Trace length of a host channel, in units of the specification's trace.

    A channel is named, or given as a number for the same trace scaled to that length,
    which must be a whole number of sections.
    """
    if isinstance(name, (int, float)) and not isinstance(name, bool):
        sections = name * TRACE["sections"]
        if name <= 0 or abs(sections - round(sections)) > 1e-9:
            raise ValueError(f"a scaled trace of {name} lengths is not a whole number of "
                             f"{TRACE['sections']}-section traces' sections")
        return name
    if name not in CHANNELS:
        raise ValueError(f"unknown host channel {name!r}; the channels are {', '.join(CHANNELS)}")
    return CHANNELS[name]["length"]


def subckt_name(name):
    """SPICE name of a host channel's subcircuit."""
    length = length_of(name)
    if name in CHANNELS:
        return CHANNELS[name]["subckt"]
    return f"channel_{round(length * TRACE['sections'])}"


def length_for_loss(loss):
    """Trace length, in whole sections, whose loss at 4 GHz is nearest the given dB."""
    best = None
    for sections in range(TRACE["sections"] // 4, 4 * TRACE["sections"] + 1):
        length = sections / TRACE["sections"]
        error = abs(loss_db([LOSS_FREQUENCY], length)[0] - loss)
        if best is None or error < best[0]:
            best = (error, length)
    if best[0] > 0.1:
        raise ValueError(f"no whole number of sections of the trace loses {loss:g} dB at 4 GHz "
                         f"(the nearest is {best[0]:.2f} dB off)")
    return best[1]


def stages(name="host"):
    """The ladder from the module end to the receiver end, rounded as written to SPICE.

    A longer channel repeats the same trace section, so every section is written
    with the same rounded values whatever the length.
    """
    length = length_of(name)
    result = [Stage("pad", capacitance=_plain(CONNECTOR["capacitance"]))]

    # Add the connector sections
    count = CONNECTOR["sections"]
    for _ in range(count):
        result.append(Stage("connector",
                            inductance=_plain(CONNECTOR["inductance"] / count),
                            capacitance=_plain(CONNECTOR["section_capacitance"] / count)))

    # Repeat one trace section
    count = TRACE["sections"]
    skin = tuple((_plain(r / count), _plain(r / count / (2 * np.pi * f)))
                 for r, f in TRACE["skin"])
    dielectric = tuple((_plain(c / count), _plain(count / (2 * np.pi * f * c)))
                       for c, f in TRACE["dielectric"])
    section = Stage("trace",
                    resistance=_plain(TRACE["resistance"] / count),
                    inductance=_plain(TRACE["inductance"] / count),
                    coupling=TRACE["coupling"],
                    skin=skin,
                    capacitance=_plain(TRACE["capacitance"] / count),
                    coupling_capacitance=_plain(TRACE["coupling_capacitance"] / count),
                    dielectric=dielectric)
    result.extend([section] * round(count * length))
    return result


def _series(stage, omega):
    """Self and mutual series impedance of one stage."""
    own = stage.resistance + 1j * omega * stage.inductance
    for resistance, inductance in stage.skin:
        branch = 1j * omega * inductance
        own = own + resistance * branch / (resistance + branch)
    mutual = 1j * omega * stage.coupling * stage.inductance
    return own, mutual


def _shunt(stage, omega):
    """Admittance to ground and between the lines of one stage."""
    own = 1j * omega * stage.capacitance
    for capacitance, resistance in stage.dielectric:
        own = own + 1.0 / (resistance + 1.0 / (1j * omega * capacitance))
    between = 1j * omega * stage.coupling_capacitance
    return own, between


def abcd(freqs, name="host"):
    """4-port ABCD matrices (inp, inn to outp, outn), shape (len(freqs), 4, 4)."""
    omega = 2 * np.pi * np.atleast_1d(np.asarray(freqs, dtype=float))
    if np.any(omega <= 0):
        raise ValueError("frequencies must be positive")
    count = len(omega)
    identity = np.broadcast_to(np.eye(2, dtype=complex), (count, 2, 2))
    zero = np.zeros((count, 2, 2), dtype=complex)
    total = np.broadcast_to(np.eye(4, dtype=complex), (count, 4, 4)).copy()
    cache = {}

    for stage in stages(name):
        key = id(stage)
        if key not in cache:
            own, mutual = _series(stage, omega)
            impedance = np.stack([np.stack([own, mutual], -1), np.stack([mutual, own], -1)], -2)
            own, between = _shunt(stage, omega)
            admittance = np.stack([np.stack([own + between, -between], -1),
                                   np.stack([-between, own + between], -1)], -2)

            # Chain the series part, then the shunt part
            series = np.block([[identity, impedance], [zero, identity]])
            shunt = np.block([[identity, zero], [admittance, identity]])
            cache[key] = series @ shunt
        total = total @ cache[key]
    return total


def s21dd(freqs, name="host"):
    """Differential insertion gain with 100 ohm differential ports at both ends (complex)."""
    matrix = abcd(freqs, name)
    a, b = matrix[:, :2, :2], matrix[:, :2, 2:]
    c, d = matrix[:, 2:, :2], matrix[:, 2:, 2:]

    # Drive +1 V / -1 V through 50 ohm a side into 50 ohm loads
    system = a + b / PORT_OHMS + PORT_OHMS * c + d
    source = np.broadcast_to(np.array([1.0, -1.0], dtype=complex), (len(matrix), 2))
    out = np.linalg.solve(system, source[..., None])[..., 0]
    return out[:, 0] - out[:, 1]


def loss_db(freqs, name="host"):
    """Differential insertion loss in positive dB."""
    return -20 * np.log10(np.abs(s21dd(freqs, name)))


def flight_time(freq=1e9, name="host"):
    """Group delay of the differential path at one frequency."""
    step = freq * 1e-4
    phase = np.unwrap(np.angle(s21dd([freq - step, freq + step], name)))
    return -(phase[1] - phase[0]) / (2 * np.pi * 2 * step)


def differential_impedance(freqs):
    """Characteristic impedance of the trace between its two lines."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    section = stages()[-1]
    own, mutual = _series(section, omega)
    ground, between = _shunt(section, omega)
    return 2 * np.sqrt((own - mutual) / (ground + 2 * between))


def section_cutoff():
    """Cutoff of one trace section in the odd mode, every dielectric branch counted as capacitance."""
    section = stages()[-1]
    inductance = section.inductance * (1 - section.coupling)
    capacitance = (section.capacitance + 2 * section.coupling_capacitance
                   + sum(capacitance for capacitance, _ in section.dielectric))
    return 1 / (np.pi * np.sqrt(inductance * capacitance))


def skin_resistance(freqs, name="host"):
    """Series resistance per line of the whole trace, skin branches included."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    total = TRACE["resistance"] + 0 * omega
    for resistance, corner in TRACE["skin"]:
        ratio = (omega / (2 * np.pi * corner)) ** 2
        total = total + resistance * ratio / (1 + ratio)
    return length_of(name) * total


def dielectric_conductance(freqs, name="host"):
    """Shunt conductance to ground per line of the whole trace."""
    omega = 2 * np.pi * np.asarray(freqs, dtype=float)
    total = 0 * omega
    for capacitance, corner in TRACE["dielectric"]:
        ratio = (omega / (2 * np.pi * corner)) ** 2
        total = total + 2 * np.pi * corner * capacitance * ratio / (1 + ratio)
    return length_of(name) * total


def _value(number):
    return f"{number:.6g}"


def subckt_lines(name="host"):
    """One host channel as a SPICE subcircuit."""
    ladder = stages(name)
    lines = [f".subckt {subckt_name(name)} inp inn outp outn"]
    previous = {"p": "inp", "n": "inn"}
    for index, stage in enumerate(ladder):
        last = index == len(ladder) - 1
        lines.append(f"* {stage.kind} {index}")
        for line, port in (("p", "outp"), ("n", "outn")):
            start = previous[line]
            end = port if last else f"{line}{index}"
            if not (stage.resistance or stage.inductance or stage.skin):
                end = start

            # Write the series part
            node = start
            if stage.resistance:
                lines.append(f"R{line}{index} {node} {line}{index}r {_value(stage.resistance)}")
                node = f"{line}{index}r"
            if stage.inductance:
                target = end if not stage.skin else f"{line}{index}l"
                lines.append(f"L{line}{index} {node} {target} {_value(stage.inductance)}")
                node = target
            for branch, (resistance, inductance) in enumerate(stage.skin, 1):
                target = end if branch == len(stage.skin) else f"{line}{index}s{branch}"
                lines.append(f"Rs{line}{index}_{branch} {node} {target} {_value(resistance)}")
                lines.append(f"Ls{line}{index}_{branch} {node} {target} {_value(inductance)}")
                node = target

            # Write the shunt part
            lines.append(f"C{line}{index} {end} 0 {_value(stage.capacitance)}")
            for branch, (capacitance, resistance) in enumerate(stage.dielectric, 1):
                middle = f"{line}{index}d{branch}"
                lines.append(f"Cd{line}{index}_{branch} {end} {middle} {_value(capacitance)}")
                lines.append(f"Rd{line}{index}_{branch} {middle} 0 {_value(resistance)}")
            previous[line] = end

        if stage.coupling:
            lines.append(f"K{index} Lp{index} Ln{index} {_value(stage.coupling)}")
        if stage.coupling_capacitance:
            lines.append(f"Cm{index} {previous['p']} {previous['n']} {_value(stage.coupling_capacitance)}")
    lines.append(f".ends {subckt_name(name)}")
    return lines


def spice_text():
    """Both host channel subcircuits as written to benches/channel.spice."""
    lines = ["* Generated by model/channel.py (python3 -m model.channel --write); do not edit by hand",
             "* Host channel: module connector and coupled RLGC trace"]
    lines += subckt_lines("host")
    lines += ["* Long host channel: the same connector and trace section, twice the sections"]
    lines += subckt_lines("long")
    return "\n".join(lines) + "\n"


def write_plot(path=PLOT_FILE):
    """Insertion loss against frequency to 12 GHz with the 4 GHz point marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freqs = np.linspace(10e6, 12e9, 600)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for name, colour in (("host", "tab:blue"), ("long", "tab:green")):
        marker = -loss_db([LOSS_FREQUENCY], name)[0]
        axes.plot(freqs / 1e9, -loss_db(freqs, name), color=colour, label=CHANNELS[name]["title"])
        axes.plot([LOSS_FREQUENCY / 1e9], [marker], "o", color="tab:red")
        axes.annotate(f"{marker:.2f} dB at 4 GHz", (LOSS_FREQUENCY / 1e9, marker),
                      textcoords="offset points", xytext=(10, 10))
    axes.legend(loc="lower left", fontsize=8)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21dd| (dB)")
    axes.set_title("Host channels, connector included")
    axes.set_xlim(0, 12)
    axes.grid(True, alpha=0.4)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", action="store_true", help="rewrite benches/channel.spice")
    parser.add_argument("--check", action="store_true", help="fail if benches/channel.spice is stale")
    parser.add_argument("--plot", nargs="?", const=PLOT_FILE, type=pathlib.Path,
                        help="write the loss plot (default doc/plots/channel_loss.png)")
    args = parser.parse_args(argv)

    for name in CHANNELS:
        print(f"{CHANNELS[name]['subckt']}: loss at 4 GHz {loss_db([LOSS_FREQUENCY], name)[0]:.3f} dB, "
              f"flight time {flight_time(name=name) * 1e12:.0f} ps")
    text = spice_text()
    if args.write:
        SPICE_FILE.write_text(text)
        print(f"wrote {SPICE_FILE.relative_to(ROOT)}")
    if args.plot:
        write_plot(args.plot)
        print(f"wrote {args.plot}")
    if args.check:
        if not SPICE_FILE.exists() or SPICE_FILE.read_text() != text:
            print(f"{SPICE_FILE.relative_to(ROOT)} differs from the generator's output")
            return 1
        print(f"{SPICE_FILE.relative_to(ROOT)} is up to date")
    return 0


if __name__ == "__main__":
    sys.exit(main())
