"""Threshold mismatch draw tests"""

import hashlib
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.mismatch import SIGMA_ONE_FIN, draw, parse_subckt, seed_number

CASES = Path(__file__).parent / "cases"
CELL = (CASES / "mismatch_cell.sp").read_text()


def wide_cell(fins, count):
    lines = [".subckt wide a b vdd vss"]
    lines += [f"N{i} a b vss vss nmos_lvt l=20n nfin={fins}" for i in range(count)]
    lines.append(".ends wide")
    return "\n".join(lines) + "\n"


def shifts(text):
    return [float(v) for v in re.findall(r"delvtrand=(\S+)", text)]


def test_seed_number_known_answer():
    # first eight bytes of SHA-256("lane_draw_a"), big-endian
    assert seed_number("lane_draw_a") == 7886919071789923946
    assert seed_number("slicer_sample_03") == 7449966301705831616


def test_draw_follows_the_documented_rule():
    text = ".subckt one a b\nN1 a b 0 0 nmos_lvt l=20n nfin=4\n.ends one\n"
    copy, draws = draw(text, "lane_draw_a")
    key = int.from_bytes(hashlib.sha256(b"lane_draw_a:one").digest()[:8], "big")
    z = np.random.Generator(np.random.PCG64(key)).standard_normal()
    assert draws[0][2] == pytest.approx(SIGMA_ONE_FIN / 2 * z, rel=1e-12)
    assert float(re.search(r"delvtrand=(\S+)", copy).group(1)) == pytest.approx(draws[0][2], rel=1e-6)


def test_seed_name_must_be_readable():
    for bad in ["", "Lane", "3rd", "a b", 17, None]:
        with pytest.raises(ValueError):
            seed_number(bad)


def test_same_seed_same_draws():
    first, _ = draw(CELL, "lane_draw_a")
    second, _ = draw(CELL, "lane_draw_a")
    assert first == second


def test_other_seed_other_draws():
    first, _ = draw(CELL, "lane_draw_a")
    second, _ = draw(CELL, "lane_draw_b")
    assert shifts(first) != shifts(second)
    assert all(a != b for a, b in zip(shifts(first), shifts(second)))


def test_every_device_once_and_nothing_else():
    text, draws = draw(CELL, "slicer_sample_03")
    assert [d for d, _, _ in draws] == ["Ntail", "Nin1", "Nin2", "Nld1", "Nld2"]
    assert [n for _, n, _ in draws] == [8, 4, 16, 2, 2]
    assert text.count("delvtrand=") == 5
    for line in text.splitlines():
        if line.startswith(("Rb", "Cs")):
            assert "delvtrand" not in line


def test_renamed_copy_keeps_ports_and_comments():
    text, _ = draw(CELL, "slicer_sample_03")
    name, header, _ = parse_subckt(text)
    assert name == "pair_cell_slicer_sample_03"
    assert header[0].split()[2:] == ["inp", "inn", "out", "vdd", "vss"]
    assert text.rstrip().endswith(".ends pair_cell_slicer_sample_03")
    tail = next(line for line in text.splitlines() if line.startswith("Ntail"))
    assert re.match(r"Ntail s bias vss vss nmos_lvt l=20n nfin=8 delvtrand=\S+ \$ tail$", tail)
    wide = next(line for line in text.splitlines() if line.startswith("+ nfin=16"))
    assert re.match(r"\+ nfin=16 delvtrand=\S+ \$ wide side$", wide)
    explicit, _ = draw(CELL, "slicer_sample_03", new_name="pair_drawn")
    assert parse_subckt(explicit)[0] == "pair_drawn"


def test_cells_under_one_seed_are_independent():
    a, _ = draw(wide_cell(1, 50), "lane_draw_a")
    b, _ = draw(wide_cell(1, 50).replace("wide", "other"), "lane_draw_a")
    assert abs(np.corrcoef(shifts(a), shifts(b))[0, 1]) < 0.5


def test_sigma_of_many_draws():
    text, _ = draw(wide_cell(1, 4000), "sigma_check")
    values = np.array(shifts(text))
    # 4000 draws: the sample sigma lies within 5% of 25 mV at better than 4 standard errors
    assert abs(values.std() / SIGMA_ONE_FIN - 1) < 0.05
    assert abs(values.mean()) < 0.002


def test_sigma_scales_with_fins():
    one = np.array(shifts(draw(wide_cell(1, 2000), "fin_scale")[0]))
    sixteen = np.array(shifts(draw(wide_cell(16, 2000), "fin_scale")[0]))
    assert abs(sixteen.std() / (SIGMA_ONE_FIN / 4) - 1) < 0.07
    assert 3.6 < one.std() / sixteen.std() < 4.4


@pytest.mark.parametrize("bad", [
    CELL.replace(" nfin=8 $ tail", " $ tail"),
    CELL.replace("nfin=4", "nfin=four"),
    CELL.replace("nfin=4", "nfin={2*k}"),
    CELL.replace("nfin=4", "nfin=0"),
    CELL.replace("nfin=4", "nfin=4 nfin=2"),
    CELL.replace("nfin=4", "nfin=4 delvtrand=0.01"),
    CELL.replace(".ends pair_cell", ""),
    CELL + CELL,
    CELL.replace("Nld2 out a vdd vdd", "Nld2 out"),
    CELL.replace("Rb bias vdd", "Xbuf bias vdd vss buf\nRb bias vdd"),
    "Ntail s bias vss vss nmos_lvt l=20n nfin=8\n",
    ".subckt empty a b\nRa a b 1k\n.ends empty\n",
])
def test_garbled_input_raises(bad):
    with pytest.raises(ValueError):
        draw(bad, "lane_draw_a")


def test_bad_seed_or_name_raises():
    with pytest.raises(ValueError):
        draw(CELL, "Lane draw")
    with pytest.raises(ValueError):
        draw(CELL, "lane_draw_a", new_name="1bad")


def test_delvtrand_lowers_threshold_magnitude_in_ngspice(tmp_path):
    # +50 mV of delvtrand must lower |Vth| by 50 mV on both device types
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    deck = tmp_path / "sign.sp"
    deck.write_text(f"""* delvtrand sign
.include {models}
Vd d 0 0.05
Vg g 0 0.3
Vdp dp 0 -0.05
Vgp gp 0 -0.3
Nn0 d g 0 0 nmos_lvt l=20n nfin=2
Nn1 d g 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.05
Np0 dp gp 0 0 pmos_lvt l=20n nfin=2
Np1 dp gp 0 0 pmos_lvt l=20n nfin=2 delvtrand=0.05
.control
op
print @nn0[vth] @nn1[vth] @np0[vth] @np1[vth]
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)), timeout=120)
    values = dict(re.findall(r"@(\w+)\[vth\]\s*=\s*(\S+)", run.stdout))
    assert set(values) == {"nn0", "nn1", "np0", "np1"}, run.stdout + run.stderr
    assert math.isclose(float(values["nn0"]) - float(values["nn1"]), 0.05, abs_tol=1e-4)
    assert math.isclose(abs(float(values["np0"])) - abs(float(values["np1"])), 0.05, abs_tol=1e-4)
