#!/usr/bin/env python3
"""Slicer offset after trim and trim DAC reach"""

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))

import characterise  # noqa: E402
import frontend  # noqa: E402
import lanelib as ll  # noqa: E402
from lanelib import UI  # noqa: E402
from meas import mismatch, waves  # noqa: E402

# Mismatch sample
SEEDS = [f"slicer_sample_{n:02d}" for n in range(16)]
SIGMA_ONE_FIN = 0.025  # threshold sigma of one fin; n fins get SIGMA_ONE_FIN / sqrt(n)

# Arrangement: four draws share one amplifier as the four slicers of a lane do, the even
# positions on ck and the odd ones on ckb, and each deck holds two amplifiers
GROUP = 4
GROUPS_PER_DECK = 2

PERIOD = 2 * UI
SOURCE_OHM = 40
PAD_FARADS = "180f"
BOOST = frontend.BOOST
BITS = 7
CODES = 2 ** BITS
MIDDLE_CODE = 64
TABLE_CODES = (0, MIDDLE_CODE, CODES - 1)
TABLE_LIMIT = 3e-3

# Clocks start after the slicers' supply ramp; the first cycle of a deck is not read
CLOCK_START = 0.25e-9
WARM_CYCLES = 1

# Zero trim: decisions a step, ones against half as the logic counts them
SEARCH_CYCLES = 3

# The slicer sees amp_out this long after its clock crossing; on the slow ramps below a few ps
# move the level by a few microvolts
SAMPLE_DELAY = 3e-12

# Residual ramp around the middle level
RESIDUAL_HALF = 0.010
RESIDUAL_CYCLES = 20

# Ramp for draws whose outer trip lies beyond the DAC's end
CLIPPED_HALF = 0.045
CLIPPED_CYCLES = 36
RANGE_GUARD = 2e-3

# DC sweep of the pad for the amplifier's transfer
PAD_REACH = 0.35
PAD_SWEEP_STEP = 10e-3

# Offset sigmas that the DAC's reach must cover beyond the outer eye edge
SPREAD = 3


class SlicerError(RuntimeError):
    pass


def say(text):
    print(f"slicer: {text}", file=sys.stderr, flush=True)


# Logic

def zero_trim(decide, count, bits=BITS):
    """The read-training logic's zero-trim search on `count` slicers at once.

    Every code starts at the middle code with its top bit on trial. decide(codes) returns, for each
    slicer, whether it decided more ones than zeros at its code; a one keeps the trial bit. Returns
    the codes after the last bit: the highest code at which each slicer still decides ones.
    """
    codes = [1 << (bits - 1)] * count
    for bit in range(bits - 1, -1, -1):
        ones = list(decide(list(codes)))
        if len(ones) != count:
            raise SlicerError(f"{len(ones)} decisions for {count} slicers")
        for k in range(count):
            kept = codes[k] & ~((2 << bit) - 1)
            if ones[k]:
                kept |= 1 << bit
            codes[k] = kept | (1 << (bit - 1)) if bit else kept
    return codes


def majority(ones):
    """More ones than zeros in each row of decisions; an undecided read (None) counts as no one."""
    rows = [list(row) for row in ones]
    if not rows or any(len(row) % 2 == 0 or len(row) != len(rows[0]) for row in rows):
        raise SlicerError("majority needs the same odd number of decisions for each slicer")
    if any(not (value is True or value is False or value is None) for row in rows for value in row):
        raise SlicerError("a decision is neither 1, 0 nor undecided")
    return [2 * sum(value is True for value in row) > len(row) for row in rows]


def read_decisions(t, q, reads, vdd, band=0.3):
    """Decision at each read time: True, False, or None where q is within band * vdd of the middle.

    A slicer whose input lies within microvolts of its trip can still be resolving at the read,
    and such a read is no decision either way.
    """
    t, q = np.asarray(t, dtype=float), np.asarray(q, dtype=float)
    if not (np.isfinite(t).all() and np.isfinite(q).all()) or np.any(np.diff(t) <= 0):
        raise SlicerError("q holds a value that is not finite, or its time does not rise")
    values = waves.sample(t, q, reads)
    return [None if abs(v - vdd / 2) < band * vdd else bool(v > vdd / 2) for v in values]


# Figures

def dac_table(outputs, codes=TABLE_CODES, limit=TABLE_LIMIT):
    """Step and both ends of a DAC from its outputs at the table codes, in volts.

    The middle code must lie within `limit` of the straight line between the ends.
    """
    values = dict(zip(codes, outputs))
    if sorted(values) != sorted(codes) or not all(math.isfinite(v) for v in values.values()):
        raise SlicerError(f"DAC outputs {outputs} do not match codes {codes}")
    low, high = values[min(codes)], values[max(codes)]
    if not high > low:
        raise SlicerError(f"the DAC falls from code {min(codes)} to {max(codes)}")
    step = (high - low) / (max(codes) - min(codes))
    for code, value in values.items():
        if abs(value - (low + step * (code - min(codes)))) > limit:
            raise SlicerError(f"DAC code {code} is {(value - low - step * code) * 1e3:+.2f} mV off its line")
    return step, low, high


def outer_levels(levels, reference=None):
    """Worst outer eye edges over the boost codes: (upper, lower, mean middle) in volts.

    levels maps a boost code to its (lower, middle, upper) amp_out. Each edge is an outer level
    against the middle, or against `reference` when given; the largest over the codes is the one the
    DAC must reach.
    """
    if not levels:
        raise SlicerError("no amplifier levels")
    upper, lower = [], []
    for code, (low, middle, high) in levels.items():
        if not low < middle < high:
            raise SlicerError(f"boost code {code}: amp_out levels {low:.4f}, {middle:.4f}, {high:.4f} V do not rise")
        base = middle if reference is None else reference
        upper.append(high - base)
        lower.append(base - low)
    middles = [item[1] for item in levels.values()]
    return max(upper), max(lower), float(np.mean(middles))


def reach_margin(reach, edge, sigma, spread=SPREAD):
    """Least reach of the DAC over the sample less the eye edge and `spread` offset sigmas."""
    reach = np.asarray(reach, dtype=float)
    if reach.ndim != 1 or reach.size == 0 or not np.isfinite(reach).all():
        raise SlicerError("no DAC reach to judge")
    if not (math.isfinite(edge) and edge > 0 and math.isfinite(sigma) and sigma >= 0):
        raise SlicerError(f"eye edge {edge} or offset sigma {sigma} is not a positive number")
    return float(reach.min()) - (edge + spread * sigma)


def offsets_summary(residual, raw):
    """Worst residual and raw offsets of either sign, and the raw sample sigma, in volts."""
    residual = np.asarray(residual, dtype=float)
    raw = np.asarray(raw, dtype=float)
    for values in (residual, raw):
        if values.ndim != 1 or values.size < 2 or not np.isfinite(values).all():
            raise SlicerError("every offset list needs two or more finite values")
    if residual.size != raw.size:
        raise SlicerError("residual and raw offsets differ in count")
    worst = int(np.argmax(np.abs(residual)))
    worst_raw = int(np.argmax(np.abs(raw)))
    return {"offset_trim": float(abs(residual[worst])), "offset_trim_signed": float(residual[worst]),
            "worst_draw": worst, "raw_sigma": float(np.std(raw, ddof=1)),
            "raw_worst": float(raw[worst_raw]), "raw_worst_draw": worst_raw}


# Decks

def position_clock(k):
    return "ck" if k % 2 == 0 else "ckb"


def drawn_cells(netlist_text, seeds=SEEDS, sigma=SIGMA_ONE_FIN):
    """Every seed's slicer and trim DAC, drawn as subcircuits named after the cell and the seed."""
    cells = mismatch.split_cells(netlist_text)
    for cell in ("rx_term", "eq_amp", "trim_dac", "slicer"):
        if cell not in cells:
            raise SlicerError(f"the netlist holds no subcircuit {cell}")
    text = []
    for seed in seeds:
        for cell in ("slicer", "trim_dac"):
            copy, _ = mismatch.draw(cells[cell], seed, sigma_one_fin=sigma)
            text.append(copy)
    return "* slicers and trim DACs with their drawn threshold shifts\n" + "".join(text)


def amplifier(group):
    """Termination and amplifier of one group on the shared pad source."""
    return [f"Rpad{group} pad_src dq{group} {SOURCE_OHM}", f"Cpad{group} dq{group} 0 {PAD_FARADS}",
            f"Xterm{group} dq{group} en vdd_fe 0 rx_term",
            f"Xamp{group} dq{group} amp{group} vbias{group} b0 b1 b2 vdd_fe 0 eq_amp",
            f"Cw_amp{group} amp{group} 0 {{1f*wscale}}", f"Cw_vbias{group} vbias{group} 0 {{1f*wscale}}"]


def draw_instance(k, seed, code, group, vdd, slicer=True):
    """One draw: its DAC on the group's vbias and, when clocked, its slicer on the group's amp_out."""
    lines = characterise.dc_pins(f"c{k}", [(f"t{k}_{bit}", value) for bit, value in enumerate(ll.bits(code, BITS))], vdd)
    pins = " ".join(f"t{k}_{bit}" for bit in range(BITS))
    lines += [f"Xdac{k} {pins} vbias{group} thr{k} vdd_fe 0 trim_dac_{seed}", f"Cw_thr{k} thr{k} 0 {{1f*wscale}}"]
    if slicer:
        lines += [f"Xsl{k} amp{group} thr{k} {position_clock(k)} d{k} db{k} vdd_rx 0 slicer_{seed}",
                  f"Cw_d{k} d{k} 0 {{1f*wscale}}", f"Cw_db{k} db{k} 0 {{1f*wscale}}",
                  f"Nlp{k} ql{k} d{k} vdd_rx vdd_rx pmos_lvt l=20n nfin=2",
                  f"Nln{k} ql{k} d{k} 0 0 nmos_lvt l=20n nfin=2"]
    return lines


def clock_edge(corner_name):
    """Full ramp of the ideal clocks: the lane's fastest 10-90% edge at the corner, over 0.8."""
    if corner_name not in ll.FASTEST_CLOCK_EDGE:
        raise SlicerError(f"no clock edge is known at corner {corner_name!r}")
    return ll.FASTEST_CLOCK_EDGE[corner_name] / 0.8


def clocks(corner):
    edge = clock_edge(corner.name)
    lines = []
    for name, start in (("ck", CLOCK_START), ("ckb", CLOCK_START + PERIOD / 2)):
        lines += [f"V{name} {name} 0 pulse(0 {corner.vdd} {start - edge / 2:.5e} {edge:.4e} {edge:.4e} "
                  f"{PERIOD / 2 - edge:.5e} {PERIOD:.5e})", f"Cw_{name} {name} 0 {{1f*wscale}}"]
    return lines


def pad_source(pad):
    """A DC pad source for a number, or a behavioural one for (time, volts) points."""
    if isinstance(pad, (int, float)):
        return [f"Vpad pad_src 0 {pad:.6f}"]
    body = ", ".join(f"{t:.5e}, {v:.6f}" for t, v in pad)
    return [f"Bpad pad_src 0 v = pwl(time, {body})"]


def clocked_deck(corner, cells, title, name, draws, codes, pad, cycles):
    """Draws (indices into SEEDS) with their codes, clocked for `cycles` periods after the warm-up."""
    vdd = corner.vdd
    stop = CLOCK_START + (WARM_CYCLES + cycles) * PERIOD + 0.9 * PERIOD
    lines = [corner.preamble(f"slicer offsets, {title}"), f'.include "{cells}"', f"Vfe vdd_fe 0 {vdd}",
             ll.supply("rx", "vdd_rx", vdd)]
    lines += characterise.dc_pins("amp", [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(ll.bits(BOOST, 3))], vdd)
    lines += pad_source(pad) + clocks(corner)
    for group in sorted({k // GROUP for k in draws}):
        lines += amplifier(group)
    for k in draws:
        lines += draw_instance(k, SEEDS[k], codes[k], k // GROUP, vdd)
    lines += frontend.control(name, stop, deck_vectors(draws), ll.max_step(corner.name), [])
    return "\n".join(lines)


def deck_vectors(draws):
    groups = sorted({k // GROUP for k in draws})
    return (["v(ck)", "v(ckb)"] + [f"v(amp{g})" for g in groups] + [f"v(thr{k})" for k in draws]
            + [f"v(d{k})" for k in draws])


def dac_deck(corner, cells):
    """Every draw's DAC output at the table codes on one amplifier's vbias, by operating points."""
    vdd = corner.vdd
    lines = [corner.preamble("trim DAC tables"), f'.include "{cells}"', f"Vfe vdd_fe 0 {vdd}",
             f"Vpad pad_src 0 {ll.level_volts([0], vdd)[0]:.6f}"]
    lines += characterise.dc_pins("amp", [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(ll.bits(BOOST, 3))], vdd)
    lines += amplifier(0)
    count = len(SEEDS)
    for k in range(count):
        # one amplifier serves every DAC here, because they load vbias with a gate each
        lines += [line.replace(f"vbias{k // GROUP}", "vbias0") for line in
                  draw_instance(k, SEEDS[k], MIDDLE_CODE, k // GROUP, vdd, slicer=False)]
    body = []
    for code in TABLE_CODES:
        body += [f"alter vc{k}_t{k}_{bit} {vdd if value else 0}" for k in range(count)
                 for bit, value in enumerate(ll.bits(code, BITS))]
        body += ["op", f"echo table {code} " + " ".join(f"$&v(thr{k})" for k in range(count)) + " $&v(vbias0)"]
    return "\n".join(lines + characterise.control(body))


def level_deck(corner, pad_levels):
    """The amplifier's output at every boost code and PAM3 level, and its DC transfer at BOOST."""
    vdd = corner.vdd
    lines = [corner.preamble("amplifier levels"), f"Vfe vdd_fe 0 {vdd}", f"Vpad pad_src 0 {pad_levels[1]:.6f}"]
    lines += characterise.dc_pins("amp", [("en", 1)] + [(f"b{k}", b) for k, b in enumerate(ll.bits(BOOST, 3))], vdd)
    lines += amplifier(0)
    body = []
    for boost in range(8):
        body += [f"alter vamp_b{k} {vdd if value else 0}" for k, value in enumerate(ll.bits(boost, 3))]
        for index, volts in enumerate(pad_levels):
            body += [f"alter vpad {volts:.6f}", "op", f"echo level {boost} {index} $&v(amp0)"]
    body += [f"alter vamp_b{k} {vdd if value else 0}" for k, value in enumerate(ll.bits(BOOST, 3))]
    body += [f"dc vpad {-PAD_REACH:.4f} {vdd + PAD_REACH:.4f} {PAD_SWEEP_STEP}", "wrdata pad_transfer.txt v(amp0)"]
    return "\n".join(lines + characterise.control(body))


NUMBER = characterise.NUMBER


def parse_tables(log, count):
    """DAC outputs of every draw at each table code, and vbias."""
    tables = {}
    for code, values in re.findall(rf"^table (\d+) ((?:{NUMBER}\s*)+)$", log, re.MULTILINE):
        numbers = [float(x) for x in values.split()]
        if len(numbers) != count + 1:
            raise SlicerError(f"DAC code {code}: {len(numbers)} values printed, {count + 1} expected")
        if int(code) in tables:
            raise SlicerError(f"DAC code {code} printed twice")
        tables[int(code)] = numbers
    if sorted(tables) != sorted(TABLE_CODES):
        raise SlicerError(f"DAC operating points printed for codes {sorted(tables)}, not {sorted(TABLE_CODES)}")
    outputs = [[tables[code][k] for code in TABLE_CODES] for k in range(count)]
    return outputs, float(np.mean([tables[code][-1] for code in TABLE_CODES]))


def parse_levels(log):
    """amp_out at each boost code and level: {boost: (lower, middle, upper)}."""
    levels = {}
    for boost, index, value in re.findall(rf"^level (\d) (\d) ({NUMBER})\s*$", log, re.MULTILINE):
        if int(index) in levels.setdefault(int(boost), {}):
            raise SlicerError(f"boost code {boost} level {index} printed twice")
        levels[int(boost)][int(index)] = float(value)
    if sorted(levels) != list(range(8)) or any(sorted(v) != [0, 1, 2] for v in levels.values()):
        raise SlicerError("amp_out was not printed at every boost code and level")
    return {b: (v[0], v[1], v[2]) for b, v in levels.items()}


# Runs

class Runs:
    """Decks of one corner, run two at a time, with the CPU time they take."""

    def __init__(self, corner):
        self.corner = corner
        self.cpu = {}

    def run(self, decks):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        logs = ll.run_together(self.corner, decks)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
        label = "+".join(decks)
        self.cpu[label] = spent
        say(f"{label}: {spent:.1f} CPU s")
        return logs


def deck_sets(count=len(SEEDS)):
    per_deck = GROUP * GROUPS_PER_DECK
    return [list(range(first, min(first + per_deck, count))) for first in range(0, count, per_deck)]


def clocked(runs, cells, title, name, codes, pad, cycles):
    """Run every deck set and return, for each draw, its clock crossings, decisions and nodes."""
    corner = runs.corner
    sets = deck_sets()
    names = {f"{name}_{n}": draws for n, draws in enumerate(sets)}
    runs.run({deck: clocked_deck(corner, cells, title, deck, draws, codes, pad, cycles)
              for deck, draws in names.items()})
    found = {}
    first = CLOCK_START + WARM_CYCLES * PERIOD - PERIOD / 4
    for deck, draws in names.items():
        data = ll.read(corner, deck, deck_vectors(draws))
        for k in draws:
            t, clock = data[f"v({position_clock(k)})"]
            edges = frontend.crossings(t, clock, corner.vdd / 2)
            edges = edges[edges > first][:cycles]
            if edges.size != cycles:
                raise SlicerError(f"{deck}: {edges.size} {position_clock(k)} edges after the warm-up, {cycles} expected")
            instants = edges + SAMPLE_DELAY
            ones = read_decisions(*data[f"v(d{k})"], edges + 0.8 * PERIOD, corner.vdd)
            found[k] = {"instants": instants, "ones": ones,
                        "level": waves.sample(*data[f"v(amp{k // GROUP})"], instants),
                        "threshold": waves.sample(*data[f"v(thr{k})"], instants)}
    return found


def output_range(transfer):
    """Lowest and highest amp_out of the transfer's rising run around its middle."""
    out = np.asarray(transfer[1], dtype=float)
    if out.ndim != 1 or out.size < 3 or not np.isfinite(out).all():
        raise SlicerError("the amplifier's DC transfer is empty or not finite")
    rising = np.diff(out) > 0
    first = last = out.size // 2
    if not rising[min(first, rising.size - 1)]:
        raise SlicerError("the amplifier's DC transfer does not rise at its middle")
    while first > 0 and rising[first - 1]:
        first -= 1
    while last < rising.size and rising[last]:
        last += 1
    return float(out[first]), float(out[last])


def ramp_points(transfer, centre, half, cycles):
    """Pad points of a ramp of amp_out from centre - half to centre + half over the read cycles.

    Near the ends of the amplifier's range the ramp stops RANGE_GUARD short of them, so a trip
    beyond them shows as a ramp that never turns.
    """
    start = CLOCK_START + WARM_CYCLES * PERIOD - PERIOD / 2
    end = start + cycles * PERIOD
    lowest, highest = output_range(transfer)
    bottom, top = max(centre - half, lowest + RANGE_GUARD), min(centre + half, highest - RANGE_GUARD)
    if top - bottom < half:
        raise SlicerError(f"amp_out reaches {lowest * 1e3:.1f} to {highest * 1e3:.1f} mV, too little of "
                          f"{(centre - half) * 1e3:.1f} to {(centre + half) * 1e3:.1f} mV")
    if (bottom, top) != (centre - half, centre + half):
        say(f"the ramp about {centre * 1e3:.1f} mV stops at {bottom * 1e3:.1f} to {top * 1e3:.1f} mV, the amplifier's range")
    low, high = frontend.source_for(transfer, np.array([bottom, top]))
    return [(-1e-9, float(low)), (start, float(low)), (end, float(high)), (end + 1e-9, float(high))]


def trips(found, half, cycles):
    """Trip point and mean threshold of every draw from a ramp's levels and decisions."""
    band = max(frontend.TRIP_BAND, 2.5 * 2 * half / cycles)
    result = {}
    for k, item in found.items():
        decided = np.array([value is not None for value in item["ones"]])
        if decided.sum() < cycles - 2:
            raise SlicerError(f"draw {SEEDS[k]}: {cycles - decided.sum()} of {cycles} reads undecided")
        if not decided.all():
            say(f"draw {SEEDS[k]}: {cycles - decided.sum()} undecided read left out of the trip")
        ones = np.array([bool(value) for value in item["ones"]])
        try:
            trip, low, high = frontend.trip_point(item["level"][decided], ones[decided], band=band)
        except ValueError as failure:
            raise SlicerError(f"draw {SEEDS[k]}: {failure}") from None
        result[k] = (trip, high - low, float(np.mean(item["threshold"])))
    return result


def measure(corner):
    netlist = Path(corner.netlist).read_text()
    cells = corner.folder / "drawn_cells.sp"
    cells.write_text(drawn_cells(netlist))
    count = len(SEEDS)
    runs = Runs(corner)
    vdd = corner.vdd

    # DAC tables, amplifier levels and transfer
    pad_levels = ll.level_volts([-1, 0, 1], vdd)
    logs = runs.run({"tables": dac_deck(corner, cells), "levels": level_deck(corner, pad_levels)})
    outputs, vbias = parse_tables(logs["tables"], count)
    levels = parse_levels(logs["levels"])
    source, columns = characterise.read_columns(corner.folder / "pad_transfer.txt", ["v(amp0)"])
    transfer = (source, columns["v(amp0)"])
    tables = [dac_table(values) for values in outputs]
    upper_edge, lower_edge, _ = outer_levels(levels)
    low_level, middle_level, high_level = levels[BOOST]
    say(f"vbias {vbias * 1e3:.1f} mV; amp_out at boost {BOOST}: {low_level * 1e3:.1f}, {middle_level * 1e3:.1f}, "
        f"{high_level * 1e3:.1f} mV; outer edges over the boost codes +{upper_edge * 1e3:.1f} / -{lower_edge * 1e3:.1f} mV")

    # zero trim with the pad held at the middle symbol
    trimmed, last = search(runs, cells, "trim", "zero trim", pad_levels[1])
    ends = [SEEDS[k] for k, code in enumerate(trimmed) if code in (0, CODES - 1)]
    if ends:
        raise SlicerError(f"the zero trim reached the end of the DAC for {', '.join(ends)}")
    middle_seen = [float(np.mean(last[k]["level"])) for k in range(count)]

    # residual and raw offsets at the trimmed codes
    lsb = max(step for step, _, _ in tables)
    centre = float(np.mean(middle_seen)) - lsb / 2
    points = ramp_points(transfer, centre, RESIDUAL_HALF, RESIDUAL_CYCLES)
    found = clocked(runs, cells, "residual at the trimmed codes", "residual", trimmed, points, RESIDUAL_CYCLES)
    middle = trips(found, RESIDUAL_HALF, RESIDUAL_CYCLES)
    residual = [middle[k][0] - middle_seen[k] for k in range(count)]
    raw = [middle[k][0] - middle[k][2] for k in range(count)]

    # the same search with the pad held at each outer symbol, and a deck at the codes found
    outer, clipped = {}, {}
    for side, index, end_code in (("upper", 2, CODES - 1), ("lower", 0, 0)):
        codes, _ = search(runs, cells, side, f"{side} level search", pad_levels[index])
        found = clocked(runs, cells, f"{side} level at the codes found", f"{side}_found", codes, pad_levels[index],
                        SEARCH_CYCLES)
        ones = majority([found[k]["ones"] for k in range(count)])
        clipped[side] = [SEEDS[k] for k in range(count) if codes[k] == end_code]
        wrong = [SEEDS[k] for k in range(count) if not ones[k] and codes[k] != 0]
        if wrong:
            say(f"{side} level: {', '.join(wrong)} decided 0 at the code the search kept, so its trip lies "
                "within microvolts of that threshold")
        outer[side] = [outer_offset(found[k], tables[k][0]) for k in range(count)]

        # a draw whose trip the DAC cannot reach gets its trip from a ramp toward the middle level
        ends = [k for k in range(count) if codes[k] == end_code]
        if ends:
            level = float(np.mean([found[k]["level"] for k in ends]))
            direction = -1 if side == "upper" else 1
            centre = level + direction * (CLIPPED_HALF - 2 * lsb)
            points = ramp_points(transfer, centre, CLIPPED_HALF, CLIPPED_CYCLES)
            ramped = clocked(runs, cells, f"{side} level, draws beyond the DAC", f"{side}_beyond", codes, points,
                             CLIPPED_CYCLES)
            beyond = trips({k: ramped[k] for k in ends}, CLIPPED_HALF, CLIPPED_CYCLES)
            for k in ends:
                outer[side][k] = beyond[k][0] - beyond[k][2]
        say(f"{side} level codes {codes}; raw offsets (mV) {np.round(np.array(outer[side]) * 1e3, 1).tolist()}"
            + (f"; the DAC ends before the trip of {', '.join(clipped[side])}" if clipped[side] else ""))

    return {"vbias": vbias, "tables": tables, "levels": levels, "upper_edge": upper_edge, "lower_edge": lower_edge,
            "trimmed": trimmed, "middle_seen": middle_seen, "residual": residual, "raw": raw,
            "bracket": max(item[1] for item in middle.values()), "outer": outer, "clipped": clipped,
            "cpu": runs.cpu}


def search(runs, cells, name, title, pad_volts):
    """The zero-trim search of every draw with the pad held at pad_volts; returns the codes and the
    last step's reads."""
    count = len(SEEDS)
    steps = []

    def decide(codes):
        step = len(steps)
        found = clocked(runs, cells, f"{title} step {step}", f"{name}{step}", codes, pad_volts, SEARCH_CYCLES)
        steps.append(found)
        ones = majority([found[k]["ones"] for k in range(count)])
        undecided = [SEEDS[k] for k in range(count) if None in found[k]["ones"]]
        say(f"{title} step {step}: codes {codes}, ones {[int(x) for x in ones]}"
            + (f", undecided reads on {', '.join(undecided)}" if undecided else ""))
        return ones

    return zero_trim(decide, count), steps[-1]


def outer_offset(found, step):
    """Offset of a slicer that decides 1 at its code and 0 one code up, from the level and threshold it
    saw: the trip lies within the step above the threshold, so half a step is taken off."""
    level = np.asarray(found["level"], dtype=float)
    threshold = np.asarray(found["threshold"], dtype=float)
    if level.size == 0 or level.shape != threshold.shape or not (np.isfinite(level).all() and np.isfinite(threshold).all()):
        raise SlicerError("no level or threshold read at the code found")
    if not (math.isfinite(step) and step > 0):
        raise SlicerError(f"DAC step {step} is not positive")
    return float(np.mean(level) - np.mean(threshold) - step / 2)


def figures(result):
    summary = offsets_summary(result["residual"], result["raw"])
    vbias = result["vbias"]
    reach_up = [high - vbias for _, _, high in result["tables"]]
    reach_down = [vbias - low for _, low, _ in result["tables"]]
    sigma_up = float(np.std(result["outer"]["upper"], ddof=1))
    sigma_down = float(np.std(result["outer"]["lower"], ddof=1))
    margin_up = reach_margin(reach_up, result["upper_edge"], sigma_up)
    margin_down = reach_margin(reach_down, result["lower_edge"], sigma_down)
    upper_from_vbias, lower_from_vbias, _ = outer_levels(result["levels"], vbias)
    vbias_up = reach_margin(reach_up, upper_from_vbias, sigma_up)
    vbias_down = reach_margin(reach_down, lower_from_vbias, sigma_down)
    worst_upper = max(result["outer"]["upper"], key=abs)
    worst_lower = max(result["outer"]["lower"], key=abs)
    return {
        "offset_trim_mv": summary["offset_trim"] * 1e3,
        "offset_trim_signed_mv": summary["offset_trim_signed"] * 1e3,
        "raw_offset_sigma_mv": summary["raw_sigma"] * 1e3,
        "raw_offset_worst_mv": summary["raw_worst"] * 1e3,
        "raw_offset_sigma_upper_mv": sigma_up * 1e3,
        "raw_offset_worst_upper_mv": worst_upper * 1e3,
        "raw_offset_sigma_lower_mv": sigma_down * 1e3,
        "raw_offset_worst_lower_mv": worst_lower * 1e3,
        "trip_bracket_mv": result["bracket"] * 1e3,
        "dac_lsb_mv": max(step for step, _, _ in result["tables"]) * 1e3,
        "dac_reach_up_mv": min(reach_up) * 1e3,
        "dac_reach_down_mv": min(reach_down) * 1e3,
        "eye_edge_upper_mv": result["upper_edge"] * 1e3,
        "eye_edge_lower_mv": result["lower_edge"] * 1e3,
        "dac_reach_margin_upper_mv": margin_up * 1e3,
        "dac_reach_margin_lower_mv": margin_down * 1e3,
        "dac_reach_margin_mv": min(margin_up, margin_down) * 1e3,
        "amp_middle_from_vbias_mv": (result["levels"][BOOST][1] - vbias) * 1e3,
        "dac_reach_margin_vbias_upper_mv": vbias_up * 1e3,
        "dac_reach_margin_vbias_lower_mv": vbias_down * 1e3,
        "dac_clipped_upper": len(result["clipped"]["upper"]),
        "dac_clipped_lower": len(result["clipped"]["lower"]),
        "draws": len(result["residual"]),
    }


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    corner = ll.Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    say(f"corner {corner.name}, vdd {corner.vdd} V, {len(SEEDS)} draws, sigma {SIGMA_ONE_FIN * 1e3:.0f} mV/sqrt(nfin)")
    result = measure(corner)
    for k, seed in enumerate(SEEDS):
        say(f"{seed}: code {result['trimmed'][k]}, residual {result['residual'][k] * 1e3:+.2f} mV, "
            f"raw {result['raw'][k] * 1e3:+.1f} mV")
    for name, value in figures(result).items():
        if not math.isfinite(value):
            raise SlicerError(f"figure {name} is not finite")
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    for deck, spent in result["cpu"].items():
        say(f"{deck} took {spent:.1f} CPU s")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"FAILED: {failure}")
        say(f"{waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
