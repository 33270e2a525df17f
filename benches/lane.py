"""PAM3 lane on transistors"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import characterise
import lanelib as ll
import modelrun
from lanelib import UI, say
from meas import compare, eye, mismatch, pam3, prbs, supply, waves

# The thresholds move when the slicers' clocks start and come within about 2 mV of their settled
# value in 3 ns, so each deck runs 48 symbols of the PRBS before what it measures.
RUN_IN = 48
SETTLE = 32
STEADY_EACH = 8
COMPARED = 512
TAIL = 16

# The compared symbols are split over decks that run side by side, each from power-up.
SEGMENTS = 2
TRAINED = 0x10
# the quiet point, printed as a diagnostic only: this long before each clock crossing
QUIET_BEFORE = 5e-12
RESET_RELEASE = 0.4e-9
SAMPLE_AFTER_CK2 = 250e-12


def victim_symbols(start):
    """Settling, steady and compared symbols of the victim, and the index of the first compared one."""
    if start == "prbs":
        seq = pam3.bits_to_symbols(prbs.prbs15(prbs.SEEDS["victim"], 3 * 400))
        body = list(seq[:RUN_IN]) + list(pam3.steady_block(STEADY_EACH))
        first = len(body)
        body += list(seq[RUN_IN:RUN_IN + COMPARED + TAIL])
    else:
        level = 1 if start == "plus" else -1
        seed = prbs.SEEDS["start_plus" if start == "plus" else "start_minus"]
        seq = pam3.bits_to_symbols(prbs.prbs15(seed, 3 * 400))
        body = [level] * SETTLE
        first = len(body)
        body += list(seq[:COMPARED + TAIL])
    return np.array(body, dtype=int), first


def segments(first, length):
    """Spans of the lane's symbols that its decks run: (begin, end, window start, window end).

    Every deck after the first starts RUN_IN symbols ahead of its share of the compared window, so
    that the channel and the thresholds have settled and the symbols before its window are those of
    the whole stream. A deck starts on an even symbol, so that the strobe rises on the same symbols.
    """
    share = COMPARED // SEGMENTS
    spans = []
    for k in range(SEGMENTS):
        start = first + k * share
        begin = 0 if k == 0 else start - RUN_IN
        end = start + share + TAIL
        if begin % 2 or end > length:
            raise ValueError(f"deck {k} spans symbols {begin} to {end} of {length}")
        spans.append((begin, end, start, start + share))
    return spans


def aggressor_symbols(name, count):
    seq = pam3.bits_to_symbols(prbs.prbs15(prbs.SEEDS[name], 3 * (count // 2 + 2)))
    return np.array(seq[:count], dtype=int)


def channel_sources(corner, symbols, aggressors, launch, zp, zn):
    """Victim driver at its ZQ code, both aggressors launched `launch` after the victim's inputs, and the channel."""
    vdd = corner.vdd
    a, b = pam3.driver_inputs(symbols)
    lines = ["* victim driver inputs, 50 ohm with 12 ps edges"]
    lines += ll.pwl("a", "a", [vdd * x for x in a], UI, ll.DATA_EDGE, rout=50, breakpoints=True)
    lines += ll.pwl("b", "b", [vdd * x for x in b], UI, ll.DATA_EDGE, rout=50, breakpoints=True)
    lines += ["", "* aggressors, 40 ohm with real edges, terminated at the far end"]
    for name, near, far in (("aggressor_a", "agg_a_near", "agg_a_far"), ("aggressor_b", "agg_b_near", "agg_b_far")):
        levels = ll.level_volts(aggressors[name], vdd)
        lines += ll.pwl(name, near, levels, UI, ll.AGGRESSOR_EDGE, start=launch, rout=40)
        lines += [f"Rterm_{name} {far} vdd_term {{40*rscale}}"]
    lines += ["", "Xch dq_near dq agg_a_near agg_a_far agg_b_near agg_b_far dqs_near dqs channel"]
    lines += ["", "* slice supplies, and the neighbours' far-end terminations on their own",
              ll.supply("tx", "vdd_tx", vdd), ll.supply("rx", "vdd_rx", vdd), ll.supply("term", "vdd_term", vdd)]
    lines += ll.driver_pins(vdd, zp, zn, ramped=True)
    lines += [f"Xtx {ll.TX_PORTS} tx_slice"]
    return lines


def dac_bias_deck(corner, codes, draw):
    """Operating point of the threshold DACs at the lane's codes: pad at the middle level, clocks low."""
    vdd = corner.vdd
    pins = [(f"t{slicer}{k}", b) for slicer in ll.SLICERS for k, b in enumerate(ll.bits(codes[slicer], 7))]
    lines = [corner.preamble("threshold DACs at their operating point")] + characterise.front_end(corner, vdd / 2)
    lines += characterise.dc_pins("rx", pins, vdd) + ["Rclk clk 0 1k"]
    for slicer in ll.SLICERS:
        lines += [f"Xdac_{slicer} {' '.join(f't{slicer}{k}' for k in range(7))} vbias thr_{slicer} vdd_rx 0 trim_dac",
                  f"Xsl_{slicer} amp_out thr_{slicer} clk q_{slicer} qb_{slicer} vdd_rx 0 slicer"]
    boost = [f"alter vrx_b{k} {vdd if bit else 0}" for k, bit in enumerate(ll.bits(codes["boost"], 3))]
    lines += [".control", "set num_threads=1", *draw, *boost, "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def supply_coupled_nodes(netlist, cell="trim_dac", supply="vdd"):
    """Nodes of a subcircuit that have a capacitor to its supply port."""
    cells = mismatch.split_cells(netlist)
    if cell not in cells:
        raise RuntimeError(f"the netlist holds no subcircuit {cell}")
    nodes = set()
    for line in cells[cell].splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "cC":
            first, second = fields[1].lower(), fields[2].lower()
            if supply in (first, second):
                nodes.add(second if first == supply else first)
    return nodes


def dac_initial_conditions(corner, codes, draw, netlist):
    """.ic lines that start the lane's four DACs, inside and at their outputs, at their operating point.

    The DACs' centring loops settle in 10 to 40 ns from a cold start, longer than the whole lane
    run, while a receiver's thresholds are settled long before read data. Every other node still
    starts from zero. A node with a capacitor to the supply starts a supply below its operating
    point, because the supply's 100 ps ramp carries it up by that much.
    """
    lifted = supply_coupled_nodes(netlist)
    log = ll.run(corner, "dac_bias", dac_bias_deck(corner, codes, draw))
    volts = {name.lower(): float(value) for name, value in
             re.findall(r"^\s*(?:v\()?([a-z0-9_.]+)\)?\s*=\s*([-+0-9.e]+)\s*$", log, re.MULTILINE | re.IGNORECASE)}
    lines = []
    for slicer in ll.SLICERS:
        inside = {name: value for name, value in volts.items() if name.startswith(f"xdac_{slicer}.")}
        if not inside or f"thr_{slicer}" not in volts:
            raise RuntimeError(f"the DAC operating point lacks the nodes of xdac_{slicer}")
        for name in inside:
            if name.split(".", 1)[1] in lifted:
                inside[name] -= corner.vdd
        inside[f"thr_{slicer}"] = volts[f"thr_{slicer}"]
        lines += [f".ic v(xrx.{name})={value:.6g}" for name, value in sorted(inside.items())]
    say(f"lane: DACs start at " + ", ".join(f"{n} {volts[f'thr_{n}'] * 1e3:.1f} mV" for n in ll.SLICERS))
    return lines


def lane_deck(corner, name, symbols, aggressors, codes, launch, draw, initial=()):
    vdd = corner.vdd
    stop = len(symbols) * UI
    lines = [corner.preamble("PAM3 lane")]
    lines += channel_sources(corner, symbols, aggressors, launch, codes["zp"], codes["zn"])
    lines += ["", "* forwarded strobe on its own line"]
    lines += ll.strobe_source(vdd, stop)
    lines += ll.rx_pins(vdd, codes["boost"], codes["delay"], {n: codes[n] for n in ll.SLICERS}, ramped=True)
    lines += [f"Vrst rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd})"]
    lines += [f"Xrx {ll.RX_PORTS} rx_slice"]
    if initial:
        lines += ["", "* threshold DACs start at their operating point"] + list(initial)
    outputs = ["v(xrx.amp_out)", "v(ck2)", "v(xrx.ck)", "v(xrx.ckb)", "i(vtx)", "i(vrx)", "i(vterm)"] + \
              [f"v(xrx.thr_{n})" for n in ll.SLICERS] + [f"v(q{n}{k})" for n in ll.SLICERS for k in range(4)]
    lines += ll.control(name, stop, outputs, ll.max_step(corner.name),
                        alters=["* the lane's mismatch draw on its slicers and DACs"] + draw)
    return "\n".join(lines), outputs


def decisions(corner, data):
    """Symbols from the demux outputs, one word of 8 per rising ck2, in both pair orders."""
    t, ck2 = data["v(ck2)"]
    edges = ll.rising_edges(t, ck2, corner.vdd / 2)
    edges = edges[(edges > RESET_RELEASE + 1.0e-9) & (edges + SAMPLE_AFTER_CK2 < t[-1])]
    if len(edges) < 8:
        raise RuntimeError("too few ck2 edges after reset")
    bitsof = {}
    for n in ll.SLICERS:
        rows = [waves.sample(*data[f"v(q{n}{k})"], edges + SAMPLE_AFTER_CK2) > corner.vdd / 2 for k in range(4)]
        bitsof[n] = np.array(rows).T.astype(int)
    even, even_bub = pam3.decisions_to_symbols(bitsof["ue"].ravel(), bitsof["le"].ravel())
    odd, odd_bub = pam3.decisions_to_symbols(bitsof["uo"].ravel(), bitsof["lo"].ravel())
    orders = {}
    for name, first, second, fb, sb in (("even_first", even, odd, even_bub, odd_bub),
                                        ("odd_first", odd, even, odd_bub, even_bub)):
        stream = np.empty(2 * len(first), dtype=int)
        stream[0::2], stream[1::2] = first, second
        bubbles = np.empty(2 * len(first), dtype=bool)
        bubbles[0::2], bubbles[1::2] = fb, sb
        orders[name] = (stream, bubbles)
    return orders


def energy(corner, data, source, t_from, t_to):
    """Energy per bit in pJ drawn from one supply over a window, at 1.5 bits a symbol (24 Gb/s)."""
    return supply.energy_per_bit(*data[source], corner.vdd, t_from, t_to, 1.5 / UI) * 1e12


def instant_eyes(corner, runs, trips, delays):
    """Each slicer's eye at its decision instants against its own trip point, over every deck's window.

    A slicer decides its decision delay after its clock's mid-rail crossing, and trips at its DAC
    output plus the offset that the in-situ characterisation found at that threshold.
    """
    pieces = []
    for run in runs:
        data = run["data"]
        pieces.append({"amp_out": data["v(xrx.amp_out)"],
                       "clocks": {"ck": data["v(xrx.ck)"], "ckb": data["v(xrx.ckb)"]},
                       "thresholds": {slicer: data[f"v(xrx.thr_{slicer})"] for slicer in ll.SLICERS},
                       "symbols": run["window"], "t0": run["t_from"]})
    return eye.slicer_eyes_over(pieces, trips, UI, delays, corner.vdd)


def decided_parities(corner, runs, delays):
    """Parity of the stream's symbol indices that each slicer decides on transistors, over every deck."""
    found = {}
    for slicer, clock in eye.SLICER_CLOCKS.items():
        segments = [(eye.rising_crossings(*run["data"][f"v(xrx.{clock})"], corner.vdd / 2) + delays[slicer],
                     run["t_from"], run["start"], len(run["window"])) for run in runs]
        found[slicer] = eye.decided_parity(segments, UI)
    return found


def model_figures(predicted):
    """Each slicer's eye height and threshold margin from the model's figures, in mV."""
    return {n: (predicted[f"eye_{'even' if n.endswith('e') else 'odd'}_{'upper' if n.startswith('u') else 'lower'}_mv"],
                predicted[f"margin_{n}_mv"]) for n in ll.SLICERS}


def write_pattern(path, symbols, first):
    """The lane's victim and aggressor symbols and its compared window, for the model's eye scan."""
    aggressors = [aggressor_symbols(name, len(symbols)) for name in ("aggressor_a", "aggressor_b")]
    lines = [f"window {first} {first + COMPARED - 1}"]
    lines += [f"{v} {a} {b}" for v, a, b in zip(symbols, *aggressors)]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def trained_codes(corner, pattern):
    """Characterise the blocks, train on the model, and measure the model at lane 0's codes and worst skew.

    The measurement runs the lane's own symbols (pattern file) over its compared window, so that
    the model and the transistors are compared on the same stimulus.
    """
    found = {}
    params = characterise.characterise(corner, found=found)
    trained = modelrun.train(params)
    if trained["status"] != TRAINED:
        raise RuntimeError(f"training on the model ended in status 0x{trained['status']:02x}")
    items = characterise.read_params(params)

    # model figures with the aggressors at the worst skew the model found
    skew = float(trained["worst_skew_s"])
    items["aggressor_skew"] = [skew]
    skewed = corner.folder / f"params_{corner.name or 'corner'}_worst_skew.txt"
    characterise.write_params(skewed, items, f"{params.name} with aggressor_skew at the model's worst skew, "
                              "written by benches/lane.py; do not edit")
    predicted = modelrun.measure(skewed, trained["zp"], trained["zn"], trained["lanes"], options=(f"+pattern={pattern}",),
                                 folder=corner.folder)
    if predicted.get("eye_window_symbols") != COMPARED:
        raise RuntimeError("the model's eye scan did not run the lane's compared symbols")

    codes = {"zp": trained["zp"], "zn": trained["zn"], **trained["lanes"][0]}
    return codes, skew, items, predicted, trained, found["insitu"]


def main():
    parser = argparse.ArgumentParser(description="PAM3 lane on transistors at the codes trained on the model")
    parser.add_argument("--start", choices=["prbs", "plus", "minus"], default=os.environ.get("LANE_START", "prbs"))
    args = parser.parse_args()
    corner = ll.Corner()

    # codes, ZQ code and worst skew from training on the model
    symbols, first = victim_symbols(args.start)
    pattern = write_pattern(corner.folder / "lane_pattern.txt", symbols, first)
    codes, skew, items, predicted, trained, insitu = trained_codes(corner, pattern)
    launch = skew + float(items["driver_delay"][0])
    say(f"lane: trained codes {codes}, aggressors {skew / UI:+.4f} UI from the victim at the far pad, "
        f"launched {launch * 1e12:.1f} ps after the victim's driver inputs")

    # transistor lane with the lane's mismatch draw, its compared symbols split over decks run side by side
    netlist = Path(corner.netlist).read_text()
    draws = characterise.lane_draw(netlist)
    draw = characterise.overrides(draws, characterise.lane_paths("xrx."))
    initial = dac_initial_conditions(corner, codes, characterise.overrides(draws, characterise.lane_paths()), netlist)
    aggressors = {name: aggressor_symbols(name, len(symbols)) for name in ("aggressor_a", "aggressor_b")}
    spans = segments(first, len(symbols))
    decks, outputs = {}, None
    for k, (begin, end, _, _) in enumerate(spans):
        part = {name: levels[begin:end] for name, levels in aggressors.items()}
        decks[f"lane_{k}"], outputs = lane_deck(corner, f"lane_{k}", symbols[begin:end], part, codes, launch, draw,
                                                initial)
    ll.run_together(corner, decks)
    runs = []
    for k, (begin, end, start, stop) in enumerate(spans):
        data = ll.read(corner, f"lane_{k}", outputs)
        t, v = data["v(xrx.amp_out)"]
        t0 = eye.find_t0(t, v, symbols[begin:end], UI, 0.0, 40 * UI)
        runs.append({"data": data, "t0": t0, "begin": begin, "start": start, "window": symbols[start:stop],
                     "t_from": t0 + (start - begin) * UI, "t_to": t0 + (stop - begin) * UI})

    # decisions of each deck against its share of the window
    best = {"errors": 0, "compared": 0}
    for k, run in enumerate(runs):
        chosen = None
        for name, (stream, bubbles) in decisions(corner, run["data"]).items():
            found = compare.align_and_count(run["window"], stream, -len(stream), len(stream), bubbles=bubbles,
                                            min_compared=len(run["window"]))
            say(f"lane: deck {k} {name}: latency {found['latency']}, {found['errors']} errors in {found['compared']}")
            if chosen is None or found["errors"] < chosen["errors"]:
                chosen = found
        best["errors"] += chosen["errors"]
        best["compared"] += chosen["compared"]

    opening = eye.eye_openings_over([(*run["data"]["v(xrx.amp_out)"], run["window"], run["t_from"]) for run in runs], UI)
    if args.start == "prbs":
        t, v = runs[0]["data"]["v(xrx.amp_out)"]
        levels = eye.level_means(t, v, runs[0]["t0"] + RUN_IN * UI, UI, n_each=STEADY_EACH, settle=4)
        rlm = eye.rlm(*levels)
    energy_tx, energy_rx, energy_term = (
        float(np.mean([energy(corner, run["data"], source, run["t_from"], run["t_to"]) for run in runs]))
        for source in ("i(vtx)", "i(vrx)", "i(vterm)"))
    # the transistor trip points and decision delays of the lane's own in-situ run
    trips, delays = characterise.slicer_tables(insitu)
    instants = instant_eyes(corner, runs, trips, delays)
    quiet = instant_eyes(corner, runs, trips, {n: -QUIET_BEFORE for n in ll.SLICERS})

    # model against transistors at the sampling instants, each slicer on the symbols it decides
    parity = decided_parities(corner, runs, delays)
    for slicer in ll.SLICERS:
        if parity[slicer] != int(predicted[f"parity_{slicer}"]):
            raise RuntimeError(f"slicer {slicer} decides the symbols of parity {parity[slicer]} on transistors and "
                               f"{int(predicted[f'parity_{slicer}'])} in the model")
    model = model_figures(predicted)
    measured = {n: (instants[n]["height_mv"], instants[n]["margin_mv"]) for n in ll.SLICERS}
    agreement = compare.model_error_pct(model, measured)
    say(f"lane: model error {agreement['error_pct']:.1f}% on the {agreement['figure']} of slicer {agreement['slicer']}")

    print(f"symbols = {best['compared']}")
    print(f"symbol_errors = {best['errors']}")
    print(f"eye_upper_mv = {opening['upper_mv']:.2f}")
    print(f"eye_lower_mv = {opening['lower_mv']:.2f}")
    print(f"eye_upper_ui = {opening['upper_ui']:.3f}")
    print(f"eye_lower_ui = {opening['lower_ui']:.3f}")
    if args.start == "prbs":
        print(f"rlm = {rlm:.3f}")
    print(f"energy_pj_per_bit = {energy_tx + energy_rx:.3f}")
    print(f"energy_tx_pj_per_bit = {energy_tx:.3f}")
    print(f"energy_rx_pj_per_bit = {energy_rx:.3f}")
    print(f"energy_neighbour_terminations_pj_per_bit = {energy_term:.3f}")
    for slicer, found in instants.items():
        print(f"instant_eye_{slicer}_mv = {found['height_mv']:.2f}")
        print(f"instant_eye_{slicer}_ui = {found['width_ui']:.3f}")
        print(f"instant_margin_{slicer}_mv = {found['margin_mv']:.2f}")
        print(f"model_eye_{slicer}_mv = {model[slicer][0]:.2f}")
        print(f"model_margin_{slicer}_mv = {model[slicer][1]:.2f}")
    for slicer, found in compare.slicer_errors(model, measured).items():
        print(f"model_height_error_{slicer}_pct = {found['height']:.2f}")
        print(f"model_margin_error_{slicer}_pct = {found['margin']:.2f}")
    for slicer, found in quiet.items():
        print(f"quiet_eye_{slicer}_mv = {found['height_mv']:.2f}")
        print(f"quiet_margin_{slicer}_mv = {found['margin_mv']:.2f}")
    print(f"margin_least_mv = {min(found['margin_mv'] for found in instants.values()):.2f}")
    print(f"model_error_pct = {agreement['error_pct']:.2f}")
    print(f"model_height_error_pct = {agreement['height_pct']:.2f}")
    print(f"model_margin_error_pct = {agreement['margin_pct']:.2f}")
    print(f"train_us = {trained['train_us']:.3f}")
    print(f"lanes_trained = {trained['lanes_trained']}")
    print(f"zp = {codes['zp']}")
    print(f"zn = {codes['zn']}")
    print(f"boost_code = {codes['boost']}")
    print(f"delay_code = {codes['delay']}")
    for slicer in ll.SLICERS:
        print(f"threshold_code_{slicer} = {codes[slicer]}")
    print(f"aggressor_skew_ui = {skew / UI:.4f}")
    print(f"aggressor_launch_ps = {launch * 1e12:.2f}")
    print(f"model_cpu_s = {trained['cpu_seconds'] + predicted['cpu_seconds']:.1f}")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"lane: FAILED: {failure}")
        say(f"lane: {waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
