"""Provenance tests of the logic bench's parameter set"""

import hashlib
from pathlib import Path

import pytest

from meas import provenance
from meas.provenance import ProvenanceError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_parameter_set_matches_its_sources():
    # fails whenever the characterisation, a module it imports or a cell changed since `make params`
    provenance.check(ROOT / "tb" / "params_tt.txt")


def test_real_sources_hold_the_characterisation_and_its_cells():
    files = provenance.sources()
    assert files[0] == "benches/characterise.py"
    for name in ("benches/driver.py", "benches/lanelib.py", "meas/mismatch.py", "meas/waves.py",
                 "spice/slicer.sp", "spice/trim_dac.sp", "spice/rx_slice.sp", "spice/tx_slice.sp"):
        assert name in files
    assert "benches/model.py" not in files and "meas/eye.py" not in files


# a small project

def small_project(root):
    files = {
        "benches/characterise.py": "import os\nimport numpy as np\nimport helper\nfrom meas import tool\n",
        "benches/helper.py": "from meas.deep import value\n",
        "benches/other.py": "x = 1\n",
        "meas/__init__.py": "",
        "meas/tool.py": "from . import deep\n",
        "meas/deep.py": "value = 2\n",
        "meas/unused.py": "y = 3\n",
        "spice/b_cell.sp": ".subckt b_cell a\n.ends b_cell\n",
        "spice/a_cell.sp": ".subckt a_cell a\n.ends a_cell\n",
        "spice/behavioural/c_cell.sp": "* not a cell of the netlist\n",
    }
    for name, text in files.items():
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


EXPECTED = ["benches/characterise.py", "benches/helper.py", "meas/__init__.py", "meas/deep.py", "meas/tool.py",
            "spice/a_cell.sp", "spice/b_cell.sp"]


def manual_digest(root, files):
    total = hashlib.sha256()
    for name in files:
        total.update(f"{name}\n{hashlib.sha256((root / name).read_bytes()).hexdigest()}\n".encode())
    return total.hexdigest()


def stamped(root):
    files = provenance.sources(root)
    path = root / "params.txt"
    path.write_text("\n".join(provenance.header(provenance.digest(root, files), files) + ["vdd 0.7"]) + "\n")
    return path


def test_sources_follow_the_imports(tmp_path):
    assert provenance.sources(small_project(tmp_path)) == EXPECTED


def test_digest_known_answer(tmp_path):
    root = small_project(tmp_path)
    assert provenance.digest(root) == manual_digest(root, EXPECTED)


def test_stamped_file_checks(tmp_path):
    root = small_project(tmp_path)
    assert provenance.check(stamped(root), root) == manual_digest(root, EXPECTED)


@pytest.mark.parametrize("name", ["benches/characterise.py", "meas/deep.py", "spice/b_cell.sp"])
def test_a_changed_source_fails_the_check(tmp_path, name):
    root = small_project(tmp_path)
    path = stamped(root)
    (root / name).write_text((root / name).read_text() + "\n")
    with pytest.raises(ProvenanceError, match="older than its sources"):
        provenance.check(path, root)


def test_files_outside_the_sources_do_not_count(tmp_path):
    root = small_project(tmp_path)
    path = stamped(root)
    (root / "meas/unused.py").write_text("y = 4\n")
    (root / "spice/behavioural/c_cell.sp").write_text("* changed\n")
    provenance.check(path, root)


@pytest.mark.parametrize("change", ["new import", "removed module", "new cell"])
def test_other_sources_fail_the_check(tmp_path, change):
    root = small_project(tmp_path)
    path = stamped(root)
    if change == "new import":
        (root / "benches/helper.py").write_text("from meas.deep import value\nimport other\n")
    elif change == "removed module":
        (root / "meas/deep.py").unlink()
    else:
        (root / "spice/d_cell.sp").write_text(".subckt d_cell a\n.ends d_cell\n")
    with pytest.raises(ProvenanceError, match="other sources"):
        provenance.check(path, root)


@pytest.mark.parametrize("edit", [
    lambda lines: lines[1:],
    lambda lines: [lines[0].replace("make params", "make charac")] + lines[1:],
    lambda lines: [lines[0], lines[1][:-1] + "g"] + lines[2:],
    lambda lines: [lines[0], lines[2], lines[1]] + lines[3:],
    lambda lines: [lines[0], lines[1]] + lines[3:],
])
def test_garbled_header_fails(tmp_path, edit):
    root = small_project(tmp_path)
    path = stamped(root)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ProvenanceError):
        provenance.check(path, root)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        provenance.check(tmp_path / "params_tt.txt", small_project(tmp_path))


def test_missing_generator_fails(tmp_path):
    root = small_project(tmp_path)
    (root / "benches/characterise.py").unlink()
    with pytest.raises(ProvenanceError, match="missing"):
        provenance.sources(root)


# stamping a run

def characterised(folder, first_line="# Generated by benches/characterise.py at tt (a run); do not edit"):
    folder.mkdir(parents=True, exist_ok=True)
    body = (CASES / "model_params_ideal.txt").read_text().splitlines()[1:]
    path = folder / "params_tt.txt"
    path.write_text("\n".join([first_line, "# corner tt"] + body) + "\n")
    return path


def test_stamp_writes_the_header_over_the_run(tmp_path):
    source = characterised(tmp_path / "run" / "spec" / "model" / "tt")
    out = provenance.stamp(tmp_path / "run", tmp_path / "params_tt.txt", provenance.digest())
    lines = out.read_text().splitlines()
    assert lines[0] == provenance.TITLE
    assert lines[3:] == source.read_text().splitlines()[1:]
    assert provenance.check(out) == provenance.digest()


def test_stamp_fails_when_the_sources_changed_during_the_run(tmp_path):
    characterised(tmp_path / "run")
    with pytest.raises(ProvenanceError, match="changed during the run"):
        provenance.stamp(tmp_path / "run", tmp_path / "params_tt.txt", "0" * 64)
    assert not (tmp_path / "params_tt.txt").exists()


def test_stamp_needs_exactly_one_parameter_file(tmp_path):
    with pytest.raises(ProvenanceError, match="0 files"):
        provenance.stamp(tmp_path, tmp_path / "out.txt", provenance.digest())
    characterised(tmp_path / "a")
    characterised(tmp_path / "b")
    with pytest.raises(ProvenanceError, match="2 files"):
        provenance.stamp(tmp_path, tmp_path / "out.txt", provenance.digest())


def test_stamp_needs_the_tt_characterisation(tmp_path):
    characterised(tmp_path / "run", "# Generated by benches/characterise.py at ss_cold (a run); do not edit")
    with pytest.raises(ProvenanceError, match="title at tt"):
        provenance.stamp(tmp_path / "run", tmp_path / "out.txt", provenance.digest())


def test_stamp_fails_on_a_garbled_parameter_file(tmp_path):
    path = characterised(tmp_path / "run")
    path.write_text(path.read_text().replace("vdd 0.7", "vdd 0.7x"))
    with pytest.raises(ValueError, match="vdd"):
        provenance.stamp(tmp_path / "run", tmp_path / "out.txt", provenance.digest())
