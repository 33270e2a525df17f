"""PAM3 lane on transistors"""

import argparse
import os
import re
import sys

import numpy as np

import lanelib as ll
from lanelib import UI, say
from meas import compare, eye, pam3, prbs, waves

SETTLE = 32
STEADY_EACH = 8
COMPARED = 528
TAIL = 48
BOOST_SYMBOLS = 96
RESET_RELEASE = 0.4e-9
SAMPLE_AFTER_CK2 = 250e-12


def victim_symbols(start):
    """Settling, steady and compared symbols of the victim, and the index of the first compared one."""
    if start == "prbs":
        seq = pam3.bits_to_symbols(prbs.prbs15(prbs.SEEDS["victim"], 3 * 400))
        body = list(seq[:SETTLE]) + list(pam3.steady_block(STEADY_EACH))
        first = len(body)
        body += list(seq[SETTLE:SETTLE + COMPARED + TAIL])
    else:
        level = 1 if start == "plus" else -1
        seed = prbs.SEEDS["start_plus" if start == "plus" else "start_minus"]
        seq = pam3.bits_to_symbols(prbs.prbs15(seed, 3 * 400))
        body = [level] * SETTLE
        first = len(body)
        body += list(seq[:COMPARED + TAIL])
    return np.array(body, dtype=int), first


def aggressor_symbols(name, count):
    seq = pam3.bits_to_symbols(prbs.prbs15(prbs.SEEDS[name], 3 * (count // 2 + 2)))
    return np.array(seq[:count], dtype=int)


def channel_sources(corner, symbols, skew):
    """Victim driver inputs, both aggressors and the channel."""
    vdd = corner.vdd
    a, b = pam3.driver_inputs(symbols)
    lines = ["* victim driver inputs, 50 ohm with 12 ps edges"]
    lines += ll.pwl("a", "a", [vdd * x for x in a], UI, ll.DATA_EDGE, rout=50, breakpoints=True)
    lines += ll.pwl("b", "b", [vdd * x for x in b], UI, ll.DATA_EDGE, rout=50, breakpoints=True)
    lines += ["", "* aggressors, 40 ohm with real edges, terminated at the far end"]
    for name, near, far in (("aggressor_a", "agg_a_near", "agg_a_far"), ("aggressor_b", "agg_b_near", "agg_b_far")):
        levels = ll.level_volts(aggressor_symbols(name, len(symbols)), vdd)
        lines += ll.pwl(name, near, levels, UI, ll.AGGRESSOR_EDGE, start=skew, rout=40)
        lines += [f"Rterm_{name} {far} vdd_term {{40*rscale}}"]
    lines += ["", "Xch dq_near dq agg_a_near agg_a_far agg_b_near agg_b_far dqs_near dqs channel"]
    lines += ["", "* slice supplies, and the neighbours' far-end terminations on their own",
              ll.supply("tx", "vdd_tx", vdd), ll.supply("rx", "vdd_rx", vdd), ll.supply("term", "vdd_term", vdd)]
    lines += ll.driver_pins(vdd, ramped=True)
    lines += [f"Xtx {ll.TX_PORTS} tx_slice"]
    return lines


def boost_deck(corner, symbols, code, skew):
    """Driver, channel, termination and amplifier with its four slicer loads; clocks held low."""
    vdd = corner.vdd
    lines = [corner.preamble(f"boost sweep code {code}")]
    lines += channel_sources(corner, symbols, skew)
    lines += ["", "* receiver front end"]
    lines += ll.static_pins("rx", [("en", 1)] + [(f"b{k}", x) for k, x in enumerate(ll.bits(code, 3))], vdd, True)
    lines += ["Xterm dq en vdd_rx 0 rx_term", "Xamp dq amp_out vbias b0 b1 b2 vdd_rx 0 eq_amp",
              "Cw_amp amp_out 0 {1f*wscale}", "Cw_vb vbias 0 {1f*wscale}", "Rclk clk 0 1k"]
    for slicer in ll.SLICERS:
        lines += [f"Rinn_{slicer} vbias inn_{slicer} 10k", f"Cinn_{slicer} inn_{slicer} 0 100f",
                  f"Xsl_{slicer} amp_out inn_{slicer} clk q_{slicer} qb_{slicer} vdd_rx 0 slicer"]
    lines += ll.control(f"boost{code}", len(symbols) * UI, ["v(amp_out)"])
    return "\n".join(lines)


def boost_sweep(corner, skew):
    """Walk down from the top boost code while the smaller eye at the amplifier output grows."""
    seq = pam3.bits_to_symbols(prbs.prbs15(prbs.SEEDS["boost_sweep"], 3 * (BOOST_SYMBOLS // 2 + 2)))
    symbols = np.array(list(pam3.steady_block(STEADY_EACH)) + list(seq[:BOOST_SYMBOLS]), dtype=int)
    first = 3 * STEADY_EACH + 16
    results = []
    for code in range(7, -1, -1):
        ll.run(corner, f"boost{code}", boost_deck(corner, symbols, code, skew))
        t, v = ll.read(corner, f"boost{code}", ["v(amp_out)"])["v(amp_out)"]
        t0 = eye.find_t0(t, v, symbols, UI, 0.0, 40 * UI)
        opening = eye.eye_openings(t, v, symbols[first:len(symbols) - 4], UI, t0 + first * UI)
        smaller = min(opening["upper_mv"], opening["lower_mv"])
        say(f"lane: boost {code} upper {opening['upper_mv']:.1f} mV lower {opening['lower_mv']:.1f} mV")
        if results and smaller <= results[-1][0]:
            break
        results.append((smaller, code, t0, opening, t, v))
    smaller, code, t0, opening, t, v = results[-1]
    centres = eye_centres(t, v, symbols[first:len(symbols) - 4], t0 + first * UI, opening)
    return code, t0, opening, centres


def eye_centres(t, v, symbols, t0, opening):
    """Mid voltage of each eye at its best phase."""
    out = {}
    for which, high, low in (("upper", (1,), (0, -1)), ("lower", (1, 0), (-1,))):
        times = t0 + (np.arange(len(symbols)) + opening[f"{which}_phase"]) * UI
        values = waves.sample(t, v, times)
        top = values[np.isin(symbols, high)].min()
        bottom = values[np.isin(symbols, low)].max()
        out[which] = (top + bottom) / 2
    return out


def dac_deck(corner, codes):
    """DAC codes against the amplifier's own vbias, the pad at the middle level."""
    vdd = corner.vdd
    lines = [corner.preamble("threshold DAC sweep"), "Vrx vdd_rx 0 {vdd}",
             f"Vpad pad_src 0 {vdd / 2}", "Rpad pad_src dq 40"]
    lines += ll.static_pins("rx", [("en", 1), ("b0", 0), ("b1", 0), ("b2", 0)], vdd)
    lines += ["Xterm dq en vdd_rx 0 rx_term", "Xamp dq amp_out vbias b0 b1 b2 vdd_rx 0 eq_amp", "Rclk clk 0 1k"]
    lines += [f"Vd{k} d{k}_src 0 0" for k in range(7)] + [f"Rd{k} d{k}_src d{k} 1k" for k in range(7)]
    lines += ["Xdac d0 d1 d2 d3 d4 d5 d6 vbias thr vdd_rx 0 trim_dac",
              "Xsl amp_out thr clk q qb vdd_rx 0 slicer", ".control", "set num_threads=1"]
    for code in codes:
        for k, x in enumerate(ll.bits(code, 7)):
            lines.append(f"alter vd{k} {vdd if x else 0}")
        lines += ["op", "let thr_now = v(thr)", f"echo dac {code} $&thr_now"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def dac_table(corner, name, codes):
    log = ll.run(corner, name, dac_deck(corner, codes))
    # ngspice notes can land on the same line as an echo
    table = {int(code): float(volts) for code, volts in re.findall(r"\bdac (\d+) (-?[0-9.]+(?:e[-+]?\d+)?)", log)}
    if sorted(table) != sorted(set(codes)):
        raise RuntimeError(f"DAC run {name} did not report every code")
    return table


def dac_codes(corner, targets):
    """Nearest DAC code to each target: a coarse table, then every code near each guess."""
    coarse = dac_table(corner, "dac_coarse", list(range(0, 128, 16)) + [127])
    codes = sorted(coarse)
    volts = np.array([coarse[c] for c in codes])
    if np.any(np.diff(volts) <= 0):
        raise RuntimeError("DAC threshold does not rise with its code")
    near = set()
    guesses = {}
    for which, target in targets.items():
        guess = int(round(np.interp(target, volts, codes)))
        guesses[which] = guess
        near.update(range(max(0, guess - 3), min(127, guess + 3) + 1))
    fine = dac_table(corner, "dac_fine", sorted(near))
    chosen = {}
    for slicer in ll.SLICERS:
        which = "upper" if slicer.startswith("u") else "lower"
        window = [c for c in fine if abs(c - guesses[which]) <= 3]
        chosen[slicer] = min(window, key=lambda c: abs(fine[c] - targets[which]))
    return chosen, fine


def strobe_deck(corner, code, stop):
    vdd = corner.vdd
    lines = [corner.preamble(f"strobe path code {code}"), ll.supply("rx", "vdd_rx", vdd),
             ll.supply("term", "vdd_term", vdd), f"Vquiet quiet 0 {ll.ramp(vdd / 2)}",
             "Rv quiet dq_near 40", "Ra quiet agg_a_near 40", "Rb quiet agg_b_near 40",
             "Rterm_a agg_a_far vdd_term {40*rscale}", "Rterm_b agg_b_far vdd_term {40*rscale}",
             "Xch dq_near dq agg_a_near agg_a_far agg_b_near agg_b_far dqs_near dqs channel"]
    lines += ll.strobe_source(vdd, stop)
    thresholds = {slicer: 64 for slicer in ll.SLICERS}
    lines += ll.rx_pins(vdd, 0, code, thresholds, ramped=True)
    lines += ["Vrst rstn 0 0"]
    lines += [f"Xrx {ll.RX_PORTS} rx_slice"]
    lines += ll.control(f"strobe{code}", stop, ["v(xrx.ck)"])
    return "\n".join(lines)


def ck_time(corner, code):
    """Delay from a strobe launch edge to the next rising ck at the slicers, modulo 2 UI."""
    stop = 1.5e-9
    ll.run(corner, f"strobe{code}", strobe_deck(corner, code, stop))
    t, v = ll.read(corner, f"strobe{code}", ["v(xrx.ck)"])["v(xrx.ck)"]
    edges = ll.rising_edges(t, v, corner.vdd / 2)
    edges = edges[edges > stop / 2]
    if len(edges) < 4:
        raise RuntimeError(f"strobe path at code {code} gives no clock")
    return float(np.median(np.mod(edges, ll.STROBE_PERIOD)))


def delay_sweep(corner, centre):
    """Choose the delay code that puts a ck or ckb edge on the eye centre.

    The delay is close to linear in the code, so four codes are simulated, the code is interpolated,
    and then corrected by at most two more runs.
    """
    def miss(time):
        return (time - centre + UI / 2) % UI - UI / 2

    times = {code: ck_time(corner, code) for code in (0, 21, 42, 63)}
    unwrapped = np.unwrap([times[c] for c in (0, 21, 42, 63)], period=ll.STROBE_PERIOD)
    slope = (unwrapped[-1] - unwrapped[0]) / 63
    if slope <= 0:
        raise RuntimeError("delay line delay does not grow with its code")
    targets = [code for code in range(64)
               if abs(miss(unwrapped[0] + slope * code)) <= slope / 2 + 1e-15]
    guess = min(targets, key=lambda c: abs(c - 31.5)) if targets else 31
    for _ in range(2):
        if guess not in times:
            times[guess] = ck_time(corner, guess)
        step = int(round(-miss(times[guess]) / slope))
        if step == 0:
            break
        guess = min(63, max(0, guess + step))
    if guess not in times:
        times[guess] = ck_time(corner, guess)
    best = min(times, key=lambda c: (abs(miss(times[c])), c))
    say(f"lane: delay code {best}, edge {miss(times[best]) * 1e12:+.1f} ps from the eye centre, "
        f"{slope * 1e12:.2f} ps a code")
    return best, times


def lane_deck(corner, symbols, boost, delay, thresholds, skew):
    vdd = corner.vdd
    stop = len(symbols) * UI
    lines = [corner.preamble("PAM3 lane")]
    lines += channel_sources(corner, symbols, skew)
    lines += ["", "* forwarded strobe on its own line"]
    lines += ll.strobe_source(vdd, stop)
    lines += ll.rx_pins(vdd, boost, delay, thresholds, ramped=True)
    lines += [f"Vrst rstn 0 pwl(0 0 {RESET_RELEASE:.3e} 0 {RESET_RELEASE + 20e-12:.3e} {vdd})"]
    lines += [f"Xrx {ll.RX_PORTS} rx_slice"]
    outputs = ["v(xrx.amp_out)", "v(ck2)", "v(xrx.ck)", "v(xrx.ckb)", "i(vtx)", "i(vrx)", "i(vterm)"] + \
              [f"v(xrx.thr_{n})" for n in ll.SLICERS] + [f"v(q{n}{k})" for n in ll.SLICERS for k in range(4)]
    lines += ll.control("lane", stop, outputs)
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
    """Energy per bit in pJ drawn from one supply over a window, at 24 Gb/s."""
    t, i = data[source]
    keep = (t >= t_from) & (t <= t_to)
    return -corner.vdd * np.trapezoid(i[keep], t[keep]) / (t[keep][-1] - t[keep][0]) / 24e9 * 1e12


def instant_eyes(corner, data, window, t_start):
    """Each slicer's eye at its own clock edges against its own DAC output."""
    t, v = data["v(xrx.amp_out)"]
    result = {}
    for slicer in ll.SLICERS:
        clock = "v(xrx.ck)" if slicer.endswith("e") else "v(xrx.ckb)"
        edges = ll.rising_edges(*data[clock], corner.vdd / 2)
        which = "upper" if slicer.startswith("u") else "lower"
        result[slicer] = eye.instant_eye(t, v, window, UI, t_start, edges, data[f"v(xrx.thr_{slicer})"], which)
    return result


def main():
    parser = argparse.ArgumentParser(description="PAM3 lane on transistors")
    parser.add_argument("--start", choices=["prbs", "plus", "minus"], default=os.environ.get("LANE_START", "prbs"))
    parser.add_argument("--skew-ui", type=float, default=0.0, help="aggressor launch skew in UI")
    args = parser.parse_args()
    corner = ll.Corner()
    skew = args.skew_ui * UI

    boost, t0_boost, opening, centres = boost_sweep(corner, skew)
    thresholds, _ = dac_codes(corner, centres)
    phase = (opening["upper_phase"] + opening["lower_phase"]) / 2
    delay, _ = delay_sweep(corner, t0_boost + phase * UI)
    say(f"lane: boost {boost}, delay {delay}, thresholds {thresholds}")

    symbols, first = victim_symbols(args.start)
    deck, outputs = lane_deck(corner, symbols, boost, delay, thresholds, skew)
    ll.run(corner, "lane", deck)
    data = ll.read(corner, "lane", outputs)

    window = symbols[first:first + COMPARED]
    best = None
    for name, (stream, bubbles) in decisions(corner, data).items():
        found = compare.align_and_count(window, stream, -len(stream), len(stream), bubbles=bubbles,
                                        min_compared=512)
        say(f"lane: {name}: latency {found['latency']}, {found['errors']} errors in {found['compared']}")
        if best is None or found["errors"] < best["errors"]:
            best = found

    t, v = data["v(xrx.amp_out)"]
    t0 = eye.find_t0(t, v, symbols, UI, 0.0, 40 * UI)
    opening = eye.eye_openings(t, v, window, UI, t0 + first * UI)
    if args.start == "prbs":
        levels = eye.level_means(t, v, t0 + SETTLE * UI, UI, n_each=STEADY_EACH, settle=4)
        rlm = eye.rlm(*levels)
    t_from, t_to = t0 + first * UI, t0 + (first + COMPARED) * UI
    energy_tx = energy(corner, data, "i(vtx)", t_from, t_to)
    energy_rx = energy(corner, data, "i(vrx)", t_from, t_to)
    energy_term = energy(corner, data, "i(vterm)", t_from, t_to)
    instants = instant_eyes(corner, data, window, t0 + first * UI)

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
    print(f"boost_code = {boost}")
    print(f"delay_code = {delay}")
    for slicer in ll.SLICERS:
        print(f"threshold_code_{slicer} = {thresholds[slicer]}")
    print(f"cpu_s = {waves.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as failure:
        say(f"lane: FAILED: {failure}")
        say(f"lane: {waves.cpu_seconds():.0f} CPU s at the stop")
        sys.exit(1)
