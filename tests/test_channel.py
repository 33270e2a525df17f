"""Channel bench figure tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from channel import SimulationError  # noqa: E402

TIME = np.linspace(0, channel.STOP, 1201)


def write_loss(folder, far, frequency=channel.LOSS_FREQUENCY, header="frequency v(v_far) v(v_far)", rows=1):
    path = folder / "loss.txt"
    lines = [header] + [f"{frequency:.10e} {far.real:.10e} {far.imag:.10e}"] * rows
    path.write_text("\n".join(lines) + "\n")
    return path


def far_voltage(loss_db, phase=0.7):
    """Far voltage of a matched 1 V source behind the trace: half of S21."""
    return 0.5 * 10 ** (-loss_db / 20) * np.exp(1j * phase)


def step(final, at=0.2e-9, edge=40e-12):
    return final * np.clip((TIME - at) / edge, 0, 1)


def pulse(peak, at=0.25e-9, width=20e-12):
    return peak * np.exp(-((TIME - at) / width) ** 2)


def write_fext(folder, columns, order=("v(av_far)", "v(aa_far)", "v(bv_far)", "v(bb_far)"), time=TIME):
    path = folder / "fext.txt"
    lines = ["time " + " ".join(order)]
    lines += [" ".join(f"{value:.10e}" for value in row)
              for row in zip(time, *(columns[name] for name in order))]
    path.write_text("\n".join(lines) + "\n")
    return path


def crosstalk(percent_a, percent_b, step_a=0.35, step_b=0.30):
    """Victim pulses of the given percent of each aggressor's step, a negative and b positive."""
    return {"v(av_far)": pulse(-percent_a / 100 * step_a), "v(aa_far)": step(step_a),
            "v(bv_far)": pulse(percent_b / 100 * step_b), "v(bb_far)": step(step_b)}


# loss

@pytest.mark.parametrize("loss", [7.25, 3.0])
def test_loss_of_a_known_trace(tmp_path, loss):
    assert channel.read_loss(write_loss(tmp_path, far_voltage(loss))) == pytest.approx(loss, abs=1e-6)


def test_loss_takes_s21_as_twice_the_far_voltage(tmp_path):
    # a far voltage of 0.25 V is S21 of 0.5, so 6.02 dB and not 12.04
    assert channel.read_loss(write_loss(tmp_path, 0.25 + 0j)) == pytest.approx(6.0206, abs=1e-3)


def test_loss_does_not_depend_on_the_phase(tmp_path):
    losses = [channel.read_loss(write_loss(tmp_path, far_voltage(7.25, phase))) for phase in (0.0, 2.0, -2.5)]
    assert losses == pytest.approx([7.25] * 3, abs=1e-6)


@pytest.mark.parametrize("arguments, message", [
    ({"far": 0j}, "passive"),
    ({"far": 0.6 + 0j}, "passive"),
    ({"far": far_voltage(7.25), "frequency": 4e9}, "not 8e"),
    ({"far": far_voltage(7.25), "rows": 2}, "one point"),
    ({"far": far_voltage(7.25), "header": "frequency v(a_far) v(a_far)"}, "header"),
    ({"far": far_voltage(7.25), "header": "time v(v_far)"}, "header"),
    ({"far": complex(float("nan"), 0)}, "not finite"),
])
def test_unusable_loss_file_fails(tmp_path, arguments, message):
    with pytest.raises(SimulationError, match=message):
        channel.read_loss(write_loss(tmp_path, **arguments))


def test_garbled_loss_file_fails(tmp_path):
    path = write_loss(tmp_path, far_voltage(7.25))
    path.write_text(path.read_text().replace("e+09", "e+0x"))
    with pytest.raises(SimulationError, match="not a number"):
        channel.read_loss(path)


def test_missing_loss_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        channel.read_loss(tmp_path / "loss.txt")


# far-end crosstalk

def test_crosstalk_of_each_aggressor(tmp_path):
    result = channel.read_fext(write_fext(tmp_path, crosstalk(2.0, 2.4)))
    assert result["a"] == pytest.approx(2.0, rel=1e-3)
    assert result["b"] == pytest.approx(2.4, rel=1e-3)


def test_crosstalk_in_the_other_order(tmp_path):
    result = channel.read_fext(write_fext(tmp_path, crosstalk(2.4, 2.0)))
    assert result["a"] == pytest.approx(2.4, rel=1e-3)
    assert result["b"] == pytest.approx(2.0, rel=1e-3)


def test_crosstalk_columns_are_found_by_name(tmp_path):
    order = ("v(bb_far)", "v(aa_far)", "v(bv_far)", "v(av_far)")
    result = channel.read_fext(write_fext(tmp_path, crosstalk(2.0, 2.4), order=order))
    assert result == pytest.approx({"a": 2.0, "b": 2.4}, rel=1e-3)


def test_crosstalk_is_over_the_aggressor_step_not_the_source(tmp_path):
    # the same victim pulse over a step half as large is twice the percentage
    columns = crosstalk(2.0, 2.0)
    columns["v(aa_far)"] = step(0.175)
    result = channel.read_fext(write_fext(tmp_path, columns))
    assert result["a"] == pytest.approx(4.0, rel=1e-3)
    assert result["b"] == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("column, wave, message", [
    ("v(aa_far)", step(-0.35), "not settled"),
    ("v(bb_far)", step(0.30) + 0.01 * np.sin(TIME / 50e-12), "not settled"),
    ("v(bb_far)", step(0.30, at=2.8e-9, edge=150e-12), "not settled"),
])
def test_unsettled_or_inverted_aggressor_fails(tmp_path, column, wave, message):
    columns = crosstalk(2.0, 2.4)
    columns[column] = wave
    with pytest.raises(SimulationError, match=message):
        channel.read_fext(write_fext(tmp_path, columns))


def test_crosstalk_run_that_ends_early_fails(tmp_path):
    short = TIME < 2e-9
    columns = {name: wave[short] for name, wave in crosstalk(2.0, 2.4).items()}
    with pytest.raises(SimulationError, match="ended at"):
        channel.read_fext(write_fext(tmp_path, columns, time=TIME[short]))


def test_crosstalk_file_without_a_column_fails(tmp_path):
    columns = crosstalk(2.0, 2.4)
    columns["v(xb_far)"] = columns.pop("v(bv_far)")
    with pytest.raises(SimulationError, match="no column"):
        channel.read_fext(write_fext(tmp_path, columns, order=("v(av_far)", "v(aa_far)", "v(xb_far)", "v(bb_far)")))


def test_garbled_crosstalk_file_fails(tmp_path):
    path = write_fext(tmp_path, crosstalk(2.0, 2.4))
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="non-numeric"):
        channel.read_fext(path)


def test_missing_crosstalk_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no waveform file"):
        channel.read_fext(tmp_path / "fext.txt")
