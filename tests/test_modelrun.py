"""Tests of the model runner and the model's eye figures"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import model_cases  # noqa: E402
import modelrun  # noqa: E402

EYE = 175.0
SLICERS = ("ue", "le", "uo", "lo")


def codes_at(delay, thresholds):
    return [dict(delay=delay, boost=0, **dict(zip(SLICERS, thresholds))) for _ in range(16)]


# upper thresholds 60 mV above vbias, lower ones 120 mV below (DAC 4 mV a code)
THRESHOLDS = (64 + 15, 64 - 30, 64 + 15, 64 - 30)


def measure(tmp_path, items, delay=0):
    params = tmp_path / "params.txt"
    model_cases.write(items, params)
    return modelrun.measure(params, 0, 0, codes_at(delay, THRESHOLDS), folder=tmp_path)


def test_parse_reads_figures():
    figures, notes = modelrun.parse("model: loaded\nfigure eye_upper_mv 12.5\nfigure status 0x10\n")
    assert figures == {"eye_upper_mv": 12.5, "status": 16}
    assert notes == ["model: loaded"]


@pytest.mark.parametrize("text", ["figure eye_upper_mv\n", "figure eye_upper_mv twelve\n",
                                  "figure eye_upper_mv nan\n", "something else\n"])
def test_parse_rejects_garbled_output(text):
    with pytest.raises(modelrun.ModelError):
        modelrun.parse(text)


def test_missing_binary_fails(tmp_path):
    params = tmp_path / "params.txt"
    model_cases.write(model_cases.flat(), params)
    with pytest.raises(modelrun.ModelError):
        modelrun.run(params, binary=tmp_path / "Vnothing")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(modelrun.ModelError):
        modelrun.run(tmp_path / "absent.txt")


def test_flat_channel_eye(tmp_path):
    result = measure(tmp_path, model_cases.flat())
    print("modelrun test: flat channel", result, file=sys.stderr)
    assert result["eye_upper_mv"] == pytest.approx(EYE, abs=1.0)
    assert result["eye_lower_mv"] == pytest.approx(EYE, abs=1.0)
    assert result["eye_upper_ui"] == pytest.approx(1.0, abs=0.05)
    # ue sits 60 mV + 10 mV offset above the middle level, le 120 mV - 10 mV below it
    assert result["margin_ue_mv"] == pytest.approx(70.0, abs=1.0)
    assert result["margin_le_mv"] == pytest.approx(EYE - 130.0, abs=1.0)
    assert result["margin_uo_mv"] == pytest.approx(60.0, abs=1.0)
    assert result["margin_lo_mv"] == pytest.approx(EYE - 120.0, abs=1.0)
    assert result["xtalk_loss_pct"] == pytest.approx(0.0, abs=0.1)


def test_sampling_on_the_symbol_edge_closes_the_eye(tmp_path):
    # delay code 8 moves the instant 31.5 steps, onto the boundary between two symbols
    result = measure(tmp_path, model_cases.flat(), delay=8)
    assert result["eye_upper_mv"] < 20.0


@pytest.mark.parametrize("strong_at, weak_at, worst", [(352 + 16, 352 - 16, -0.25), (352 - 16, 352 + 16, 0.25)])
def test_worst_skew_follows_the_stronger_aggressor(tmp_path, strong_at, weak_at, worst):
    items = model_cases.flat(fext_a_at=strong_at, fext_a=0.02, fext_b_at=weak_at, fext_b=0.01)
    result = measure(tmp_path, items)
    print("modelrun test: skew", result, file=sys.stderr)
    assert result["worst_skew_ui"] == pytest.approx(worst, abs=1e-6)
    # 0.35 V of aggressor swing through 2 % on both sides of the eye
    assert result["eye_worst_skew_mv"] == pytest.approx(EYE - 14.0, abs=1.0)
    assert result["xtalk_loss_pct"] == pytest.approx(100 * 14.0 / EYE, abs=0.5)


def test_swapped_aggressor_lines_give_the_same_worst(tmp_path):
    items = model_cases.flat(fext_a_at=352 - 16, fext_a=0.01, fext_b_at=352 + 16, fext_b=0.02)
    assert measure(tmp_path, items)["worst_skew_ui"] == pytest.approx(-0.25, abs=1e-6)


def test_driver_levels_follow_the_impedance_tables(tmp_path):
    # a 20 ohm pull-down leaves -1 at 0.7 * 20/60 V, so the lower eye grows by 58.3 mV
    items = model_cases.replace(model_cases.flat(), "driver_pulldown_ohm", [20.0] * 64)
    result = measure(tmp_path, items)
    middle = 0.7 * 20 / 60 + (0.7 - 0.7 * 20 / 60) * (80 / 3) / (80 / 3 + 40)
    assert result["eye_upper_mv"] == pytest.approx(1e3 * (0.7 - middle), abs=1.0)
    assert result["eye_lower_mv"] == pytest.approx(1e3 * (middle - 0.7 / 3), abs=1.0)


@pytest.mark.parametrize("edit", [("noise_rms", None), ("noise_rms", "abc"), ("dac_ue", "0.1 0.2")])
def test_bad_parameter_file_stops_the_model(tmp_path, edit):
    name, text = edit
    lines = []
    for item, values in model_cases.flat():
        if item != name:
            lines.append(item + " " + " ".join(repr(v) for v in values))
        elif text is not None:
            lines.append(f"{item} {text}")
    params = tmp_path / "params.txt"
    params.write_text("\n".join(lines) + "\n")
    with pytest.raises(modelrun.ModelError):
        modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), folder=tmp_path)


def test_training_on_the_hand_made_channel():
    result = modelrun.train(ROOT / "tests" / "cases" / "model_params_ideal.txt")
    print("modelrun test: training", {k: v for k, v in result.items() if k != "lanes"}, file=sys.stderr)
    assert result["status"] == 0x10
    assert result["lanes_trained"] == 16
    assert result["train_us"] <= 50.0
    assert result["eye_upper_mv"] > 30.0 and result["eye_lower_mv"] > 30.0
    assert min(result[f"margin_{s}_mv"] for s in SLICERS) > 0.0


def pattern_file(path, victim, first, last):
    lines = [f"window {first} {last}"] + [f"{v} 0 0" for v in victim]
    path.write_text("\n".join(lines) + "\n")
    return path


def measure_pattern(tmp_path, pattern):
    params = tmp_path / "params.txt"
    model_cases.write(model_cases.flat(), params)
    return modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), options=(f"+pattern={pattern}",), folder=tmp_path)


def test_pattern_eye_on_the_flat_channel(tmp_path):
    victim = [(-1, 0, 1)[k % 3] for k in range(300)]
    result = measure_pattern(tmp_path, pattern_file(tmp_path / "pattern.txt", victim, 100, 299))
    assert result["eye_window_symbols"] == 200
    assert result["eye_upper_mv"] == pytest.approx(EYE, abs=1.0)
    assert result["eye_lower_mv"] == pytest.approx(EYE, abs=1.0)


def test_pattern_window_without_a_middle_symbol(tmp_path):
    # only +1 and -1 inside the window, on both phases: both eyes span the whole swing, twice the flat eye
    victim = [0] * 100 + [(-1, 1)[(k // 2) % 2] for k in range(200)]
    result = measure_pattern(tmp_path, pattern_file(tmp_path / "pattern.txt", victim, 110, 299))
    assert result["eye_upper_mv"] == pytest.approx(2 * EYE, abs=2.0)


def test_a_phase_without_both_outer_symbols_stops_the_model(tmp_path):
    # -1 on every even symbol and +1 on every odd one: neither phase has an eye to measure
    victim = [0] * 100 + [(-1, 1)[k % 2] for k in range(200)]
    with pytest.raises(modelrun.ModelError):
        measure_pattern(tmp_path, pattern_file(tmp_path / "pattern.txt", victim, 110, 299))



@pytest.mark.parametrize("without_middle, wide, narrow", [(1, "odd", "even"), (0, "even", "odd")])
def test_each_phase_takes_only_the_symbols_it_decides(tmp_path, without_middle, wide, narrow):
    # ue and le decide the even symbols and uo and lo the odd ones; the phase whose symbols hold no
    # middle symbol has an upper eye across the whole swing
    victim = [(-1, 1)[(k // 2) % 2] if k % 2 == without_middle else (-1, 0, 1)[(k // 2) % 3] for k in range(300)]
    result = measure_pattern(tmp_path, pattern_file(tmp_path / "pattern.txt", victim, 100, 299))
    assert (result["parity_ue"], result["parity_le"], result["parity_uo"], result["parity_lo"]) == (0, 0, 1, 1)
    assert result[f"eye_{wide}_upper_mv"] == pytest.approx(2 * EYE, abs=2.0)
    assert result[f"eye_{narrow}_upper_mv"] == pytest.approx(EYE, abs=1.0)

@pytest.mark.parametrize("text", ["window 10 20\n1 0 0\n", "1 0 0\n" * 30, "window 0 5\n" + "1 0 x\n" * 10,
                                  "window 0 5\n" + "2 0 0\n" * 10])
def test_bad_pattern_stops_the_model(tmp_path, text):
    pattern = tmp_path / "pattern.txt"
    pattern.write_text(text)
    with pytest.raises(modelrun.ModelError):
        measure_pattern(tmp_path, pattern)


def test_missing_pattern_stops_the_model(tmp_path):
    with pytest.raises(modelrun.ModelError):
        measure_pattern(tmp_path, tmp_path / "absent.txt")


def with_slicer(items, name, threshold=None, offset=None, delay=None):
    """The items with one slicer's trip table or decision delay replaced."""
    if threshold is not None:
        items = model_cases.replace(items, f"slicer_threshold_{name}", threshold)
        items = model_cases.replace(items, f"slicer_offset_{name}", offset)
    if delay is not None:
        items = model_cases.replace(items, f"slicer_delay_{name}", [delay])
    return items


@pytest.mark.parametrize("offsets, margin", [((0.0, 0.020), 70.0), ((0.020, 0.0), 70.0), ((-0.020, 0.0), 50.0)])
def test_offset_is_interpolated_at_the_dac_output(tmp_path, offsets, margin):
    # ue's DAC sits 60 mV above vbias, halfway between thresholds 40 and 80 mV above it
    base = model_cases.VBIAS
    items = with_slicer(model_cases.flat(), "ue", [base + 0.040, base + 0.080], list(offsets))
    result = measure(tmp_path, items)
    assert result["margin_ue_mv"] == pytest.approx(margin, abs=1.0)
    assert result["margin_le_mv"] == pytest.approx(EYE - 130.0, abs=1.0)


def test_each_slicer_samples_at_its_own_delay(tmp_path):
    # 31.5 steps later ue samples on the boundary between two symbols, le keeps the box's middle
    items = with_slicer(model_cases.flat(), "ue", delay=31.5 * model_cases.STEP)
    result = measure(tmp_path, items)
    assert result["margin_ue_mv"] < 20.0
    assert result["margin_le_mv"] == pytest.approx(EYE - 130.0, abs=1.0)
    assert result["eye_even_upper_mv"] < 20.0
    assert result["eye_even_lower_mv"] == pytest.approx(EYE, abs=1.0)


def test_margin_scan_follows_the_box_of_the_flat_channel(tmp_path):
    # the flat channel's box spans steps 320 to 383 and the instant lies at 352, so the scan keeps
    # the margin from 32 steps early to 31 late and loses it 32 steps late
    params = tmp_path / "params.txt"
    model_cases.write(model_cases.flat(), params)
    result = modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), options=("+margin_scan",), folder=tmp_path)
    for slicer in ("ue", "le"):
        scan = result["margin_scan"][slicer]
        assert len(scan) == modelrun.SCAN_STEPS
        assert scan[32] == pytest.approx(result[f"margin_{slicer}_mv"], abs=0.01)
        assert scan[0] == pytest.approx(scan[32], abs=0.01)
        assert scan[63] == pytest.approx(scan[32], abs=0.01)
        assert scan[64] < 0.0

def test_dfe_tap_cancels_a_known_post_cursor(tmp_path):
    # a first post-cursor of 0.1 against a main cursor of 0.5 leaves 5/6 of the flat eye's 175 mV
    # spacing on the cursor and 1/6 on the symbol before: the plain eye loses twice that, the tap
    # takes it back
    items = model_cases.flat()
    pulse = [0.5 if 320 <= i < 384 else 0.1 if 384 <= i < 448 else 0.0 for i in range(64 * 12)]
    items = model_cases.replace(items, "channel_pulse", pulse)
    params = tmp_path / "params.txt"
    model_cases.write(items, params)
    result = modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), options=("+dfe",), folder=tmp_path)
    assert result["dfe_tap_mv"] == pytest.approx(EYE / 6, abs=0.6)
    assert result["dfe_eye_upper_mv"] == pytest.approx(EYE * 5 / 6, abs=1.5)
    assert result["dfe_eye_lower_mv"] == pytest.approx(EYE * 5 / 6, abs=1.5)
    assert result["eye_upper_mv"] == pytest.approx(EYE * 3 / 6, abs=1.5)


def test_dfe_tap_takes_a_negative_post_cursor_too(tmp_path):
    # a post-cursor of -0.1 against a main cursor of 0.5 puts 5/4 of the 175 mV spacing on the cursor
    # and -1/4 on the symbol before
    items = model_cases.flat()
    pulse = [0.5 if 320 <= i < 384 else -0.1 if 384 <= i < 448 else 0.0 for i in range(64 * 12)]
    items = model_cases.replace(items, "channel_pulse", pulse)
    params = tmp_path / "params.txt"
    model_cases.write(items, params)
    result = modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), options=("+dfe",), folder=tmp_path)
    assert result["dfe_tap_mv"] == pytest.approx(-EYE / 4, abs=0.6)
    assert result["dfe_eye_upper_mv"] == pytest.approx(EYE * 5 / 4, abs=1.5)
    assert result["eye_upper_mv"] == pytest.approx(EYE * 3 / 4, abs=1.5)


def test_dfe_tap_stays_at_zero_without_isi(tmp_path):
    params = tmp_path / "params.txt"
    model_cases.write(model_cases.flat(), params)
    result = modelrun.measure(params, 0, 0, codes_at(0, THRESHOLDS), options=("+dfe",), folder=tmp_path)
    assert result["dfe_tap_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["dfe_eye_upper_mv"] == pytest.approx(result["eye_upper_mv"], abs=0.01)

def test_a_model_offset_moved_10_mv_moves_the_model_error(tmp_path):
    import lane
    from meas import compare
    base = measure(tmp_path, model_cases.flat())
    moved = measure(tmp_path, with_slicer(model_cases.flat(), "ue", [0.0, 1.0], [0.020, 0.020]))
    # ue's trip point rises from 70 to 80 mV above the middle level, away from the nearer side
    assert moved["margin_ue_mv"] == pytest.approx(base["margin_ue_mv"] + 10.0, abs=1.0)
    transistor = lane.model_figures(base)
    assert compare.model_error_pct(lane.model_figures(base), transistor)["error_pct"] == pytest.approx(0.0, abs=0.1)
    found = compare.model_error_pct(lane.model_figures(moved), transistor)
    assert (found["slicer"], found["figure"]) == ("ue", "margin")
    assert found["error_pct"] == pytest.approx(100 * 10.0 / (EYE / 2), abs=1.5)
