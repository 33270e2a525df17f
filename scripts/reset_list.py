"""Flip-flops without a reset, against the committed list"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("lane_rx", "dq_ctrl")
LIST = ROOT / "rtl" / "reset_free.txt"

# Yosys's single-bit flip-flops after generic synthesis
WITH_RESET = re.compile(r"^\$_(DFF_[NP][NP][01]|DFFE_[NP][NP][01][NP]|DFFSR_[NP]{3}|DFFSRE_[NP]{4})_$")
WITHOUT_RESET = re.compile(r"^\$_(DFF_[NP]|DFFE_[NP][NP]|SDFF_[NP][NP][01]|SDFFE_[NP][NP][01][NP]"
                           r"|SDFFCE_[NP][NP][01][NP])_$")
LATCH = re.compile(r"^\$_(DLATCH|DLATCHSR|DLATCH_[NP][NP][01])")
FINAL_INDEX = re.compile(r"\[\d+\]$")


class ResetListError(RuntimeError):
    """The netlist or the list cannot be read."""


def say(text):
    print(text, file=sys.stderr, flush=True)


def register_name(net):
    """A net's register: its name without the index of an array element."""
    return FINAL_INDEX.sub("", net)


def flops(netlist, block):
    """Every flip-flop bit of a block in Yosys JSON: (names of its register, has a reset)."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or block not in modules:
        raise ResetListError(f"the netlist holds no module {block}")
    module = modules[block]
    names = defaultdict(set)
    for net, entry in module.get("netnames", {}).items():
        if entry.get("hide_name"):
            continue
        for bit in entry.get("bits", []):
            if isinstance(bit, int):
                names[bit].add(register_name(net))

    found = []
    for cell_name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if LATCH.match(kind):
            continue
        if WITH_RESET.match(kind):
            has_reset = True
        elif WITHOUT_RESET.match(kind):
            has_reset = False
        elif re.search(r"ff|^\$mem", kind, re.IGNORECASE):
            raise ResetListError(f"{block}: cell {cell_name} is storage of unknown type {kind}")
        else:
            continue
        q = cell.get("connections", {}).get("Q")
        if not q or len(q) != 1 or not isinstance(q[0], int):
            raise ResetListError(f"{block}: flip-flop {cell_name} has no single Q bit")
        register = names.get(q[0])
        if not register:
            raise ResetListError(f"{block}: flip-flop {cell_name} drives no named net")
        found.append((frozenset(register), has_reset))
    if not found:
        raise ResetListError(f"{block}: the netlist holds no flip-flop")
    return found


def read_list(path):
    """The committed list: {(block, register): reason}; a garbled or repeated line fails."""
    path = Path(path)
    if not path.is_file():
        raise ResetListError(f"{path} is missing")
    entries = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        body = line.strip()
        if not body or body.startswith("#"):
            continue
        parts = body.split(None, 2)
        if len(parts) < 3 or not parts[2].strip():
            raise ResetListError(f"{path.name} line {number}: want BLOCK REGISTER REASON: {line.strip()}")
        block, register, reason = parts
        if block not in BLOCKS:
            raise ResetListError(f"{path.name} line {number}: unknown block {block}")
        if (block, register) in entries:
            raise ResetListError(f"{path.name} line {number}: {block} {register} is listed twice")
        entries[(block, register)] = reason.strip()
    if not entries:
        raise ResetListError(f"{path.name} lists no register")
    return entries


def compare(found, listed, block):
    """Registers without a reset that the list lacks, listed ones that do not exist, and the count.

    A flip-flop bit is covered when any name of its register is listed for its block.
    """
    names = {register for (where, register) in listed if where == block}
    used = set()
    unlisted = set()
    count = 0
    for register, has_reset in found:
        if has_reset:
            continue
        count += 1
        hits = register & names
        if hits:
            used |= hits
        else:
            unlisted.add(min(register, key=lambda name: (-name.count("."), name)))
    return sorted(unlisted), sorted(names - used), count


def synthesise(rtl, block, out):
    """Generic synthesis of one block with Yosys, written as JSON."""
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not sources:
        raise ResetListError(f"no sources in {rtl}")
    netlist = Path(out) / f"{block}.json"
    log = Path(out) / f"{block}.log"
    netlist.unlink(missing_ok=True)
    script = (f"read_slang {' '.join(sources)} --top {block}; hierarchy -top {block}; "
              f"synth -flatten -top {block}; write_json {netlist}")
    done = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        tail = "\n".join(log.read_text().splitlines()[-10:]) if log.is_file() else done.stderr
        raise ResetListError(f"yosys failed on {block} (exit {done.returncode}):\n{tail}")
    try:
        return json.loads(netlist.read_text())
    except json.JSONDecodeError as error:
        raise ResetListError(f"{netlist} is not JSON: {error}") from None


def check(rtl, listed_path, out):
    """Run the comparison on both blocks; returns the number of mismatches and the count without reset."""
    listed = read_list(listed_path)
    mismatches = 0
    without = 0
    for block in BLOCKS:
        say(f"reset_list: synthesising {block}")
        found = flops(synthesise(rtl, block, out), block)
        unlisted, stale, count = compare(found, listed, block)
        without += count
        say(f"reset_list: {block}: {len(found)} flip-flops, {count} without a reset")
        for register in unlisted:
            say(f"reset_list: {block} {register} has no reset and is not in {Path(listed_path).name}")
        for register in stale:
            say(f"reset_list: {block} {register} is listed but is no flip-flop without a reset")
        mismatches += len(unlisted) + len(stale)
    return mismatches, without, len(listed)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--list", default=str(LIST))
    parser.add_argument("--out", default=str(ROOT / "build" / "reset_list"))
    args = parser.parse_args()

    if shutil.which("yosys") is None:
        say("reset_list: yosys not found")
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    try:
        mismatches, without, registers = check(args.rtl, args.list, args.out)
    except ResetListError as error:
        say(f"reset_list: {error}")
        return 1
    print(f"reset_free_registers = {registers}")
    print(f"reset_free_bits = {without}")
    print(f"reset_list_mismatches = {mismatches}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
