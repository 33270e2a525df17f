#!/usr/bin/env python3
"""Loss and crosstalk budget of the DQ channel"""

import argparse
import os
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from pam3_eye import (EyeError, StatisticalEye, opening, peak_distortion, worst_skews,
                      worst_skews_by_turns)
from spectrum import (SpectrumError, ctle_stand_in, filtered, mismatch, response_from_transfer,
                      trapezoid_spectrum)
from spice_run import SimulationError, read_table, run, write_spiceinit

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "spice" / "channel.sp"
AMPLIFIER = ROOT / "spice" / "eq_amp.sp"
SLICER = ROOT / "spice" / "slicer.sp"
LIMITS = ROOT / "signoff" / "lane.limits.toml"
MODELS = Path("/opt/pdk/asap7/models/ngspice")
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

UI = 62.5e-12
SAMPLES_PER_UI = 64
STEP = UI / SAMPLES_PER_UI
POINTS = 4096  # 64 UI window
FINE = 4  # statistical eye on 1/256 UI for the jitter
BINS = 615  # ac up to 150 GHz, where the pulse spectrum has died out
EDGE = 25e-12  # linear ramp, 15 ps from 20% to 80%
START = 50e-12
LOSS_FREQUENCY = 8e9

NOISE_RMS = 1e-3
JITTER_RMS = 0.3e-12
ERROR_RATE = 1e-12
CROSSTALK_TARGETS = (2.0, 2.5)
SKEW_STEPS = range(-8, 9)  # 1/16 UI within +-0.5 UI
SKEW_SAMPLES = SAMPLES_PER_UI // 16
CODES = range(8)
VOLTAGE_STEP = 0.25e-3
EYE_LIMIT_MV = 30.0

# A larger difference between the transient and the FFT of S21 means a wrong ladder or step
FFT_BOUND = 0.005


def say(text):
    print(text, file=sys.stderr, flush=True)


def frequency_bins():
    return np.arange(BINS) / (POINTS * STEP)


def corner_header(name):
    """Model include, temperature and parameters of one locked corner."""
    with open(LIMITS, "rb") as handle:
        limits = tomllib.load(handle)
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            params = corner.get("params", {})
            lines = [f"* corner {name}",
                     f".include {MODELS / MODEL_FILES[corner['process']]}",
                     f".temp {corner['temp']}",
                     f".param vdd={corner['vdd']}"]
            lines += [f".param {key}={params[key]}" for key in ("rscale", "cscale", "wscale")]
            return "\n".join(lines) + "\n", float(corner["vdd"])
    raise SimulationError(f"corner {name} is not in {LIMITS}")


# Channel

def ac_sweep_lines(output):
    df = 1 / (POINTS * STEP)
    return [f"ac lin {BINS - 1} {df:.12g} {(BINS - 1) * df:.12g}",
            f"wrdata {output}_ac.txt {{vectors}}",
            "ac lin 1 1k 1k",
            f"wrdata {output}_dc.txt {{vectors}}"]


def terminations(prefix, driven, source):
    """40 ohm at every end of the four lines, the driven one through its source."""
    lines = []
    for line in ("v", "a", "b", "s"):
        for end in ("near", "far"):
            node = f"{prefix}_{line}_{end}"
            if line == driven and end == "near":
                lines.append(f"R{prefix}_{line}_{end} {source} {node} 40")
            else:
                lines.append(f"R{prefix}_{line}_{end} {node} 0 40")
    return lines


def ports(prefix):
    return " ".join(f"{prefix}_{line}_{end}" for line in ("v", "a", "b") for end in ("near", "far"))


def channel_ports(prefix):
    """The three coupled lines, then the strobe line, which is terminated and quiet."""
    return f"{ports(prefix)} {prefix}_s_near {prefix}_s_far"


def channel_ac_deck():
    lines = ["* channel transfers for the budget", f".include {CHANNEL}"]

    # Trace alone, victim driven
    lines += ["Vtrace trace_source 0 dc 0 ac 1"] + terminations("trace", "v", "trace_source")
    lines.append(f"Xtrace {ports('trace')} channel_trace")

    # Channel with pads: victim, then each neighbour driven
    for prefix in ("victim", "fa", "fb"):
        driven = {"victim": "v", "fa": "a", "fb": "b"}[prefix]
        lines.append(f"V{prefix} {prefix}_source 0 dc 0 ac 1")
        lines += terminations(prefix, driven, f"{prefix}_source")
        lines.append(f"X{prefix} {channel_ports(prefix)} channel")

    # Impedance into the victim's far pad, for the amplifier's input load
    lines.append("Izfar 0 zfar_v_far dc 0 ac 1")
    lines += terminations("zfar", None, None)
    lines.append(f"Xzfar {channel_ports('zfar')} channel")

    vectors = "v(trace_v_far) v(victim_v_far) v(fa_v_far) v(fb_v_far) v(zfar_v_far)"
    control = [line.replace("{vectors}", vectors) for line in ac_sweep_lines("channel")]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_tran_deck():
    stop = (POINTS - 1) * STEP
    pulse = (f"PWL(0 0 {START:.6g} 0 {START + EDGE:.6g} 1 {START + UI:.6g} 1 "
             f"{START + UI + EDGE:.6g} 0)")
    lines = ["* channel pulse responses for the budget", f".include {CHANNEL}"]
    for prefix in ("victim", "fa", "fb"):
        driven = {"victim": "v", "fa": "a", "fb": "b"}[prefix]
        lines.append(f"V{prefix} {prefix}_source 0 {pulse}")
        lines += terminations(prefix, driven, f"{prefix}_source")
        lines.append(f"X{prefix} {channel_ports(prefix)} channel")
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
              f"tran {STEP:.12g} {stop:.12g} 0 {STEP / 4:.12g}",
              "linearize v(victim_v_far) v(fa_v_far) v(fa_a_far) v(fb_v_far) v(fb_b_far)",
              "wrdata channel_tran.txt v(victim_v_far) v(fa_v_far) v(fa_a_far) v(fb_v_far) "
              "v(fb_b_far)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def complex_columns(data, count):
    return [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(count)]


def read_sweep(folder, name, count):
    """Transfers at DC (1 kHz) and at every FFT bin up to BINS."""
    sweep = read_table(folder / f"{name}_ac.txt", 1 + 2 * count, min_rows=BINS - 1)
    dc = read_table(folder / f"{name}_dc.txt", 1 + 2 * count, min_rows=1)
    if len(sweep) != BINS - 1 or not np.allclose(sweep[:, 0], frequency_bins()[1:], rtol=1e-6):
        raise SimulationError(f"{name}_ac.txt: frequencies are not the FFT bins")
    return [np.concatenate(([d[0]], s))
            for d, s in zip(complex_columns(dc, count), complex_columns(sweep, count))]


def step_from_pulse(pulse, samples_per_ui=SAMPLES_PER_UI):
    """Step response from a 1 UI pulse response: the pulse is the step less itself 1 UI later."""
    pulse = np.asarray(pulse, dtype=float)
    rows = -(-len(pulse) // samples_per_ui)
    padded = np.zeros(rows * samples_per_ui)
    padded[:len(pulse)] = pulse
    return np.cumsum(padded.reshape(rows, samples_per_ui), axis=0).ravel()[:len(pulse)]


def channel_transfers(folder):
    """Trace alone, channel with pads, both crosstalk transfers and the far-pad impedance."""
    say("budget: channel ac (S21, both crosstalk transfers, far-pad impedance)")
    deck = folder / "channel_ac.cir"
    deck.write_text(channel_ac_deck())
    run(deck)
    return read_sweep(folder, "channel", 5)


def read_channel(folder):
    trace, victim, fext_a, fext_b, z_far = channel_transfers(folder)

    say("budget: channel transient, pulses at 1/64 UI")
    deck = folder / "channel_tran.cir"
    deck.write_text(channel_tran_deck())
    run(deck)
    data = read_table(folder / "channel_tran.txt", 6, min_rows=POINTS)[:POINTS]
    if not np.allclose(np.diff(data[:, 0]), STEP, rtol=1e-6):
        raise SimulationError("channel_tran.txt: time steps are not 1/64 UI")
    return {"trace": trace, "victim": victim, "fext": [fext_a, fext_b], "z_far": z_far,
            "pulse": data[:, 1], "xtalk": [data[:, 2], data[:, 4]],
            "own": [data[:, 3], data[:, 5]]}


def check_fft(channel):
    """Largest gap between the ladder's transient pulses and the inverse FFT of its transfers."""
    def source(freq):
        return trapezoid_spectrum(freq, 1.0, UI, EDGE, START)

    pairs = [("victim", channel["victim"], channel["pulse"])]
    pairs += [(f"crosstalk {name}", transfer, pulse)
              for name, transfer, pulse in zip("ab", channel["fext"], channel["xtalk"])]
    errors = {}
    for name, transfer, pulse in pairs:
        reference = response_from_transfer(transfer, STEP, POINTS, source)
        errors[name] = mismatch(pulse, reference)
    return errors


def fext_percent(crosstalk, own):
    """Peak far-end crosstalk of a step over the aggressor's settled step at its far pad."""
    step = step_from_pulse(own)
    return 100 * np.max(np.abs(step_from_pulse(crosstalk))) / step[-1]


# Amplifier

def amplifier_deck(header_file, vdd, amplifier):
    lines = ["* eq_amp response at every boost code", f".include {header_file}",
             f".include {amplifier}"]
    loads = SLICER.is_file()
    if loads:
        lines.append(f".include {SLICER}")
    lines += [f"Vdd vdd 0 {vdd}", "Vss vss 0 0", f"Vhigh high 0 {vdd}"]
    vectors = []
    for code in CODES:
        # Pad bias at the middle level behind the 40 ohm line and 40 ohm termination
        lines.append(f"Vpad{code} pad{code} 0 dc {0.75 * vdd:.6g} ac 1")
        lines.append(f"Rpad{code} pad{code} in{code} 20")
        pins = []
        for bit in range(3):
            level = "high" if code >> bit & 1 else "0"
            lines.append(f"Rb{code}_{bit} {level} b{code}_{bit} 1k")
            pins.append(f"b{code}_{bit}")
        lines.append(f"Xamp{code} in{code} out{code} vbias{code} {' '.join(pins)} vdd vss eq_amp")
        lines.append(f"Cwire{code} out{code} 0 1f")
        lines.append(f"Cbias{code} vbias{code} 0 1f")
        if loads:
            for slot in range(4):
                lines.append(f"Rclk{code}_{slot} 0 clk{code}_{slot} 1k")
                lines.append(f"Xload{code}_{slot} out{code} vbias{code} clk{code}_{slot} "
                             f"q{code}_{slot} qb{code}_{slot} vdd vss slicer")
        else:
            lines.append(f"Cload{code} out{code} 0 2f")
        vectors += [f"v(in{code})", f"v(out{code})", f"i(vpad{code})"]
    control = [line.replace("{vectors}", " ".join(vectors)) for line in ac_sweep_lines("amp")]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    lines += control + [".endc", ".end"]
    return "\n".join(lines) + "\n", loads


def amplifier_transfers(folder, corner, z_far, amplifier, force_stand_in=False):
    """Pad-to-slicer transfer at every code, with the amplifier's input loading the far pad."""
    freq = frequency_bins()
    if force_stand_in or not amplifier.is_file():
        label = ("STAND-IN first-order equaliser (one zero, two poles at 10 and 20 GHz, "
                 "-1.5 dB DC, code x 1 dB at 8 GHz), not spice/eq_amp.sp")
        return [ctle_stand_in(freq, code) for code in CODES], label

    say(f"budget: eq_amp ac at {corner}, codes 0 to 7")
    header, vdd = corner_header(corner)
    header_file = Path(folder).resolve() / f"header_{corner}.spice"
    header_file.write_text(header)
    text, loads = amplifier_deck(header_file, vdd, amplifier)
    deck = folder / f"amp_{corner}.cir"
    deck.write_text(text)
    run(deck)
    columns = read_sweep(folder, "amp", 3 * len(CODES))
    transfers = []
    for code in CODES:
        v_in, v_out, i_source = columns[3 * code:3 * code + 3]
        if np.any(np.abs(v_in) == 0):
            raise SimulationError("amplifier input voltage is zero")
        admittance = -i_source / v_in
        transfers.append(v_out / v_in / (1 + z_far * admittance))
    load = "four slicers" if loads else "2 fF in place of the slicers"
    name = amplifier.relative_to(ROOT) if amplifier.is_relative_to(ROOT) else amplifier
    return transfers, f"{name}, ngspice ac at {corner}, loaded by {load}"


# Eyes

def eyes_for(victim, aggressors):
    """Peak-distortion and statistical eyes at the worst aggressor skews."""
    coarse_victim = victim[::FINE]
    coarse_aggressors = [a[::FINE] for a in aggressors]
    peak = int(np.argmax(coarse_victim))
    phases = np.arange(peak - SAMPLES_PER_UI // 2, peak + SAMPLES_PER_UI // 2)

    def pd_heights(skews):
        samples = [SKEW_SAMPLES * s for s in skews]
        return peak_distortion(coarse_victim, coarse_aggressors, samples, SAMPLES_PER_UI, phases)

    def pd_score(skews):
        return min(opening(row, SAMPLES_PER_UI)[0] for row in pd_heights(skews))

    pd_skews, _ = worst_skews(pd_score, SKEW_STEPS, len(aggressors))
    pd = [opening(row, SAMPLES_PER_UI) for row in pd_heights(pd_skews)]

    fine_spu = SAMPLES_PER_UI * FINE
    statistical = StatisticalEye(victim, aggressors, fine_spu, NOISE_RMS, JITTER_RMS / UI,
                                 error_rate=ERROR_RATE, step=VOLTAGE_STEP)

    def stat_heights(skews, where):
        samples = [SKEW_SAMPLES * FINE * s for s in skews]
        return statistical.heights(where * FINE, samples)

    def stat_score(skews):
        return stat_heights(skews, phases).max(axis=1).min()

    stat_skews, _ = worst_skews_by_turns(stat_score, SKEW_STEPS, pd_skews)
    stat = [opening(row, SAMPLES_PER_UI) for row in stat_heights(stat_skews, phases)]
    return {"pd": pd, "pd_skews": pd_skews, "stat": stat, "stat_skews": stat_skews}


def corner_table(corner, channel, fext, transfers, vdd):
    """Eyes at every code and both crosstalk levels for one corner."""
    freq = frequency_bins()
    at_8g = int(round(LOSS_FREQUENCY / freq[1]))
    results = {}
    for target in CROSSTALK_TARGETS:
        rows = []
        for code in CODES:
            transfer = transfers[code]
            # One level step at the pad is vdd/4, so the source steps by vdd/2
            victim = filtered(channel["pulse"] * vdd / 2, transfer, upsample=FINE)
            aggressors = [filtered(pulse * vdd / 2 * target / measured, transfer, upsample=FINE)
                          for pulse, measured in zip(channel["xtalk"], fext)]
            peaking = round(20 * np.log10(abs(transfer[at_8g]) / abs(transfer[0])), 2) + 0.0
            eyes = eyes_for(victim, aggressors)
            rows.append((code, peaking, eyes))
            say(f"budget: {corner} {target}% code {code}: peak distortion "
                f"{1e3 * eyes['pd'][1][0]:.1f} mV, statistical {1e3 * eyes['stat'][1][0]:.1f} mV")
        results[target] = rows
    return results


def print_table(corner, target, rows, label):
    print(f"\n{corner}, crosstalk {target:.1f}% from each neighbour, amplifier: {label}")
    print("code  peak   PD upper       PD lower       stat upper     stat lower     "
          "worst skew a,b (UI)")
    print("      dB     mV     UI      mV     UI      mV     UI      mV     UI      "
          "PD          stat")
    for code, peaking, eyes in rows:
        (pd_low, pd_low_w), (pd_up, pd_up_w) = eyes["pd"]
        (st_low, st_low_w), (st_up, st_up_w) = eyes["stat"]
        pd_skews = ",".join(f"{s / 16:+.4g}" for s in eyes["pd_skews"])
        st_skews = ",".join(f"{s / 16:+.4g}" for s in eyes["stat_skews"])
        print(f"{code:4d} {peaking:5.2f}  {1e3 * pd_up:6.1f} {pd_up_w:5.3f}  "
              f"{1e3 * pd_low:6.1f} {pd_low_w:5.3f}  {1e3 * st_up:6.1f} {st_up_w:5.3f}  "
              f"{1e3 * st_low:6.1f} {st_low_w:5.3f}  {pd_skews:11s} {st_skews}")


def slow_corner_verdict(tables, labels):
    """Best peak-distortion eye over codes at 2.5% crosstalk, at both slow corners."""
    target = max(CROSSTALK_TARGETS)
    parts = []
    decided = True
    passed = True
    for corner in ("ss_hot", "ss_cold"):
        if corner not in tables:
            parts.append(f"{corner} not run")
            decided = False
            continue
        best = max(((min(e[0] for e in eyes["pd"]), code)
                    for code, _, eyes in tables[corner][target]))
        parts.append(f"{corner} {1e3 * best[0]:.1f} mV at code {best[1]}")
        passed = passed and 1e3 * best[0] > EYE_LIMIT_MV
    verdict = "undecided" if not decided else ("yes" if passed else "no")
    stand_in = any("STAND-IN" in labels.get(c, "") for c in ("ss_hot", "ss_cold"))
    source = ", amplifier STAND-IN" if stand_in else ""
    return (f"peak-distortion eye above {EYE_LIMIT_MV:.0f} mV at both slow corners with "
            f"{target:.1f}% crosstalk: {verdict} ({'; '.join(parts)}{source})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=["tt", "ss_hot", "ss_cold"],
                        choices=["tt", "ss_hot", "ss_cold"])
    parser.add_argument("--stand-in", action="store_true",
                        help="use the first-order equaliser even if spice/eq_amp.sp exists")
    parser.add_argument("--amplifier", default=str(AMPLIFIER),
                        help="netlist of eq_amp (default spice/eq_amp.sp)")
    parser.add_argument("--work", default=str(ROOT / "build" / "budget"))
    args = parser.parse_args()

    started = time.process_time()
    folder = Path(args.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(write_spiceinit(folder / "init"))

    # Read the ladder
    channel = read_channel(folder)
    freq = frequency_bins()
    at_8g = int(round(LOSS_FREQUENCY / freq[1]))
    if abs(freq[at_8g] - LOSS_FREQUENCY) > 0.5 * freq[1]:
        raise SpectrumError("8 GHz is not near an FFT bin")
    loss = -20 * np.log10(abs(2 * channel["trace"][at_8g]))
    loss_pads = -20 * np.log10(abs(2 * channel["victim"][at_8g]))
    fext = [fext_percent(x, own) for x, own in zip(channel["xtalk"], channel["own"])]
    delay = (np.argmax(channel["pulse"]) * STEP) - (START + EDGE / 2 + UI / 2)
    print(f"channel: spice/channel.sp, ngspice ac and transient (schematic model)")
    print(f"trace loss at {freq[at_8g] / 1e9:.3f} GHz, 40 ohm, no pads: {loss:.3f} dB")
    print(f"loss with 180 fF pads at both ends: {loss_pads:.3f} dB")
    print(f"far-end crosstalk of a 15 ps step: neighbour a {fext[0]:.3f}%, "
          f"neighbour b {fext[1]:.3f}%")
    print(f"pulse peak delay: {1e12 * delay:.1f} ps")

    # Compare the transient with the FFT of S21
    errors = check_fft(channel)
    failed = False
    for name, error in errors.items():
        verdict = "ok" if error <= FFT_BOUND else "FAIL"
        failed = failed or error > FFT_BOUND
        print(f"FFT of S21 against transient, {name}: {100 * error:.3f}% of peak "
              f"(bound {100 * FFT_BOUND:.1f}%) {verdict}")
    if failed:
        say("budget: the ladder's transient and its S21 disagree")
        return 1

    # Eyes at each corner
    tables = {}
    labels = {}
    for corner in args.corner:
        _, vdd = corner_header(corner)
        transfers, label = amplifier_transfers(folder, corner, channel["z_far"],
                                               Path(args.amplifier).resolve(), args.stand_in)
        labels[corner] = label
        tables[corner] = corner_table(corner, channel, fext, transfers, vdd)
        for target in CROSSTALK_TARGETS:
            print_table(corner, target, tables[corner][target], label)

    print()
    print("noise 1 mV rms at the slicer input, strobe jitter 0.3 ps rms, error rate 1e-12, "
          "symbols independent with shares 6/16, 4/16, 6/16; linear analysis, so the upper "
          "and lower eyes match")
    print(slow_corner_verdict(tables, labels))
    children = os.times().children_user + os.times().children_system
    say(f"budget: done in {time.process_time() - started:.0f} CPU-s, "
        f"ngspice {children:.0f} CPU-s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, SpectrumError, EyeError, OSError, KeyError) as exc:
        say(f"budget: {exc}")
        sys.exit(1)
