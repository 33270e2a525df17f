#!/usr/bin/env python3
# Equalising amplifier bench

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas.waves import cpu_seconds, log_errors  # noqa: E402

CODES = range(8)
TOP_CODE = 7
PEAK_FREQUENCY = 8e9
SOURCE_OHMS = 40.0
PAD_FARADS = 180e-15
SWEEP_HALF_VOLTS = 0.25
FIT_HALF_VOLTS = 0.005
SLICERS = ["ue", "le", "uo", "lo"]
DAC_MIDDLE_CODE = 64
DAC_STEP = 3.2e-3
THRESHOLD_OFFSET = 0.055
CELLS = ("eq_amp", "rx_term", "trim_dac", "slicer")


def say(text):
    print(f"amp: {text}", file=sys.stderr, flush=True)


def read_table(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and name -> column; names match the header without regard to case.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    rows = lines[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} has {len(rows)} data rows, at least 2 are needed")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} columns, the header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a non-numeric value: {error}") from None
    if not np.isfinite(table).all():
        raise ValueError(f"{path} holds NaN or infinite values")
    columns = {}
    for name in names:
        if name.lower() not in header[1:]:
            raise ValueError(f"{path} has no column {name!r} (columns: {' '.join(lines[0][1:])})")
        columns[name] = table[:, header.index(name.lower(), 1)].copy()
    return table[:, 0].copy(), columns


def levels(pad, out, middle, step):
    """Middle level, small-signal gain and compression of the outer levels of a DC transfer.

    pad and out are the swept pad voltage and the amplifier output; the outer levels sit at
    middle +- step on the pad. Compression is 1 - (actual level offset) / (offset extrapolated
    from the small-signal gain at the middle), per level; a negative value is expansion.
    """
    pad = np.asarray(pad, dtype=float)
    out = np.asarray(out, dtype=float)
    if pad.ndim != 1 or pad.shape != out.shape or len(pad) < 5:
        raise ValueError("pad and out must be one-dimensional, equal and at least 5 long")
    if not (np.isfinite(pad).all() and np.isfinite(out).all()):
        raise ValueError("the transfer holds NaN or infinite values")
    if np.any(np.diff(pad) <= 0):
        raise ValueError("the pad voltage does not rise through the sweep")
    if step <= 0:
        raise ValueError("the level step must be positive")
    if middle - step < pad[0] or middle + step > pad[-1]:
        raise ValueError(f"the sweep {pad[0]:.4f}..{pad[-1]:.4f} V does not reach "
                         f"{middle - step:.4f}..{middle + step:.4f} V")

    # fit the slope over a few millivolts around the middle
    near = np.abs(pad - middle) <= FIT_HALF_VOLTS
    if near.sum() < 3:
        raise ValueError("fewer than 3 sweep points lie near the middle level")
    gain = np.polyfit(pad[near], out[near], 1)[0]
    if abs(gain) < 1e-6:
        raise ValueError("the small-signal gain at the middle level is zero")

    out_middle, out_upper, out_lower = np.interp([middle, middle + step, middle - step], pad, out)
    upper = 1 - (out_upper - out_middle) / (gain * step)
    lower = 1 - (out_middle - out_lower) / (gain * step)
    return dict(middle=out_middle, gain=gain, upper=out_upper - out_middle,
                lower=out_lower - out_middle, compression_upper=upper, compression_lower=lower)


def worst_compression(result):
    """The outer level whose compression or expansion is larger, with its sign."""
    upper, lower = result["compression_upper"], result["compression_lower"]
    return upper if abs(upper) >= abs(lower) else lower


def response(frequency, gain_db, at=PEAK_FREQUENCY):
    """DC gain, gain at a frequency over DC, peak and -3 dB bandwidth of an ac response in dB.

    The bandwidth is the highest frequency where the gain crosses 3 dB below its DC value.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.ndim != 1 or frequency.shape != gain_db.shape or len(frequency) < 3:
        raise ValueError("frequency and gain must be one-dimensional, equal and at least 3 long")
    if not (np.isfinite(frequency).all() and np.isfinite(gain_db).all()):
        raise ValueError("the response holds NaN or infinite values")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the frequency does not rise from above zero")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:.3g} Hz lies outside the sweep {frequency[0]:.3g}..{frequency[-1]:.3g} Hz")
    if frequency[0] > at / 100:
        raise ValueError(f"the sweep starts at {frequency[0]:.3g} Hz, too close to {at:.3g} Hz for a DC value")

    dc = gain_db[0]
    logf = np.log10(frequency)
    at_db = np.interp(np.log10(at), logf, gain_db)
    top = int(np.argmax(gain_db))
    above = gain_db >= dc - 3
    crossings = np.nonzero(above[:-1] & ~above[1:])[0]
    if len(crossings) == 0:
        raise ValueError("the response never falls 3 dB below its DC value inside the sweep")
    k = crossings[-1]
    fraction = (dc - 3 - gain_db[k]) / (gain_db[k + 1] - gain_db[k])
    bandwidth = 10 ** (logf[k] + fraction * (logf[k + 1] - logf[k]))
    return dict(dc_db=dc, peaking_db=at_db - dc, peak_db=gain_db[top] - dc, peak_hz=frequency[top],
                bandwidth_hz=bandwidth)


class Corner:
    """The corner and the cells that signoff hands to the bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit(f"amp: {', '.join(missing)} not set; run through signoff")
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.cells = transistor_cells(self.netlist)


def transistor_cells(netlist):
    """Names of the subcircuits in the netlist (and the files it includes) built from transistors."""
    texts = []
    pending = [Path(netlist)]
    for _ in range(16):
        if not pending:
            break
        path = pending.pop()
        text = path.read_text(errors="replace")
        texts.append(text)
        for name in re.findall(r'^\s*\.include\s+"?([^"\s]+)"?', text, re.M | re.I):
            pending.append((path.parent / name).resolve())
    cells = set()
    for text in texts:
        for name, body in re.findall(r"^\s*\.subckt\s+(\S+)(.*?)^\s*\.ends", text, re.M | re.I | re.S):
            if re.search(r"^\s*N\S*\s", body, re.M | re.I):
                cells.add(name.lower())
    return cells


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def code_pins(prefix, nodes, values):
    lines = []
    for node, value in zip(nodes, values):
        lines.append(f"V{prefix}{node} {prefix}{node}_src 0 {{{value}*vdd}}")
        lines.append(f"R{prefix}{node} {prefix}{node}_src {node} 1k")
    return lines


def require_cells(cells):
    """Fail, naming them, when cells of the bench are not transistor subcircuits of the netlist."""
    missing = [name for name in CELLS if name not in cells]
    if missing:
        raise ValueError(f"the netlist holds no transistor {', '.join(missing)}; the bench has no stand-in")


def deck(corner, code, source_volts, analysis, evaluate=False):
    """One deck at one boost code; analysis is 'dc' (transfer sweep) or 'ac'."""
    require_cells(corner.cells)
    vdd = corner.vdd
    lines = [
        f"* eq_amp bench, code {code}, {analysis}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        "",
        "* supplies: the amplifier has its own",
        "Vamp vdd_amp 0 {vdd}",
        "Vsup vdd 0 {vdd}",
        "Vgnd vss 0 0",
        "",
        "* far end of the channel and the pad",
        f"Vsrc src 0 dc {source_volts:.6f} ac 1",
        f"Rsrc src pad {{{SOURCE_OHMS:g}*rscale}}",
        f"Cpad pad vss {{{PAD_FARADS * 1e15:g}f*cscale}}",
        "Cw_pad pad vss {1f*wscale}",
    ]
    lines += ["Xterm pad term_en vdd vss rx_term"] + code_pins("t", ["term_en"], [1])
    lines += [
        "",
        "* amplifier",
        "Xamp pad out vbias b0 b1 b2 vdd_amp vss eq_amp",
        "Cw_out out vss {1f*wscale}",
        "Cw_vbias vbias vss {1f*wscale}",
    ]
    lines += code_pins("c", ["b0", "b1", "b2"], bits(code, 3))
    lines += ["", "* slicer load"]

    # evaluate phase: the ck slicers hold their inputs, the ckb slicers precharge
    ck = vdd if evaluate else 0
    lines += [
        f"Vck ck_src 0 {ck}",
        "Rck ck_src ck 50",
        "Vckb ckb_src 0 0",
        "Rckb ckb_src ckb 50",
        "Cw_ck ck vss {1f*wscale}",
        "Cw_ckb ckb vss {1f*wscale}",
    ]
    for slicer in SLICERS:
        clock = "ck" if slicer.endswith("e") else "ckb"
        lines.append(f"Xsl_{slicer} out thr_{slicer} {clock} q_{slicer} qb_{slicer} vdd vss slicer")
        lines.append(f"Cw_q_{slicer} q_{slicer} vss {{1f*wscale}}")
        lines.append(f"Cw_qb_{slicer} qb_{slicer} vss {{1f*wscale}}")
        lines.append(f"Cw_thr_{slicer} thr_{slicer} vss {{1f*wscale}}")
        offset = THRESHOLD_OFFSET if slicer.startswith("u") else -THRESHOLD_OFFSET
        pins = [f"d{k}_{slicer}" for k in range(7)]
        lines.append(f"Xdac_{slicer} {' '.join(pins)} vbias thr_{slicer} vdd vss trim_dac")
        lines += code_pins("d", pins, bits(DAC_MIDDLE_CODE + round(offset / DAC_STEP), 7))

    data = corner.folder / f"amp_code{code}_{analysis}{'_evaluate' if evaluate else ''}.txt"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    if analysis == "dc":
        lines += [f"dc vsrc {source_volts - 2.4 * SWEEP_HALF_VOLTS - 0.1:.4f} "
                  f"{source_volts + 2.4 * SWEEP_HALF_VOLTS + 0.1:.4f} 0.001",
                  "let supply = -i(vamp)",
                  f"wrdata {data} v(pad) v(out) v(vbias) supply"]
    else:
        lines += ["ac dec 60 1e6 1e11",
                  "let gain_db = db(v(out)/v(pad))",
                  f"wrdata {data} gain_db"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), data


def run(corner, name, text):
    """Run one deck in the corner's folder; fail on any ngspice error."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(text)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=corner.folder, stdout=out,
                              stderr=subprocess.STDOUT)
    bad = log_errors(log.read_text(errors="replace"))
    if done.returncode != 0 or bad:
        raise RuntimeError(f"ngspice {name} failed (exit {done.returncode}): {' | '.join(bad[:3])}")


def measure_code(corner, code):
    """DC transfer and ac response at one code."""
    vdd = corner.vdd
    middle_pad = 0.75 * vdd

    # sweep the far-end source so that the pad spans the middle level +-250 mV and more
    text, data = deck(corner, code, 0.5 * vdd, "dc")
    run(corner, f"amp_code{code}_dc", text)
    source, columns = read_table(data, ["v(pad)", "v(out)", "v(vbias)", "supply"])
    pad = columns["v(pad)"]
    transfer = levels(pad, columns["v(out)"], middle_pad, vdd / 4)
    if not (pad[0] <= middle_pad - SWEEP_HALF_VOLTS and pad[-1] >= middle_pad + SWEEP_HALF_VOLTS):
        raise ValueError("the DC sweep does not span the middle level +-250 mV at the pad")
    vbias = np.interp(middle_pad, pad, columns["v(vbias)"])
    supply = np.interp(middle_pad, pad, columns["supply"])
    source_middle = np.interp(middle_pad, pad, source)

    # ac from the pad at the middle level, slicers in precharge and in evaluation
    responses = []
    for evaluate in (False, True):
        text, data = deck(corner, code, source_middle, "ac", evaluate)
        run(corner, f"amp_code{code}_ac{'_evaluate' if evaluate else ''}", text)
        frequency, columns = read_table(data, ["gain_db"])
        responses.append(response(frequency, columns["gain_db"]))
    ac = min(responses, key=lambda item: item["peaking_db"])

    # cross-check the small-signal gain of the sweep against the ac value
    sweep_db = 20 * np.log10(abs(transfer["gain"]))
    if abs(sweep_db - ac["dc_db"]) > 0.5:
        raise ValueError(f"code {code}: DC gain {sweep_db:.2f} dB from the sweep and "
                         f"{ac['dc_db']:.2f} dB from ac disagree")
    return dict(transfer=transfer, ac=ac, vbias=vbias, power=supply * vdd)


def main():
    argparse.ArgumentParser(description="Equalising amplifier bench").parse_args()
    corner = Corner()
    corner.folder.mkdir(parents=True, exist_ok=True)
    require_cells(corner.cells)
    say(f"corner {corner.name}, vdd {corner.vdd} V, rx_term, four slicers with trim_dac thresholds")

    results = {}
    for code in CODES:
        say(f"code {code}")
        results[code] = measure_code(corner, code)
        item = results[code]
        say(f"  dc {item['ac']['dc_db']:.2f} dB, peaking {item['ac']['peaking_db']:.2f} dB, "
            f"compression {100 * item['transfer']['compression_upper']:.2f} / "
            f"{100 * item['transfer']['compression_lower']:.2f} %")

    # report
    top = results[TOP_CODE]
    figures = {"peaking_db": top["ac"]["peaking_db"]}
    for code in CODES:
        figures[f"peaking_db_code{code}"] = results[code]["ac"]["peaking_db"]
    figures["dc_gain_db"] = results[0]["ac"]["dc_db"]
    for code in CODES:
        figures[f"compression_pct_code{code}"] = 100 * worst_compression(results[code]["transfer"])
    figures["compression_pct"] = max((figures[f"compression_pct_code{code}"] for code in CODES), key=abs)
    figures["level_upper_mv"] = 1e3 * top["transfer"]["upper"]
    figures["level_lower_mv"] = 1e3 * top["transfer"]["lower"]
    offsets = [1e3 * (results[code]["transfer"]["middle"] - results[code]["vbias"]) for code in CODES]
    figures["out_mid_minus_vbias_mv"] = max(offsets, key=abs)
    figures["power_mw"] = max(results[code]["power"] for code in CODES) * 1e3
    figures["bandwidth_ghz"] = top["ac"]["bandwidth_hz"] / 1e9
    figures["peak_db"] = top["ac"]["peak_db"]
    figures["peak_ghz"] = top["ac"]["peak_hz"] / 1e9
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"figure {name} is not finite")
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, FileNotFoundError) as error:
        print(f"amp: {error}", file=sys.stderr)
        print(f"amp: {cpu_seconds():.0f} CPU s at the stop", file=sys.stderr)
        sys.exit(1)
