#!/usr/bin/env python3
"""Writes views/majolica_lock_rx.ibs"""

import argparse
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.ibis import clamp_tables  # noqa: E402

VIEWS = ROOT / "views"
IBIS_FILE = "majolica_lock_rx.ibs"
RECORD_FILE = "majolica_lock_rx.toml"
AMI_FILE = "majolica_lock_rx.ami"
AMI_LIBRARY = "majolica_lock_rx_x86_64.so"
COMPONENT = "majolica_lock_rx"
RECEIVER_MODEL = "majolica_rx"
TERMINATION_MODEL = "majolica_term"
PINS = ("padp", "padn")

# Columns of a [Model]: min holds the slow corner and max the fast one, except C_comp, whose
# min and max hold its smallest and largest values.
COLUMNS = {"typ": "tt", "min": "ss", "max": "ff"}

# Worst seed's sampler offset at the sampler inputs over tt, ss and ff (ring_mismatch bench,
# 16 seeds, schematic, CI run of b500243 with both CTLE stages). Divided by the lowest CTLE
# low-frequency gain, it gives vdiff at the pads.
SAMPLER_OFFSET = 12.9e-3

# The two pads' clamp currents may differ by this share of the larger before the model, which
# serves both pads, is refused.
PAD_AGREEMENT = 0.01


class GeneratorError(RuntimeError):
    pass


def load_runs(path):
    """The bench's JSON, with the three corners the columns need."""
    path = pathlib.Path(path)
    try:
        runs = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise GeneratorError(f"cannot read the runs in {path}: {error}; run make ibis") from None
    corners = runs.get("corners") if isinstance(runs, dict) else None
    if not isinstance(corners, dict):
        raise GeneratorError(f"{path} holds no corners")
    missing = [name for name in COLUMNS.values() if name not in corners]
    if missing:
        raise GeneratorError(f"{path} lacks the corners {', '.join(missing)}")
    for name in COLUMNS.values():
        for key in ("c_comp", "r_diff", "vdd", "temp", "ctle_gain_low", "sweep"):
            if key not in corners[name]:
                raise GeneratorError(f"{path}: corner {name} lacks {key}")
    return runs


def pad_tables(corner):
    """Clamp rows of a corner from padp's sweep, once padn's agrees with it."""
    sweep = corner["sweep"]
    tables = {}
    for pad, key in (("padp", "ipadp"), ("padn", "ipadn")):
        ground, power = clamp_tables(sweep["v"], sweep[key], corner["vdd"])
        tables[pad] = {"gnd_clamp": ground, "power_clamp": power}
    for kind in ("gnd_clamp", "power_clamp"):
        first = [row[1] for row in tables["padp"][kind]]
        second = [row[1] for row in tables["padn"][kind]]
        scale = max(max(abs(value) for value in first + second), 1e-30)
        worst = max(abs(a - b) for a, b in zip(first, second))
        if worst > PAD_AGREEMENT * scale:
            raise GeneratorError(f"corner {corner['corner']}: padp and padn {kind} differ by {worst:.3g} A")
    return tables["padp"]


def model_values(runs):
    """Every number the .ibs and its record carry."""
    corners = runs["corners"]
    column = {label: corners[name] for label, name in COLUMNS.items()}
    c_comp = [column[label]["c_comp"] for label in COLUMNS]
    gain = min(column[label]["ctle_gain_low"] for label in COLUMNS)
    if not gain > 0:
        raise GeneratorError(f"CTLE low-frequency gain of {gain} cannot refer the sampler offset to the pads")
    vdiff = math.ceil(SAMPLER_OFFSET / gain * 1e3) / 1e3
    common_mode = column["typ"]["vdd"] - runs["pad_common_mode_drop"]
    tables = {label: pad_tables(column[label]) for label in COLUMNS}
    rows = {}
    for kind in ("gnd_clamp", "power_clamp"):
        voltages = [row[0] for row in tables["typ"][kind]]
        for label in ("min", "max"):
            if [row[0] for row in tables[label][kind]] != voltages:
                raise GeneratorError(f"{kind} rows of the {label} corner are not on the typical rows")
        rows[kind] = [(voltage,) + tuple(tables[label][kind][index][1] for label in ("typ", "min", "max"))
                      for index, voltage in enumerate(voltages)]
    return {
        "c_comp": [column["typ"]["c_comp"], min(c_comp), max(c_comp)],
        "r_series": [column[label]["r_diff"] for label in ("typ", "min", "max")],
        "voltage_range": [column[label]["vdd"] for label in ("typ", "min", "max")],
        "temperature_range": [column[label]["temp"] for label in ("typ", "min", "max")],
        "vdiff": vdiff,
        "vinl": round(common_mode - vdiff / 2, 4),
        "vinh": round(common_mode + vdiff / 2, 4),
        "common_mode": common_mode,
        "ctle_gain_low": gain,
        "rows": rows,
        "band_spread": max(max(abs(edge / corner["c_comp"] - 1) for edge in corner["c_comp_band"])
                           for corner in column.values()),
        "leakage": max(corner["leakage_sweep"] for corner in column.values()),
    }


def _columns(values, unit=""):
    return "".join(f"{f'{value:.6g}{unit}':<13}" for value in values).rstrip()


def ibis_text(values, runs):
    corners = runs["corners"]
    band = runs["band"]
    lines = [
        "[IBIS Ver]     7.0",
        f"[File Name]    {IBIS_FILE}",
        "[File Rev]     0.1",
        "[Source]       Transistor sweeps of the schematic in ngspice on the ASAP7",
        "               predictive PDK (benches/ibis.py, make ibis), at tt, ss and ff.",
        "               No figure comes from an extracted layout.",
        "[Notes]        Written by views/ibis_gen.py from the runs of benches/ibis.py.",
        "               Do not edit; run make ibis.",
        "",
        "               C_comp is the susceptance of each pad over 2 pi f at",
        f"               {runs['nyquist'] / 1e9:g} GHz, the Nyquist frequency, with the pads driven",
        "               differentially at their common mode. It holds the pad and",
        "               ESD capacitance and the CTLE input. Over",
        f"               {band[0] / 1e6:g} MHz to {band[1] / 1e9:g} GHz it lies within "
        f"{math.ceil(values['band_spread'] * 1e3) / 10:g}% of that value.",
        "",
        "               The on-die termination is 2 x 50 ohm to a centre tap that",
        "               is decoupled to ground and has no DC path. Its differential",
        f"               part is the Series model {TERMINATION_MODEL} between the pads.",
        "               The centre tap's common-mode path (25 ohm and the tap",
        "               capacitor) is not modelled, so the common mode of this model",
        "               sees C_comp alone.",
        "",
        "               No ESD diodes are drawn, so the clamp tables hold the CTLE",
        "               input's gate leakage alone, at most "
        f"{math.ceil(values['leakage'] * 1e10) / 10:g} nA over the sweep.",
        "               The die has no package model: R_pkg, L_pkg and C_pkg are 0.",
        "",
        "| Columns: typ is tt, min is ss (slow, hot, low supply), max is ff",
        "| (fast, cold, high supply). C_comp's min and max are its smallest",
        "| and largest values over the three corners.",
        "|",
        "| Corner  vdd     temp   C_comp     R diff",
    ]
    for name in ("tt", "ss", "ff"):
        corner = corners[name]
        lines.append(f"| {name:<7} {corner['vdd']:<7.4g} {corner['temp']:<6.4g} "
                     f"{corner['c_comp'] * 1e15:<7.2f}fF  {corner['r_diff']:.2f} ohm")
    lines += [
        "|",
        f"[Component]    {COMPONENT}",
        "[Manufacturer] majolica-lock",
        "[Package]",
        "| variable  typ   min   max",
        "R_pkg       0     0     0",
        "L_pkg       0nH   0nH   0nH",
        "C_pkg       0pF   0pF   0pF",
        "|",
        "[Pin]  signal_name  model_name",
        f"padp   padp         {RECEIVER_MODEL}",
        f"padn   padn         {RECEIVER_MODEL}",
        "vdd    vdd          POWER",
        "vss    vss          GND",
        "|",
        "[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max",
        f"padp        padn     {values['vdiff'] * 1e3:g}mV   0ns         NA          NA",
        "|",
        "[Series Pin Mapping]  pin_2  model_name",
        f"padp                  padn   {TERMINATION_MODEL}",
        "|",
        f"[Model]        {RECEIVER_MODEL}",
        "Model_type     Input",
        "Polarity       Non-Inverting",
        f"Vinl = {values['vinl']:g}V",
        f"Vinh = {values['vinh']:g}V",
        "| variable     typ          min          max",
        "C_comp         " + _columns([value * 1e15 for value in values["c_comp"]], "fF"),
        "|",
        "[Temperature Range]  " + _columns(values["temperature_range"]),
        "[Voltage Range]      " + _columns(values["voltage_range"], "V"),
        "|",
        "[GND Clamp]",
        "| voltage  I(typ)       I(min)       I(max)",
    ]
    lines += [_row(row) for row in values["rows"]["gnd_clamp"]]
    lines += [
        "|",
        "[POWER Clamp]",
        "| voltage  I(typ)       I(min)       I(max)",
    ]
    lines += [_row(row) for row in values["rows"]["power_clamp"]]
    lines += [
        "|",
        "[Algorithmic Model]",
        f"Executable Linux_gcc_64  {AMI_LIBRARY}  {AMI_FILE}",
        "[End Algorithmic Model]",
        "|",
        f"[Model]        {TERMINATION_MODEL}",
        "Model_type     Series",
        "[Voltage Range]      " + _columns(values["voltage_range"], "V"),
        "[R Series]           " + _columns(values["r_series"]),
        "|",
        "[End]",
    ]
    return "\n".join(lines) + "\n"


def _row(row):
    voltage, *currents = row
    # Print rounding residue (below an attoampere) as zero
    text = [f"{0.0 if abs(current) < 1e-18 else current:.4e}" for current in currents]
    return f"{voltage:<8.4g} " + "  ".join(f"{item:<11}" for item in text).rstrip()


def record_text(values, runs):
    corners = runs["corners"]
    lines = [
        "# Written by views/ibis_gen.py from the runs of benches/ibis.py (make ibis); do not edit.",
        "# Figures of the schematic in ngspice, SI units. Columns are typ, min, max.",
        "",
        "[model]",
        f'name = "{RECEIVER_MODEL}"',
        'model_type = "Input"',
        f"c_comp = {_toml_list(values['c_comp'])}",
        f"vinl = {values['vinl']:.6g}",
        f"vinh = {values['vinh']:.6g}",
        "",
        "[diff_pin]",
        'pin = "padp"',
        'inv_pin = "padn"',
        f"vdiff = {values['vdiff']:.6g}",
        f"sampler_offset = {SAMPLER_OFFSET:.6g}",
        f"ctle_gain_low = {values['ctle_gain_low']:.6g}",
        "",
        "[termination]",
        f'model = "{TERMINATION_MODEL}"',
        f"r_series = {_toml_list(values['r_series'])}",
    ]
    for name in ("tt", "ss", "ff"):
        corner = corners[name]
        lines += ["", f"[corners.{name}]"]
        for key in ("vdd", "temp", "c_comp", "c_comp_padp", "c_comp_padn", "r_diff", "pad_resistance_nyquist",
                    "common_mode_low", "common_mode_nyquist", "ctle_gain_low", "leakage_operating",
                    "leakage_sweep"):
            lines.append(f"{key} = {float(corner[key]):.6g}")
        lines.append(f"c_comp_band = {_toml_list(corner['c_comp_band'])}")
    return "\n".join(lines) + "\n"


def _toml_list(values):
    return "[" + ", ".join(f"{float(value):.6g}" for value in values) + "]"


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*$")
SCALE = {"": 1.0, "T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15}


def ibis_number(text):
    """An IBIS number with its scale letter and unit (for example 16mV or 1.5e-3)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not an IBIS number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def model_section(text, model):
    """Lines of one [Model], comments removed, up to the next [Model] or [End]."""
    lines = []
    inside = False
    for line in text.splitlines():
        body = line.split("|", 1)[0].rstrip()
        keyword = re.match(r"^\[([^\]]+)\]\s*(.*)$", body)
        if keyword:
            name = keyword.group(1).strip().lower().replace("_", " ")
            if name == "model":
                inside = keyword.group(2).split()[:1] == [model]
                continue
            if name == "end" or name == "component":
                inside = False
        if inside and body.strip():
            lines.append(body)
    if not lines:
        raise ValueError(f"no [Model] {model}")
    return lines


def read_keyword_columns(text, model, keyword):
    """typ, min and max of a one-line keyword of a [Model] (for example [R Series])."""
    found = None
    for line in model_section(text, model):
        match = re.match(r"^\[([^\]]+)\]\s*(.*)$", line)
        if match and match.group(1).strip().lower() == keyword.lower():
            if found is not None:
                raise ValueError(f"[{keyword}] appears twice in [Model] {model}")
            fields = match.group(2).split()
            if len(fields) != 3:
                raise ValueError(f"[{keyword}] of [Model] {model} needs typ, min and max, got {fields}")
            found = [ibis_number(field) for field in fields]
    if found is None:
        raise ValueError(f"no [{keyword}] in [Model] {model}")
    return found


def read_table(text, pattern):
    """Rows of the first table under a component keyword such as [Diff Pin], comments removed."""
    rows = []
    inside = False
    for line in text.splitlines():
        body = line.split("|", 1)[0].rstrip()
        if body.startswith("["):
            if inside:
                break
            head = body[:body.index("]") + 1] if "]" in body else body
            inside = head.lower() == pattern.lower()
            continue
        if inside and body.strip():
            rows.append(body.split())
    if not inside and not rows:
        raise ValueError(f"no {pattern}")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default=str(ROOT / "build" / "ibis" / "ibis_runs.json"))
    parser.add_argument("--folder", default=str(VIEWS))
    args = parser.parse_args()
    print(f"ibis_gen: reading {args.runs}", flush=True)
    try:
        runs = load_runs(args.runs)
        values = model_values(runs)
    except (GeneratorError, ValueError, KeyError) as error:
        print(f"ibis_gen: {error}", file=sys.stderr)
        return 1
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / IBIS_FILE).write_text(ibis_text(values, runs))
    (folder / RECORD_FILE).write_text(record_text(values, runs))
    print(f"ibis_gen: wrote {folder / IBIS_FILE} and {folder / RECORD_FILE}")
    print(f"c_comp_typ_ff = {values['c_comp'][0] * 1e15:.5g}")
    print(f"c_comp_min_ff = {values['c_comp'][1] * 1e15:.5g}")
    print(f"c_comp_max_ff = {values['c_comp'][2] * 1e15:.5g}")
    print(f"r_series_typ_ohm = {values['r_series'][0]:.5g}")
    print(f"vdiff_mv = {values['vdiff'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
