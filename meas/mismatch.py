"""Threshold mismatch draws for ASAP7 subcircuits"""

import hashlib
import math
import re

import numpy as np

# Threshold sigma of a one-fin device; a device of n fins gets SIGMA_ONE_FIN / sqrt(n).
# In the ASAP7 BSIM-CMG OSDI model a positive delvtrand lowers |Vth| of NMOS and PMOS alike.
SIGMA_ONE_FIN = 0.025

_NAME = re.compile(r"[a-z][a-z0-9_]*\Z")
_NFIN = re.compile(r"(?i)(?:^|\s)nfin\s*=\s*(\S+)")
_DELVTRAND = re.compile(r"(?i)(?:^|\s)delvtrand\s*=")


def seed_number(name: str) -> int:
    """Map a readable seed name to a 64-bit integer.

    The integer is the first eight bytes of the SHA-256 digest of the name's
    UTF-8 text, read big-endian. The rule never changes between runs, hosts or
    Python versions.
    """
    if not isinstance(name, str) or not _NAME.match(name):
        raise ValueError(f"seed name must be lower-case letters, digits and underscores, got {name!r}")
    return _digest_number(name)


def _digest_number(text):
    return int.from_bytes(hashlib.sha256(text.encode("utf-8")).digest()[:8], "big")


def _split_comment(line: str):
    # ngspice takes ' $ ' and ' ; ' as the start of an inline comment
    match = re.search(r"\s[$;]\s|\s[$;]$", line)
    if match:
        return line[:match.start()], line[match.start():]
    return line, ""


def _logical_lines(lines):
    """Group physical lines into statements: (first index, last index, joined text)."""
    groups = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not groups:
                raise ValueError(f"continuation line with nothing to continue: {line!r}")
            first, _, text = groups[-1]
            groups[-1] = (first, index, text + " " + _split_comment(stripped[1:])[0])
        else:
            groups.append((index, index, _split_comment(stripped)[0]))
    return groups


def parse_subckt(text: str):
    """Return (name, header lines, body lines) of the one subcircuit in text."""
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("text must hold exactly one .subckt ... .ends block")
    head = starts[0]
    tokens = lines[head].split()
    if len(tokens) < 2:
        raise ValueError(f"subcircuit without a name: {lines[head]!r}")
    last_head = head
    while last_head + 1 < ends[0] and lines[last_head + 1].strip().startswith("+"):
        last_head += 1
    return tokens[1], lines[head:last_head + 1], lines[last_head + 1:ends[0]]


def draw(text: str, seed_name: str, new_name: str = None, sigma_one_fin: float = SIGMA_ONE_FIN):
    """Copy one subcircuit with a threshold shift drawn for every device.

    Every statement that starts with N (a BSIM-CMG instance) gets
    delvtrand=<volts> with a sigma of sigma_one_fin / sqrt(nfin), nfin read
    from the statement, in the order of the statements. The draws come from
    numpy's PCG64 seeded by the same rule as seed_number, applied to
    "<seed_name>:<subcircuit name>", so two cells drawn under one seed name are
    independent. The copy is named new_name, or <name>_<seed_name> by default.
    Returns (copied text, list of (device, nfin, delvtrand)).
    """
    name, header, body = parse_subckt(text)
    seed_number(seed_name)
    if sigma_one_fin <= 0 or not math.isfinite(sigma_one_fin):
        raise ValueError(f"sigma must be positive, got {sigma_one_fin}")
    copy_name = new_name if new_name is not None else f"{name}_{seed_name}"
    if not re.match(r"[A-Za-z_][A-Za-z0-9_]*\Z", copy_name):
        raise ValueError(f"bad subcircuit name {copy_name!r}")

    generator = np.random.Generator(np.random.PCG64(_digest_number(f"{seed_name}:{name.lower()}")))

    out = list(body)
    draws = []
    for first, last, statement in _logical_lines(body):
        if not statement or statement.startswith("*"):
            continue
        device = statement.split()[0]
        if device[0] in "Xx":
            raise ValueError(f"{device}: subcircuit instances would stay undrawn; draw the flat cell")
        if device[0].lower() == "." and statement.lower().startswith((".subckt", ".ends")):
            raise ValueError(f"nested subcircuit in {name}")
        if device[0] not in "Nn":
            continue
        if _DELVTRAND.search(statement):
            raise ValueError(f"{device} already carries delvtrand")
        found = _NFIN.findall(statement)
        if len(found) != 1:
            raise ValueError(f"{device}: needs exactly one nfin=<integer>, got {statement!r}")
        try:
            nfin = int(found[0])
        except ValueError:
            raise ValueError(f"{device}: nfin must be an integer literal, got {found[0]!r}") from None
        if nfin < 1:
            raise ValueError(f"{device}: nfin must be positive, got {nfin}")
        if len(statement.split()) < 6:
            raise ValueError(f"{device}: a device needs four nodes and a model, got {statement!r}")
        shift = float(generator.standard_normal()) * sigma_one_fin / math.sqrt(nfin)
        code, comment = _split_comment(out[last].rstrip())
        out[last] = f"{code} delvtrand={shift:.6e}{comment}"
        draws.append((device, nfin, shift))
    if not draws:
        raise ValueError(f"{name} holds no N device to draw")

    head = header[0].split(None, 2)
    header = [" ".join([head[0], copy_name] + head[2:])] + header[1:]
    return "\n".join(header + out + [f".ends {copy_name}"]) + "\n", draws


def split_cells(text):
    """Return {name: text} for every .subckt block of a netlist."""
    cells = {}
    block = None
    for line in text.splitlines():
        word = line.strip().lower()
        if word.startswith(".subckt"):
            if block is not None:
                raise ValueError("nested .subckt in the netlist")
            block = [line]
        elif block is not None:
            block.append(line)
            if word.startswith(".ends"):
                name = parse_subckt("\n".join(block))[0]
                cells[name.lower()] = "\n".join(block) + "\n"
                block = None
    if block is not None:
        raise ValueError("a .subckt block has no .ends")
    return cells
