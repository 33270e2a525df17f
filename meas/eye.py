"""PAM3 eye measurements"""

import numpy as np


def check_wave(t, v):
    """t and v as float arrays, after checking that they form one waveform."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("t and v must be one-dimensional, equal and at least 2 long")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError("waveform holds NaN or infinite values")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise ValueError("time is not increasing")
    return t, v


def _check_symbols(symbols):
    symbols = np.asarray(symbols)
    if symbols.ndim != 1 or not np.isin(symbols, (-1, 0, 1)).all():
        raise ValueError("symbols must be a one-dimensional -1/0/+1 stream")
    return symbols.astype(np.int8)


def _open_width(opening, best):
    """Return the length in UI of the run of open phases around best, wrapping."""
    phases = len(opening)
    is_open = opening > 0
    if not is_open[best]:
        return 0.0
    if is_open.all():
        return 1.0
    count = 1
    for direction in (1, -1):
        index = (best + direction) % phases
        while is_open[index]:
            count += 1
            index = (index + direction) % phases
    return count / phases


def eye_openings(t, v, symbols, ui, t0, phases=64):
    """Measure the upper and lower eye at the best phase of the symbol period.

    Symbol k occupies [t0 + k*ui, t0 + (k+1)*ui). Heights are in mV from v
    in volts and are negative for a closed eye. Widths and phases are in UI.
    """
    return eye_openings_over([(t, v, symbols, t0)], ui, phases)


def eye_openings_over(segments, ui, phases=64):
    """Measure one eye over the symbols of several waveforms, each given as (t, v, symbols, t0).

    Every segment's t0 must fall on the same phase of the sampling clock, so that a phase means the
    same instant in each of them.
    """
    if ui <= 0 or phases < 2:
        raise ValueError("ui must be positive and phases at least 2")
    if not segments:
        raise ValueError("no waveform to measure")

    # sample every symbol of every segment at each phase
    fraction = np.arange(phases) / phases
    columns, kept = [], []
    for t, v, symbols, t0 in segments:
        t, v = check_wave(t, v)
        symbols = _check_symbols(symbols)

        # keep the symbols that lie wholly inside the waveform
        k = np.arange(len(symbols))
        inside = (t0 + k * ui >= t[0]) & (t0 + (k + 1) * ui <= t[-1])
        times = t0 + (k[inside][None, :] + fraction[:, None]) * ui
        columns.append(np.interp(times, t, v))
        kept.append(symbols[inside])
    samples = np.concatenate(columns, axis=1)
    symbols = np.concatenate(kept)
    plus, zero, minus = (symbols == 1), (symbols == 0), (symbols == -1)
    if not (plus.any() and zero.any() and minus.any()):
        raise ValueError("the waveform does not hold all three levels")

    upper = samples[:, plus].min(axis=1) - samples[:, ~plus].max(axis=1)
    lower = samples[:, ~minus].min(axis=1) - samples[:, minus].max(axis=1)

    result = {}
    for name, opening in (("upper", upper), ("lower", lower)):
        best = int(np.argmax(opening))
        result[f"{name}_mv"] = float(opening[best] * 1e3)
        result[f"{name}_ui"] = _open_width(opening, best)
        result[f"{name}_phase"] = float(fraction[best])
    return result


def find_t0(t, v, symbols, ui, t_min, t_max):
    """Return the start time of symbol 0 that best fits the waveform.

    The waveform is sampled at the symbol centres for every candidate in
    [t_min, t_max] at 1/64 UI steps, and the candidate with the least scatter
    about the three level means wins. Candidates whose means are not in the
    order +1 > 0 > -1 are rejected, so an inverted fit cannot win.
    """
    t, v = check_wave(t, v)
    symbols = _check_symbols(symbols)
    if ui <= 0 or t_max < t_min:
        raise ValueError("ui must be positive and t_min <= t_max")

    # use only symbols whose centres fall inside the waveform for every candidate
    k = np.arange(len(symbols))
    inside = (t_min + (k + 0.5) * ui >= t[0]) & (t_max + (k + 0.5) * ui <= t[-1])
    k, symbols = k[inside], symbols[inside]
    levels = [symbols == level for level in (1, 0, -1)]
    if min(np.count_nonzero(mask) for mask in levels) < 2:
        raise ValueError("too few symbols of each level inside the waveform")

    candidates = t_min + np.arange(int(np.floor((t_max - t_min) / ui * 64 + 1e-9)) + 1) * ui / 64
    best_t0, best_scatter = None, np.inf
    for candidate in candidates:
        centres = np.interp(candidate + (k + 0.5) * ui, t, v)
        means = [centres[mask].mean() for mask in levels]
        if not means[0] > means[1] > means[2]:
            continue
        scatter = sum(((centres[mask] - mean) ** 2).sum() for mask, mean in zip(levels, means))
        if scatter < best_scatter:
            best_t0, best_scatter = float(candidate), scatter
    if best_t0 is None:
        raise ValueError("no delay in range puts the levels in order")
    return best_t0


def level_means(t, v, t_start, ui, n_each=8, settle=4):
    """Return (v_plus, v_zero, v_minus), the time means of the steady block.

    The block is n_each symbols of +1, 0 and -1 from t_start; the first
    settle symbols of each level are skipped.
    """
    t, v = check_wave(t, v)
    if ui <= 0 or not 0 <= settle < n_each:
        raise ValueError("ui must be positive and 0 <= settle < n_each")
    if t_start < t[0] or t_start + 3 * n_each * ui > t[-1]:
        raise ValueError("the steady block is not wholly inside the waveform")

    # average over 64 evenly spaced points a symbol
    offsets = (np.arange((n_each - settle) * 64) + 0.5) / 64
    means = []
    for block in range(3):
        times = t_start + (block * n_each + settle + offsets) * ui
        means.append(float(np.interp(times, t, v).mean()))
    return tuple(means)


def rlm(v_plus, v_zero, v_minus):
    """Return the level-mismatch ratio of the three steady levels."""
    values = np.array([v_plus, v_zero, v_minus], dtype=float)
    if not np.isfinite(values).all():
        raise ValueError("levels must be finite")
    if v_plus <= v_minus:
        raise ValueError(f"v_plus {v_plus} is not above v_minus {v_minus}")
    return float(min(v_plus - v_zero, v_zero - v_minus) / ((v_plus - v_minus) / 2))


def worst(values, key="min"):
    """Return (index, value) of the smallest ('min') or largest ('max') value."""
    if key not in ("min", "max"):
        raise ValueError(f"key must be 'min' or 'max', got {key!r}")
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise ValueError("values must be a non-empty list of finite numbers")
    index = int(np.argmin(values) if key == "min" else np.argmax(values))
    return index, float(values[index])


def instant_eye(t, v, symbols, ui, t0, instants, threshold, which, steps=64):
    """Measure one slicer's eye at its own sampling instants against its own threshold.

    instants are the slicer's clock edges and threshold is (t, v) of its DAC output.
    Symbol k occupies [t0 + k*ui, t0 + (k+1)*ui), and each instant decides the symbol it
    falls in. which is "upper" (+1 against 0 and -1) or "lower" (+1 and 0 against -1).
    Returns the height in mV, the margin in mV (the smaller distance of either side from the
    threshold, negative when a symbol is on the wrong side), and the width in UI, the run of
    offsets around the instant over which every symbol stays on its side of the threshold.
    """
    return instant_eye_over([(t, v, symbols, t0, instants, threshold)], ui, which, steps)


def instant_eye_over(segments, ui, which, steps=64):
    """instant_eye() over several waveforms together, each given as (t, v, symbols, t0, instants, threshold)."""
    if which not in ("upper", "lower"):
        raise ValueError(f"which must be 'upper' or 'lower', got {which!r}")
    if ui <= 0 or steps < 2:
        raise ValueError("ui must be positive and steps at least 2")
    if not segments:
        raise ValueError("no waveform to measure")
    offsets = (np.arange(steps) - steps // 2) / steps * ui

    # the input and the threshold at every kept instant, and at each offset from it
    highs, values, levels, shifted = [], [], [], []
    for t, v, symbols, t0, instants, threshold in segments:
        t, v = check_wave(t, v)
        symbols = _check_symbols(symbols)
        t_thr, v_thr = check_wave(*threshold)
        instants = np.asarray(instants, dtype=float)

        # keep the instants that decide a symbol of the list, with room for the width sweep
        index = np.floor((instants - t0) / ui).astype(int)
        keep = (index >= 0) & (index < len(symbols)) & (instants - ui / 2 >= t[0]) & (instants + ui / 2 <= t[-1])
        instants, decided = instants[keep], symbols[index[keep]]
        highs.append(decided == 1 if which == "upper" else decided >= 0)
        levels.append(np.interp(instants, t_thr, v_thr))
        values.append(np.interp(instants, t, v))
        shifted.append(np.array([np.interp(instants + offset, t, v) - np.interp(instants + offset, t_thr, v_thr)
                                 for offset in offsets]).reshape(steps, len(instants)))
    high = np.concatenate(highs)
    if not high.any() or high.all():
        raise ValueError("the instants do not decide both sides of the threshold")
    level, values, shifted = np.concatenate(levels), np.concatenate(values), np.concatenate(shifted, axis=1)

    # heights and margins at the instants
    height = values[high].min() - values[~high].max()
    margin = min((values[high] - level[high]).min(), (level[~high] - values[~high]).min())

    # width: offsets around the instants over which every decision stays right
    right = (shifted[:, high] > 0).all(axis=1) & (shifted[:, ~high] < 0).all(axis=1)
    width = 0
    if right[steps // 2]:
        width = 1
        for direction in (1, -1):
            n = steps // 2 + direction
            while 0 <= n < steps and right[n]:
                width += 1
                n += direction
    return {"height_mv": float(height * 1e3), "margin_mv": float(margin * 1e3), "width_ui": width / steps}


# Clock and side of each slicer of rx_slice: the even slicers sample on ck, the odd ones on ckb
SLICER_CLOCKS = {"ue": "ck", "le": "ck", "uo": "ckb", "lo": "ckb"}
SLICER_SIDES = {"ue": "upper", "le": "lower", "uo": "upper", "lo": "lower"}


def rising_crossings(t, v, level):
    """Times where v rises through level, interpolated."""
    t, v = check_wave(t, v)
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])



def decided_parity(segments, ui):
    """Parity of the symbol indices that one clock's instants decide, over several runs.

    Each segment is (instants, t0, first, count): the instants, the start of the run's first symbol,
    that symbol's index in the whole stream, and the run's number of symbols. Only instants that
    decide a symbol of the run count. Instants of both parities mean that the clock is not a
    half-rate clock of this stream, so they raise.
    """
    if ui <= 0:
        raise ValueError("ui must be positive")
    found = set()
    for instants, t0, first, count in segments:
        instants = np.asarray(instants, dtype=float)
        if instants.ndim != 1 or not np.isfinite(instants).all() or not np.isfinite(t0):
            raise ValueError("instants and t0 must be finite")
        index = np.floor((instants - t0) / ui).astype(int)
        index = index[(index >= 0) & (index < count)] + int(first)
        found.update(int(k) % 2 for k in index)
    if len(found) != 1:
        raise ValueError("the instants decide no symbol" if not found else "the instants decide symbols of both parities")
    return found.pop()

def trip_levels(threshold, trip):
    """A slicer's trip point on its input for each value of its DAC output.

    trip is (thresholds, offsets) from the in-situ characterisation: the offset is interpolated
    between the characterised thresholds and held beyond them, never averaged.
    """
    at, offset = (np.asarray(x, dtype=float) for x in trip)
    if at.ndim != 1 or at.shape != offset.shape or at.size < 1 or not np.isfinite(np.concatenate((at, offset))).all():
        raise ValueError("a trip table needs equal, finite lists of thresholds and offsets")
    if np.any(np.diff(at) <= 0):
        raise ValueError("the thresholds of a trip table must rise")
    threshold = np.asarray(threshold, dtype=float)
    return threshold + np.interp(threshold, at, offset)


def slicer_eyes(amp_out, clocks, thresholds, trips, symbols, ui, t0, delays, vdd):
    """Each slicer's eye at its own decision instants against its own trip point.

    amp_out is (t, v) of the slicers' input, clocks maps "ck" and "ckb" to (t, v), and thresholds
    maps each slicer to (t, v) of its DAC output. A slicer decides its decision delay after its
    clock rises through vdd/2, and trips at trip_levels() of its DAC output. Returns slicer ->
    instant_eye().
    """
    segment = {"amp_out": amp_out, "clocks": clocks, "thresholds": thresholds, "symbols": symbols, "t0": t0}
    return slicer_eyes_over([segment], trips, ui, delays, vdd)


def slicer_eyes_over(segments, trips, ui, delays, vdd):
    """slicer_eyes() over several runs together, each a dict of amp_out, clocks, thresholds, symbols and t0."""
    if not segments:
        raise ValueError("no run to measure")
    result = {}
    for slicer, clock in SLICER_CLOCKS.items():
        if slicer not in trips or slicer not in delays:
            raise ValueError(f"slicer {slicer} lacks its trip table or its decision delay")
        pieces = []
        for segment in segments:
            clocks, thresholds = segment["clocks"], segment["thresholds"]
            if clock not in clocks or slicer not in thresholds:
                raise ValueError(f"slicer {slicer} lacks its clock {clock} or its threshold")
            edges = rising_crossings(*clocks[clock], vdd / 2)
            if edges.size == 0:
                raise ValueError(f"clock {clock} never rises through {vdd / 2:.3g} V")
            t_thr, v_thr = thresholds[slicer]
            trip = (np.asarray(t_thr, dtype=float), trip_levels(v_thr, trips[slicer]))
            pieces.append((*segment["amp_out"], segment["symbols"], segment["t0"], edges + delays[slicer], trip))
        result[slicer] = instant_eye_over(pieces, ui, SLICER_SIDES[slicer])
    return result
