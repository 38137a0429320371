#!/usr/bin/env python3
"""Data-path cases for the logic bench"""

import argparse
import math
import pathlib
import re
import resource
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
from sim.stimulus import PAYLOAD_BITS, PREAMBLE, prbs7  # noqa: E402

UI_PS = 125.0
WORD_BITS = 16
BURST_BITS = len(PREAMBLE) + PAYLOAD_BITS
BURST_WORDS = BURST_BITS // WORD_BITS
PERIOD = 127
SEQUENCE = prbs7(PERIOD)
FIRST_CHECKED_BIT = len(PREAMBLE) + 7
FAST = 0.004
DEFAULT_END_RUN = 10

# The reference clock's first rising edge sits this far into every 2 ns period
REF_PHASE_PS = 700.0
LEAD_IN_WORDS = 120
TAIL_WORDS = 30
SIMULATION_TIMEOUT_S = 120
BROKEN = "could not run"

RTL = ROOT / "rtl"
REGISTERS = {16: "burst_errors", 17: "error_count", 18: "burst_count", 19: "drops", 20: "repeats"}
REQUIRED = ["rx_logic", "burst_detect", "elastic", "prbs"]


# Bursts

def payload(phase):
    """56 PRBS7 bits starting at a phase of the 127-bit sequence."""
    if not isinstance(phase, int) or not 0 <= phase < PERIOD:
        raise ValueError(f"PRBS7 phase must be 0 to {PERIOD - 1}, not {phase!r}")
    return [SEQUENCE[(phase + index) % PERIOD] for index in range(PAYLOAD_BITS)]


def trailing_zeros(bits):
    count = 0
    for bit in reversed(bits):
        if bit:
            break
        count += 1
    return count


def longest_run(bits):
    best = run = 0
    previous = None
    for bit in bits:
        run = run + 1 if bit == previous else 1
        previous = bit
        best = max(best, run)
    return best


def phase_ending(zeros, start=0):
    """First PRBS7 phase from start on whose payload ends in exactly this many zeros."""
    for step in range(PERIOD):
        phase = (start + step) % PERIOD
        if trailing_zeros(payload(phase)) == zeros:
            return phase
    raise ValueError(f"no 56-bit PRBS7 payload ends in exactly {zeros} zeros")


def burst(phase):
    return list(PREAMBLE) + payload(phase)


def train(bit_lists, gaps, lead_in=LEAD_IN_WORDS * WORD_BITS):
    """Bursts after an idle lead-in, each gap in UI (fractions allowed) after the one before."""
    if len(gaps) != len(bit_lists) - 1:
        raise ValueError(f"{len(bit_lists)} bursts need {len(bit_lists) - 1} gaps, not {len(gaps)}")
    if lead_in < 0:
        raise ValueError(f"lead-in must not be negative, not {lead_in!r}")
    bursts = []
    start = float(lead_in)
    for index, bits in enumerate(bit_lists):
        if any(bit not in (0, 1) for bit in bits):
            raise ValueError(f"burst {index} holds a value that is not a bit")
        bursts.append({"start": start, "bits": list(bits)})
        if index < len(gaps):
            if gaps[index] <= 0:
                raise ValueError(f"gap {index} must be positive, not {gaps[index]!r}")
            start += len(bits) + gaps[index]
    return bursts


# Ring and demux

def last_transition(bits):
    """Index of the burst's last transition, counting the fall to idle after it."""
    padded = list(bits) + [0]
    for index in range(len(padded) - 1, 0, -1):
        if padded[index] != padded[index - 1]:
            return index
    return 0


def ring_slots(bursts, fast=0.0, tail=TAIL_WORDS * WORD_BITS):
    """Bit slots of the realigned ring: slot start times in UI, slot bits and first slots.

    The ring free-runs in the gaps, fast by the given fraction, from the last transition of
    the burst before. Each burst moves the ring's nearest slot boundary onto its first edge,
    so the slot count carries on and only the phase jumps.
    """
    if not bursts:
        raise ValueError("no bursts to send")
    if not -0.05 < fast < 0.05:
        raise ValueError(f"ring speed error of {fast!r} is outside 5 %")
    anchors = [(0, 0.0, 1.0 + fast)]
    first_slots = []
    for index, item in enumerate(bursts):
        slot, when, rate = anchors[-1]
        first = slot + math.floor((item["start"] - when) * rate + 0.5)
        if first < slot + 1 or (first_slots and first < first_slots[-1] + len(bursts[index - 1]["bits"])):
            raise ValueError(f"burst {index} at {item['start']!r} UI overlaps the one before")
        first_slots.append(first)
        anchors.append((first, item["start"], 1.0))
        last = last_transition(item["bits"])
        anchors.append((first + last, item["start"] + last, 1.0 + fast))

    final = bursts[-1]
    count = first_slots[-1] + len(final["bits"]) + tail
    count += -count % WORD_BITS
    starts = []
    bits = [0] * count
    anchor = 0
    for slot in range(count + 1):
        while anchor + 1 < len(anchors) and anchors[anchor + 1][0] <= slot:
            anchor += 1
        first, when, rate = anchors[anchor]
        starts.append(when + (slot - first) / rate)
    for first, item in zip(first_slots, bursts):
        bits[first:first + len(item["bits"])] = item["bits"]
    return {"starts": starts, "bits": bits, "first_slots": first_slots}


def demux_words(slots):
    """Word clock edges (ps) and raw words, raw bit 0 oldest, qa the even bits."""
    bits = slots["bits"]
    if len(bits) % WORD_BITS:
        raise ValueError(f"{len(bits)} slots do not fill whole words")
    rises = []
    words = []
    for index in range(len(bits) // WORD_BITS):
        chunk = bits[index * WORD_BITS:(index + 1) * WORD_BITS]
        words.append(sum(bit << place for place, bit in enumerate(chunk)))
        rises.append(slots["starts"][(index + 1) * WORD_BITS] * UI_PS)
    periods = [later - earlier for earlier, later in zip(rises, rises[1:])]
    word_ps = WORD_BITS * UI_PS
    if periods and not 0.9 * word_ps < min(periods) <= max(periods) < 1.1 * word_ps:
        raise ValueError(f"word clock periods of {min(periods):.1f} to {max(periods):.1f} ps")
    falls = [(earlier + later) / 2 for earlier, later in zip(rises, rises[1:])]
    falls.append(rises[-1] + word_ps / 2)
    return {"rises": rises, "falls": falls, "words": words}


def split_demux(word):
    """qa and qb of one raw word."""
    if not 0 <= word < 1 << WORD_BITS:
        raise ValueError(f"raw word {word!r} is not 16 bits")
    qa = sum(((word >> (2 * k)) & 1) << k for k in range(8))
    qb = sum(((word >> (2 * k + 1)) & 1) << k for k in range(8))
    return qa, qb


def write_schedule(path, timing):
    with open(path, "w") as handle:
        for rise, fall, word in zip(timing["rises"], timing["falls"], timing["words"]):
            handle.write(f"{rise:.3f} {fall:.3f} {word:04x}\n")


def pack(bits):
    """Words of 16 bits, bit 0 first in time; the last word is padded with idle."""
    padded = list(bits) + [0] * (-len(bits) % WORD_BITS)
    return [sum(bit << place for place, bit in enumerate(padded[start:start + WORD_BITS]))
            for start in range(0, len(padded), WORD_BITS)]


def checker_errors(bits):
    """Errors that the self-synchronising checker counts in one aligned burst."""
    return sum(bits[index] ^ bits[index - 6] ^ bits[index - 7]
               for index in range(FIRST_CHECKED_BIT, len(bits)))


# Simulation

def instance_names(source):
    """Instance names of the data-path modules inside rx_logic."""
    text = pathlib.Path(source).read_text()
    names = {}
    for module in ("burst_detect", "elastic", "prbs"):
        found = re.search(rf"^\s*{module}\s*(?:#\s*\(.*?\)\s*)?(\w+)\s*\(", text, re.M | re.S)
        if not found:
            raise RuntimeError(f"no {module} instance found in {source}")
        names[module] = found.group(1)
    return names


def compile_bench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not on PATH")
    sources = sorted(RTL.glob("*.sv"))
    missing = [name for name in REQUIRED if RTL / f"{name}.sv" not in sources]
    if missing:
        raise RuntimeError(f"missing sources: {', '.join(missing)}")
    names = instance_names(RTL / "rx_logic.sv")
    image = folder / "datapath_tb.vvp"
    command = ["iverilog", "-g2012", "-s", "datapath_tb", "-o", str(image),
               f"-DDETECTOR=dut.{names['burst_detect']}", f"-DBUFFER=dut.{names['elastic']}",
               f"-DCHECKER=dut.{names['prbs']}",
               str(ROOT / "benches" / "logic_tb" / "datapath_tb.sv")] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{result.stderr.strip()}")
    return image


def parse_log(path):
    rows, starts, registers, ending = [], [], {}, None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            try:
                if fields[0] == "R" and len(fields) == 15:
                    rows.append({"valid": int(fields[2]), "word": int(fields[3], 16),
                                 "burst_valid": int(fields[4]), "drops": int(fields[5]),
                                 "repeats": int(fields[6]), "burst_errors": int(fields[7]),
                                 "error_count": int(fields[8]), "burst_count": int(fields[9]),
                                 "fill_high": int(fields[10]), "fill_low": int(fields[11]),
                                 "gen_word": int(fields[12], 16), "running": int(fields[13]),
                                 "fill": int(fields[14])})
                elif fields[0] == "S" and len(fields) == 3:
                    starts.append(int(fields[2]))
                elif fields[0] == "G" and len(fields) == 3:
                    registers[REGISTERS[int(fields[1])]] = int(fields[2])
                elif fields[0] == "E" and len(fields) == 4:
                    ending = [int(field) for field in fields[1:]]
                else:
                    raise ValueError
            except (ValueError, KeyError, IndexError):
                raise ValueError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
    if ending is None or len(registers) != len(REGISTERS) or not rows:
        raise ValueError(f"{path} ends before the final register reads")
    return {"rows": rows, "starts": starts, "registers": registers}


def simulate(image, folder, name, timing, end_run=None, control=5):
    schedule = folder / f"{name}.schedule"
    log = folder / f"{name}.log"
    write_schedule(schedule, timing)
    if log.exists():
        log.unlink()
    command = ["vvp", "-n", str(image), f"+schedule={schedule}", f"+log={log}",
               f"+ref_phase={REF_PHASE_PS}", f"+control={control}"]
    if end_run is not None:
        command.append(f"+end_run={end_run}")
    result = subprocess.run(command, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT_S)
    (folder / f"{name}.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not log.exists():
        raise RuntimeError(f"vvp failed for {name} (exit {result.returncode})")
    return parse_log(log)


# Checks

def valid_runs(rows):
    runs, current = [], []
    for row in rows:
        if row["valid"]:
            current.append(row["word"])
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    return runs


def compare_runs(runs, expected):
    """Problems between the received valid runs and the expected bursts' words."""
    problems = []
    for index, (got, want) in enumerate(zip(runs, expected)):
        if got != want:
            problems.append(f"burst {index}: {len(got)} valid words, expected {len(want)}"
                            + ("" if len(got) != len(want) else ", contents differ"))
    if len(runs) != len(expected):
        problems.append(f"{len(runs)} valid runs for {len(expected)} bursts")
    return problems


def recentring(rows):
    """Drops and repeats, the ones that touched a valid word, and cycles spent waiting."""
    touched = waits = 0
    for index in range(1, len(rows)):
        row, before = rows[index], rows[index - 1]
        if row["drops"] != before["drops"] and row["valid"]:
            touched += 1
        if row["repeats"] != before["repeats"]:
            after = rows[index + 1] if index + 1 < len(rows) else row
            if row["valid"] or after["valid"]:
                touched += 1
        unchanged = row["drops"] == before["drops"] and row["repeats"] == before["repeats"]
        if (before["fill_high"] or before["fill_low"]) and unchanged:
            waits += 1
    fills = [row["fill"] for row in rows if row["running"]]
    return {"drops": rows[-1]["drops"], "repeats": rows[-1]["repeats"],
            "touched": touched, "waits": waits,
            "fill": (min(fills), max(fills)) if fills else (0, 0)}


def burst_error_list(rows):
    """burst_errors as each burst closes."""
    found = []
    for before, row in zip(rows, rows[1:]):
        if row["burst_count"] != before["burst_count"]:
            found.append(row["burst_errors"])
    return found


def rising_edges(rows, key):
    return sum(1 for before, row in zip(rows, rows[1:]) if row[key] and not before[key])


def register_problems(result):
    last = result["rows"][-1]
    return [f"register {name} reads {value}, counter holds {last[name]}"
            for name, value in result["registers"].items() if value != last[name]]


def judge(name, result, bursts, received, errors, offsets=None, need_waits=False,
          burst_valid=True):
    """Pass or fail a run against the bursts it sent."""
    rows = result["rows"]
    expected = [pack(bits)[:BURST_WORDS] for bits in received]
    problems = compare_runs(valid_runs(rows), expected)
    moves = recentring(rows)
    if moves["touched"]:
        problems.append(f"{moves['touched']} drops or repeats touched a valid word")
    if need_waits and moves["waits"] == 0:
        problems.append("the buffer never had to wait, so the case did not exercise a lone idle word")
    per_burst = burst_error_list(rows)
    if per_burst != errors:
        problems.append(f"burst_errors {per_burst}, expected {errors}")
    if rows[-1]["error_count"] != sum(errors):
        problems.append(f"error_count {rows[-1]['error_count']}, expected {sum(errors)}")
    if offsets is not None and result["starts"] != offsets:
        problems.append(f"offsets {result['starts']}, expected {offsets}")
    flags = rising_edges(rows, "burst_valid")
    if burst_valid and flags != len(bursts):
        problems.append(f"burst_valid rose {flags} times for {len(bursts)} bursts")
    problems += register_problems(result)
    detail = (f"{len(bursts)} bursts, {sum(len(run) for run in valid_runs(rows))} valid words, "
              f"errors {sum(per_burst)}, drops {moves['drops']}, repeats {moves['repeats']}, "
              f"waits {moves['waits']}, fill {moves['fill'][0]} to {moves['fill'][1]}, "
              f"burst_valid rises {flags}")
    if problems:
        detail += "; " + "; ".join(problems[:4])
    return {"name": name, "passed": not problems, "detail": detail}


def run_train(image, folder, name, bit_lists, gaps, fast=0.0, end_run=None, received=None,
              errors=None, need_waits=False, check_offsets=True):
    bursts = train(bit_lists, gaps)
    slots = ring_slots(bursts, fast)
    timing = demux_words(slots)
    result = simulate(image, folder, name, timing, end_run=end_run)
    received = received if received is not None else [item["bits"] for item in bursts]
    errors = errors if errors is not None else [checker_errors(bits) for bits in received]
    offsets = [slot % WORD_BITS for slot in slots["first_slots"]] if check_offsets else None
    return judge(name, result, bursts, received, errors, offsets, need_waits)


# Cases

def case_back_to_back(image, folder):
    """Every offset, payloads ending in no zero and in six zeros, 16 UI gaps."""
    bit_lists, gaps = [], []
    phase = 0
    for offset in range(WORD_BITS):
        for zeros in (0, 6):
            phase = phase_ending(zeros, phase + 1)
            bit_lists.append(burst(phase))
            gaps.append(16.0 if zeros == 0 else 17.0)
    gaps.pop()
    offsets = {slot % WORD_BITS for slot in ring_slots(train(bit_lists, gaps))["first_slots"]}
    if len(offsets) != WORD_BITS:
        raise ValueError(f"the schedule reaches only offsets {sorted(offsets)}")
    return run_train(image, folder, "back_to_back", bit_lists, gaps)


def case_walk(image, folder, count=80, step=0.45):
    """Each burst 0.45 UI later than the free-running ring expects."""
    if count * step < WORD_BITS:
        raise ValueError(f"{count} steps of {step} UI do not walk the word clock a whole word")
    bit_lists = [burst((index * 37) % PERIOD) for index in range(count)]
    return run_train(image, folder, "walk", bit_lists, [16.0 + step] * (count - 1))


def case_fast(image, folder, count=100, shortening=0.32):
    """Ring 0.4 % fast in the gaps, gaps shortened so the writer gains on the reader."""
    bit_lists = [burst((index * 53) % PERIOD) for index in range(count)]
    return run_train(image, folder, "fast_lone_idle", bit_lists, [16.0 - shortening] * (count - 1),
                     fast=FAST, need_waits=True)


ERROR_FLIPS = [[], [10], [30], [61], [20, 26], [57], [8], [15, 40, 41], []]


def flipped(bits, places):
    result = list(bits)
    for place in places:
        if not len(PREAMBLE) <= place < len(bits):
            raise ValueError(f"flip at bit {place} is outside the payload")
        result[place] ^= 1
    return result


def case_errors(image, folder):
    """Bits flipped at known places, counted exactly."""
    bit_lists = []
    for index, places in enumerate(ERROR_FLIPS):
        bits = flipped(burst((index * 29) % PERIOD), places)
        if longest_run(bits) >= 8:
            raise ValueError(f"flips {places} make a run that would end burst {index}")
        bit_lists.append(bits)
    return run_train(image, folder, "prbs_errors", bit_lists, [16.0] * (len(bit_lists) - 1))


def with_run(bits, length, across=3 * WORD_BITS):
    """Burst with a run of ones of this length across the start of a word, idle after it."""
    first = across - length // 2
    if first <= len(PREAMBLE) or first + length >= len(bits):
        raise ValueError(f"a run of {length} does not fit across bit {across}")
    result = list(bits[:first - 1]) + [0] + [1] * length
    return result + [0] * (len(bits) - len(result))


def case_end_run(image, folder, end_run):
    """A run one shorter than end_run leaves the burst whole, a run of end_run ends it."""
    short, long = with_run(burst(20), end_run - 1), with_run(burst(60), end_run)
    bit_lists = [burst(0), short, burst(40), long, burst(80)]
    cut = long[:3 * WORD_BITS]
    received = [bit_lists[0], short, bit_lists[2], cut, bit_lists[4]]
    # Leave the register at its reset value for the default threshold
    written = None if end_run == DEFAULT_END_RUN else end_run
    return run_train(image, folder, f"end_run_{end_run}", bit_lists, [16.0] * 4,
                     end_run=written, received=received)


def case_lost_bits(image, folder, lost, name):
    """Middle burst with preamble bits sampled wrong, at every offset, between two clean bursts.

    A lost first bit cannot be told from idle, so that burst aligns two bits late and its
    checker counts the two idle bits that it takes in. Later lost bits are recovered.
    """
    bit_lists, received, gaps = [], [], []
    for offset in range(WORD_BITS):
        first, middle, last = burst(offset), burst(offset + 40), burst(offset + 80)
        damaged = [bit ^ (index in lost) for index, bit in enumerate(middle)]
        late = 2 if 0 in lost else 0
        bit_lists += [first, damaged, last]
        received += [first, damaged[late:] + [0] * late, last]
        # Move the middle burst by one more bit each time round
        gaps += [16.0 + offset, 16.0, 16.0 + (WORD_BITS - offset)]
    gaps.pop()
    errors = [checker_errors(bits) for bits in received]
    return run_train(image, folder, name, bit_lists, gaps, received=received, errors=errors,
                     check_offsets=False)


def case_generator(image, folder):
    """PRBS7 from the generator, word[0] first."""
    bursts = train([burst(0)], [])
    result = simulate(image, folder, "generator", demux_words(ring_slots(bursts)))
    bits = []
    for row in result["rows"]:
        if row["gen_word"]:
            bits += [(row["gen_word"] >> place) & 1 for place in range(WORD_BITS)]
    wrong = sum(bits[index] ^ bits[index - 6] ^ bits[index - 7] for index in range(7, len(bits)))
    passed = len(bits) >= 64 * WORD_BITS and wrong == 0
    return {"name": "prbs_generator", "passed": passed,
            "detail": f"{len(bits)} bits, {wrong} against x^7 + x^6 + 1"}


def run_cases(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"logic_data: compiling the testbench in {folder}", flush=True)
    try:
        image = compile_bench(folder)
    except (RuntimeError, OSError) as error:
        return [{"name": "datapath_compile", "passed": False, "detail": f"{BROKEN}: {error}"}]
    cases = [
        ("back_to_back", lambda: case_back_to_back(image, folder)),
        ("walk", lambda: case_walk(image, folder)),
        ("fast_lone_idle", lambda: case_fast(image, folder)),
        ("prbs_errors", lambda: case_errors(image, folder)),
        ("end_run_8", lambda: case_end_run(image, folder, 8)),
        ("end_run_10", lambda: case_end_run(image, folder, 10)),
        ("end_run_15", lambda: case_end_run(image, folder, 15)),
        ("lost_first_bit", lambda: case_lost_bits(image, folder, {0}, "lost_first_bit")),
        ("lost_third_bit", lambda: case_lost_bits(image, folder, {2}, "lost_third_bit")),
        ("lost_second_and_fourth_bits",
         lambda: case_lost_bits(image, folder, {1, 3}, "lost_second_and_fourth_bits")),
        ("prbs_generator", lambda: case_generator(image, folder)),
    ]
    results = []
    for name, run in cases:
        print(f"logic_data: running {name}", flush=True)
        try:
            results.append(run())
        except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
            results.append({"name": name, "passed": False, "detail": f"{BROKEN}: {error}"})
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(ROOT / "build" / "logic_data"))
    args = parser.parse_args()
    results = run_cases(args.folder)
    for result in results:
        print(f"{'pass' if result['passed'] else 'FAIL'} {result['name']}: {result['detail']}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    seconds = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"cases = {len(results)}")
    print(f"failures = {sum(not result['passed'] for result in results)}")
    print(f"logic_data: {seconds:.1f} s of CPU with the simulations")
    # A case that could not run is no listed miss, so the command fails
    return 1 if any(result["detail"].startswith(BROKEN) for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
