#!/usr/bin/env python3
"""IBIS receiver sweeps"""

import argparse
import json
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sim import measure, spice  # noqa: E402

CORNERS = ("tt", "ss", "ff")
PAD_COMMON_MODE_DROP = 0.25
NYQUIST = 4e9
BAND = (100e6, 4e9)
AC_POINTS_PER_DECADE = 50

# One pad-voltage grid for every corner, from -vdd to 2 vdd of the highest supply, so that the
# three current columns of a table share their voltage rows.
SWEEP_LOW = -0.75
SWEEP_HIGH = 1.5
SWEEP_STEP = 0.01

DIFFERENTIAL_SPAN = 0.25
DIFFERENTIAL_STEP = 0.01

# Clamp table rows, coarser than the sweep, reaching past the highest supply
TABLE_REACH = 0.75
TABLE_STEP = 0.025

FRONT_LINES = [
    "* receiver front end",
    "Vdd vdd 0 {vdd}",
    "xpad padp padn 0 rx_pad",
    "xterm padp padn 0 rx_term",
    "xctle padp padn c1p c1n nctle boost0 boost1 vdd 0 ctle",
    "xctle2 c1p c1n dp dn nctle boost0 boost1 vdd 0 ctle2",
    "* boost code of the specification's host channel",
    "Vboost0 boost0 0 0",
    "Vboost1 boost1 0 0",
    "Cw_c1p c1p 0 {0.15f*cap_scale}",
    "Cw_c1n c1n 0 {0.15f*cap_scale}",
    "Cw_dp dp 0 {0.15f*cap_scale}",
    "Cw_dn dn 0 {0.15f*cap_scale}",
    "",
    "* reference current through a real source impedance",
    "Iref vdd iref 320u",
    "Rref vdd iref 1meg",
    "Cref vdd iref 10f",
    "xbias iref nctle idac vdd 0 ibias",
    "Ndac idac idac 0 0 nmos_rvt l=20n nfin=128",
    "",
    "* samplers, one evaluating and one in reset",
    "Vck0 cksrc0 0 {vdd}",
    "Vck180 cksrc180 0 0",
    "Rck0 cksrc0 ck0 100",
    "Rck180 cksrc180 ck180 100",
    "xsa dp dn ck0 qa qab vdd 0 sampler",
    "xsb dp dn ck180 qb qbb vdd 0 sampler",
    "",
    "* cml2cmos on a ring bias line",
    "Idac vdd vbn 100u",
    "Rdac vdd vbn 1meg",
    "Cdac vdd vbn 10f",
    "Nvbn vbn vbn 0 0 nmos_rvt l=20n nfin=16",
    "xc2c dp dn d db vbn vdd 0 cml2cmos",
    "Cgend d 0 {2f*cap_scale}",
    "Cgendb db 0 {2f*cap_scale}",
]


def deck(title, header, cells, sources, control):
    lines = [title, header, cells] + FRONT_LINES + [""] + sources + [".control"] + control
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def ac_deck(header, cells, mode):
    """Pads driven at their common mode, differentially (+-0.5 V) or together (1 V)."""
    negative = "-0.5" if mode == "differential" else "1"
    positive = "0.5" if mode == "differential" else "1"
    sources = [
        "* pad drive",
        f"Vp padp 0 dc {{vdd-{PAD_COMMON_MODE_DROP}}} ac {positive}",
        f"Vn padn 0 dc {{vdd-{PAD_COMMON_MODE_DROP}}} ac {negative}",
    ]
    control = [
        f"ac dec {AC_POINTS_PER_DECADE} {BAND[0]:.4g} {BAND[1]:.4g}",
        "let yp = -i(vp)/v(padp)",
        "let yn = -i(vn)/v(padn)",
        "let yp_re = real(yp)",
        "let yp_im = imag(yp)",
        "let yn_re = real(yn)",
        "let yn_im = imag(yn)",
    ]
    if mode == "differential":
        control += ["let gain = mag((v(dp)-v(dn))/(v(padp)-v(padn)))",
                    f"wrdata {mode}.dat yp_re yp_im yn_re yn_im gain"]
    else:
        control += [f"wrdata {mode}.dat yp_re yp_im yn_re yn_im"]
    return deck(f"Pad admittance, {mode} drive", header, cells, sources, control)


def clamp_deck(header, cells):
    """Both pads at one swept voltage, so that no current crosses the termination."""
    sources = [
        "* pads swept together, each through its own current probe",
        "Vpad pad 0 0",
        "Vprobep pad padp 0",
        "Vproben pad padn 0",
    ]
    control = [
        f"dc Vpad {SWEEP_LOW} {SWEEP_HIGH} {SWEEP_STEP}",
        "let ipadp = i(vprobep)",
        "let ipadn = i(vproben)",
        "wrdata clamp.dat ipadp ipadn",
    ]
    return deck("Pad V-I sweep", header, cells, sources, control)


def termination_deck(header, cells):
    """padn held at the common mode and padp swept about it."""
    sources = [
        "* differential sweep",
        f"Vcm padn 0 {{vdd-{PAD_COMMON_MODE_DROP}}}",
        "Vdiff padp padn 0",
    ]
    control = [
        f"dc Vdiff {-DIFFERENTIAL_SPAN} {DIFFERENTIAL_SPAN} {DIFFERENTIAL_STEP}",
        "let idiff = -i(vdiff)",
        "wrdata termination.dat idiff",
    ]
    return deck("Differential termination sweep", header, cells, sources, control)


def _pair(x_name, x, y_name, y, minimum=2):
    x = measure.checked_times(x_name, x, minimum)
    y = measure.checked_series(y_name, y, minimum)
    if x.size != y.size:
        raise ValueError(f"{y_name}: {y.size} values against {x.size} points of {x_name}")
    return x, y


def capacitance(frequency, susceptance):
    """Capacitance from the imaginary part of an admittance, point by point."""
    frequency, susceptance = _pair("frequency", frequency, "susceptance", susceptance)
    if frequency[0] <= 0:
        raise ValueError("frequency: must be positive")
    return susceptance / (2 * np.pi * frequency)


def value_at(x, y, point):
    """y at point, interpolated; point must lie within x."""
    x, y = _pair("x", x, "y", y)
    if not x[0] <= point <= x[-1]:
        raise ValueError(f"{point:g} lies outside {x[0]:g} to {x[-1]:g}")
    return float(np.interp(point, x, y))


def span(x, y, low, high):
    """Smallest and largest y over x from low to high; both ends must lie within x."""
    x, y = _pair("x", x, "y", y)
    if low >= high or low < x[0] or high > x[-1]:
        raise ValueError(f"band {low:g} to {high:g} is not within {x[0]:g} to {x[-1]:g}")
    inside = (x >= low) & (x <= high)
    if not np.any(inside):
        raise ValueError(f"no points from {low:g} to {high:g}")
    return float(np.min(y[inside])), float(np.max(y[inside]))


def larger(first, second):
    """The larger of two figures of the two pads."""
    first = float(first)
    second = float(second)
    if not (np.isfinite(first) and np.isfinite(second)):
        raise ValueError(f"pad figures must be finite, got {first} and {second}")
    return max(first, second)


def slope_resistance(voltage, current):
    """Resistance from a straight-line fit of current against voltage, and the worst residual.

    The residual is the largest distance of a point from the line, as a fraction of the current span.
    """
    voltage, current = _pair("voltage", voltage, "current", current, minimum=3)
    slope, offset = np.polyfit(voltage, current, 1)
    if not slope > 0:
        raise ValueError(f"current does not rise with voltage (slope {slope:g} A/V)")
    residual = np.max(np.abs(current - (slope * voltage + offset))) / np.ptp(current)
    return float(1 / slope), float(residual)


def clamp_tables(voltage, current, vdd, reach=TABLE_REACH, step=TABLE_STEP):
    """GND and POWER clamp rows from one sweep of the pad current against the pad voltage.

    The GND clamp holds the pad voltages from -reach to reach. The POWER clamp holds table
    voltages (vdd - pad voltage) from -reach to 0, less the GND clamp at the same pad voltage,
    because a simulator adds the two clamps and extends the GND clamp beyond its last row
    along the line through its last two rows.
    Returns two lists of (table voltage, current) rows in rising table voltage.
    """
    voltage, current = _pair("voltage", voltage, "current", current, minimum=5)
    if not vdd > 0 or not reach > 0 or not 0 < step < reach:
        raise ValueError(f"vdd, reach and step must be positive with step under reach, got {vdd}, {reach}, {step}")
    tolerance = 1e-9
    if voltage[0] > -reach + tolerance or voltage[-1] < vdd + reach - tolerance:
        raise ValueError(f"sweep {voltage[0]:g} to {voltage[-1]:g} V does not cover {-reach:g} to {vdd + reach:g} V")
    count = int(round(reach / step))
    if abs(count * step - reach) > tolerance:
        raise ValueError(f"reach {reach:g} V is not a whole number of {step:g} V steps")
    ground_voltage = step * np.arange(-count, count + 1)
    ground_current = np.interp(ground_voltage, voltage, current)
    slope = (ground_current[-1] - ground_current[-2]) / step

    def ground(v):
        inside = np.interp(v, ground_voltage, ground_current)
        return np.where(v > ground_voltage[-1], ground_current[-1] + slope * (v - ground_voltage[-1]), inside)

    table_voltage = step * np.arange(-count, 1)
    pad_voltage = vdd - table_voltage
    power_current = np.interp(pad_voltage, voltage, current) - ground(pad_voltage)
    return ([(float(v), float(i)) for v, i in zip(ground_voltage, ground_current)],
            [(float(v), float(i)) for v, i in zip(table_voltage, power_current)])


def largest_leakage(voltage, current, low, high):
    """Largest magnitude of current over pad voltages from low to high."""
    voltage, current = _pair("voltage", voltage, "current", current)
    inside = (voltage >= low - 1e-9) & (voltage <= high + 1e-9)
    if not np.any(inside):
        raise ValueError(f"no sweep points from {low:g} to {high:g} V")
    return float(np.max(np.abs(current[inside])))


def cpu_seconds():
    return sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
               for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))


def run_corner(name, folder):
    corner = spice.all_corners()[name]
    vdd = float(corner["vdd"])
    header, cells = spice.signoff_inputs(name)
    folder = pathlib.Path(folder) / name
    result = {"corner": name, "vdd": vdd, "temp": float(corner["temp"]),
              "process": corner["process"], "params": corner.get("params", {})}

    # Measure the pad admittance in both modes
    for mode in ("differential", "common"):
        print(f"ibis: {name} ac run, {mode} drive", flush=True)
        spice.run(ac_deck(header, cells, mode), folder, mode)
        names = ["yp_re", "yp_im", "yn_re", "yn_im"] + (["gain"] if mode == "differential" else [])
        data = spice.read_wrdata(folder / f"{mode}.dat", names)
        result[mode] = {key: data[key].tolist() for key in ["x"] + names}

    # Take C_comp at the Nyquist frequency of the differential drive
    ac = result["differential"]
    cap_p = capacitance(ac["x"], ac["yp_im"])
    cap_n = capacitance(ac["x"], ac["yn_im"])
    result["c_comp_padp"] = value_at(ac["x"], cap_p, NYQUIST)
    result["c_comp_padn"] = value_at(ac["x"], cap_n, NYQUIST)
    result["c_comp"] = larger(result["c_comp_padp"], result["c_comp_padn"])
    low_p, high_p = span(ac["x"], cap_p, *BAND)
    low_n, high_n = span(ac["x"], cap_n, *BAND)
    result["c_comp_band"] = [min(low_p, low_n), max(high_p, high_n)]
    result["ctle_gain_low"] = value_at(ac["x"], ac["gain"], BAND[0])
    result["pad_resistance_nyquist"] = 1 / value_at(ac["x"], ac["yp_re"], NYQUIST)

    # Common-mode impedance of both pads together
    common = result["common"]
    admittance = (np.asarray(common["yp_re"]) + np.asarray(common["yn_re"])
                  + 1j * (np.asarray(common["yp_im"]) + np.asarray(common["yn_im"])))
    result["common_mode_low"] = value_at(common["x"], np.abs(1 / admittance), BAND[0])
    result["common_mode_nyquist"] = value_at(common["x"], np.abs(1 / admittance), NYQUIST)

    # Sweep both pads for the clamp tables
    print(f"ibis: {name} dc sweep of both pads from {SWEEP_LOW} to {SWEEP_HIGH} V", flush=True)
    spice.run(clamp_deck(header, cells), folder, "clamp")
    data = spice.read_wrdata(folder / "clamp.dat", ["ipadp", "ipadn"])
    result["sweep"] = {"v": data["x"].tolist(), "ipadp": data["ipadp"].tolist(), "ipadn": data["ipadn"].tolist()}
    tables = {}
    for pad, key in (("padp", "ipadp"), ("padn", "ipadn")):
        ground, power = clamp_tables(data["x"], data[key], vdd)
        tables[pad] = {"gnd_clamp": ground, "power_clamp": power}
    result["tables"] = tables
    result["leakage_operating"] = max(largest_leakage(data["x"], data[key], 0, vdd) for key in ("ipadp", "ipadn"))
    result["leakage_sweep"] = max(largest_leakage(data["x"], data[key], -vdd, 2 * vdd) for key in ("ipadp", "ipadn"))

    # Sweep padp against padn for the termination
    print(f"ibis: {name} dc sweep of padp - padn over +-{DIFFERENTIAL_SPAN} V", flush=True)
    spice.run(termination_deck(header, cells), folder, "termination")
    data = spice.read_wrdata(folder / "termination.dat", ["idiff"])
    result["r_diff"], result["r_diff_residual"] = slope_resistance(data["x"], data["idiff"])
    return result


FIGURES = [
    ("c_comp", 1e15, "fF"),
    ("c_comp_padp", 1e15, "fF"),
    ("c_comp_padn", 1e15, "fF"),
    ("r_diff", 1, "ohm"),
    ("r_diff_residual", 1, ""),
    ("pad_resistance_nyquist", 1, "ohm"),
    ("common_mode_low", 1, "ohm"),
    ("common_mode_nyquist", 1, "ohm"),
    ("ctle_gain_low", 1, ""),
    ("leakage_operating", 1e12, "pA"),
    ("leakage_sweep", 1e12, "pA"),
]


def print_corner(result):
    name = result["corner"]
    print(f"ibis bench at {name} (schematic):")
    for key, scale, unit in FIGURES:
        label = f"{key}_{unit.lower()}" if unit else key
        print(f"{label}_{name} = {result[key] * scale:.5g}")
    print(f"c_comp_band_low_ff_{name} = {result['c_comp_band'][0] * 1e15:.5g}")
    print(f"c_comp_band_high_ff_{name} = {result['c_comp_band'][1] * 1e15:.5g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "ibis"))
    parser.add_argument("--output", default=None, help="figures and tables as JSON (default FOLDER/ibis_runs.json)")
    args = parser.parse_args()
    names = [name for name in args.corners.split(",") if name]
    known = spice.all_corners()
    for name in names:
        if name not in known:
            print(f"ibis: unknown corner {name!r}", file=sys.stderr)
            return 2
    folder = pathlib.Path(args.folder)
    output = pathlib.Path(args.output) if args.output else folder / "ibis_runs.json"
    results = {}
    for name in names:
        try:
            results[name] = run_corner(name, folder)
        except (spice.SpiceError, ValueError, OSError) as error:
            print(f"ibis: {name} failed: {error}", file=sys.stderr)
            print("ibis bench: FAIL")
            return 1
        print_corner(results[name])
    print(f"ibis_cpu_seconds = {cpu_seconds():.3g}")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps({"bench": "benches/ibis.py", "band": list(BAND), "nyquist": NYQUIST,
                                  "pad_common_mode_drop": PAD_COMMON_MODE_DROP, "corners": results}, indent=1))
    print(f"ibis: wrote {output}")
    print("ibis bench: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
