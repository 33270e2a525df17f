"""Runs of the built slice model"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vbench_top"
LANES = 16
SLICERS = ("ue", "le", "uo", "lo")
CHECK_WORDS = 2000
LIMIT_US = 400.0

EYE_FIGURES = ("eye_upper_mv", "eye_lower_mv", "eye_upper_ui", "eye_lower_ui",
               "eye_even_upper_mv", "eye_even_lower_mv", "eye_odd_upper_mv", "eye_odd_lower_mv",
               "margin_ue_mv", "margin_le_mv", "margin_uo_mv", "margin_lo_mv",
               "parity_ue", "parity_le", "parity_uo", "parity_lo",
               "eye_quiet_mv", "eye_worst_skew_mv", "worst_skew_s", "worst_skew_ui", "xtalk_loss_pct")


DFE_FIGURES = ("dfe_tap_mv", "dfe_eye_upper_mv", "dfe_eye_lower_mv")

# the margin scan moves each instant over -32 to +32 steps of 1/64 UI
SCAN_STEPS = 65


class ModelError(RuntimeError):
    """The model run could not give its figures."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def parse(text):
    """Figures of one run's output; any line that is not understood is an error."""
    figures = {}
    notes = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("figure "):
            parts = stripped.split()
            if len(parts) != 3:
                raise ModelError(f"line {number}: garbled figure: {stripped}")
            name, value = parts[1], parts[2]
            try:
                figures[name] = int(value, 16) if value.startswith("0x") else float(value)
            except ValueError:
                raise ModelError(f"line {number}: {name} is not a number: {value}") from None
            if figures[name] != figures[name]:
                raise ModelError(f"line {number}: {name} is not a number: {value}")
        elif stripped.startswith(("model:", "bench:")):
            notes.append(stripped)
        elif stripped.startswith("- ") and ("$finish" in stripped or "S i m u l a t i o n" in stripped
                                            or stripped.startswith("- Verilator:")):
            continue
        elif stripped.startswith("%") or re.match(r"\[[^]]*\] %(Error|Fatal|Warning)", stripped) \
                or stripped == "Aborting...":
            notes.append(stripped)
        else:
            raise ModelError(f"line {number}: unparsed model output: {stripped}")
    return figures, notes


def run(params, options=(), limit_us=LIMIT_US, expect_stop=False, binary=BINARY):
    """Run the model once; returns (figures, notes, exit code, CPU seconds)."""
    params = Path(params).resolve()
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing; build it with `make model`")
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    command = [str(binary), f"+params={params}", f"+limit_us={limit_us}", *options]
    say("modelrun: " + " ".join(command[1:]))
    # Wait on the child itself so that parallel runs each get their own CPU time
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        child = subprocess.Popen(command, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = out.read() + "\n" + err.read()
    cpu = usage.ru_utime + usage.ru_stime
    returncode = child.returncode
    figures, notes = parse(text)
    for note in notes:
        say("modelrun: " + note)
    if figures.get("timeout"):
        raise ModelError(f"model run passed its limit of {limit_us} us")
    if not expect_stop:
        if returncode != 0:
            raise ModelError(f"model stopped with exit {returncode}: {' | '.join(notes[-3:])}")
        if figures.get("finished") != 1:
            raise ModelError("model run ended without its last figure")
    say(f"modelrun: {cpu:.1f} CPU-s")
    return figures, notes, returncode, cpu


def require(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise ModelError(f"model run lacks {', '.join(missing)}")
    return {name: figures[name] for name in names}


def codes(figures):
    """Trained codes of every lane, as the logic drives them."""
    lanes = []
    for lane in range(LANES):
        names = [f"lane{lane}_{item}" for item in ("delay", "boost") + SLICERS]
        values = require(figures, names)
        lanes.append({item: int(values[f"lane{lane}_{item}"]) for item in ("delay", "boost") + SLICERS})
    zq = require(figures, ("zp", "zn", "zq_trim"))
    return {"zp": int(zq["zp"]), "zn": int(zq["zn"]), "zq_trim": int(zq["zq_trim"]), "lanes": lanes}


def train(params, check_words=CHECK_WORDS, options=(), limit_us=LIMIT_US):
    """Train all lanes on a parameter file and measure lane 0 at the trained codes."""
    say(f"modelrun: training on {params}")
    figures, _, _, cpu = run(params, ("+train", f"+check_words={check_words}", "+eye", *options), limit_us)
    result = require(figures, ("train_us", "train_time_reg_us", "status", "lanes_trained"))
    result["status"] = int(result["status"])
    result["lanes_trained"] = int(result["lanes_trained"])
    result.update(codes(figures))
    result.update(require(figures, EYE_FIGURES))
    result["skew_eye_mv"] = {step / 16: require(figures, [f"skew_{step}_eye_mv"])[f"skew_{step}_eye_mv"]
                             for step in range(-8, 9)}
    result["lane_errors"] = [int(require(figures, [f"lane{lane}_errors"])[f"lane{lane}_errors"])
                             for lane in range(LANES)]
    if "+dfe" in options:
        result.update(require(figures, DFE_FIGURES))
    result["cpu_seconds"] = cpu
    say(f"modelrun: status 0x{result['status']:02x}, {result['train_us']:.2f} us, "
        f"{result['lanes_trained']} lanes trained, lane 0 eye {result['eye_upper_mv']:.1f}/"
        f"{result['eye_lower_mv']:.1f} mV")
    return result


def measure(params, zp, zn, lane_codes, options=(), limit_us=LIMIT_US, folder=None):
    """Figures of lane 0 at given codes, with no training."""
    folder = Path(folder or ROOT / "build" / "model")
    folder.mkdir(parents=True, exist_ok=True)
    handle, name = tempfile.mkstemp(prefix="codes_", suffix=".txt", dir=folder)
    os.close(handle)
    path = Path(name)
    lines = [f"zq {zp} {zn} 64"]
    for lane, entry in enumerate(lane_codes):
        lines.append(f"lane {lane} {entry['delay']} {entry['boost']} "
                     + " ".join(str(entry[name]) for name in SLICERS))
    path.write_text("\n".join(lines) + "\n")
    try:
        figures, _, _, cpu = run(params, (f"+codes={path}", "+eye", *options), limit_us)
    finally:
        path.unlink()
    result = require(figures, EYE_FIGURES)
    if "eye_window_symbols" in figures:
        result["eye_window_symbols"] = int(figures["eye_window_symbols"])
    if "+dfe" in options:
        result.update(require(figures, DFE_FIGURES))
    if "+margin_scan" in options:
        result["margin_scan"] = {slicer: [require(figures, [f"scan_{slicer}_{k}_mv"])[f"scan_{slicer}_{k}_mv"]
                                          for k in range(SCAN_STEPS)] for slicer in SLICERS}
    result["cpu_seconds"] = cpu
    return result


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: modelrun.py PARAMETER_FILE")
    outcome = train(sys.argv[1])
    for key, value in outcome.items():
        if key != "lanes":
            print(key, value)
