"""PAM3 eyes from pulse responses"""

import itertools

import numpy as np
from scipy.special import erfcinv

LEVELS = (-1.0, 0.0, 1.0)
# Symbol shares of the 3-bit to 2-symbol mapping
PROBABILITIES = (6 / 16, 4 / 16, 6 / 16)


class EyeError(ValueError):
    pass


def cursor_indices(length, index, samples_per_ui):
    """Indices of every sample that lies a whole number of UI from index."""
    first = index % samples_per_ui
    return np.arange(first, length, samples_per_ui)


def isi_bounds(cursors, levels=LEVELS):
    """Largest and least sum of the cursors times symbol levels (peak distortion)."""
    cursors = np.asarray(cursors, dtype=float)
    high = np.where(cursors > 0, max(levels), min(levels)) * cursors
    low = np.where(cursors > 0, min(levels), max(levels)) * cursors
    return high.sum(), low.sum()


def phase_bounds(response, samples_per_ui, levels=LEVELS):
    """isi_bounds of every set of cursors 1 UI apart, by the sample index modulo the UI."""
    response = np.asarray(response, dtype=float)
    rows = -(-len(response) // samples_per_ui)
    padded = np.zeros(rows * samples_per_ui)
    padded[:len(response)] = response
    table = padded.reshape(rows, samples_per_ui)
    positive = np.clip(table, 0, None).sum(axis=0)
    negative = np.clip(table, None, 0).sum(axis=0)
    high = max(levels) * positive + min(levels) * negative
    low = min(levels) * positive + max(levels) * negative
    return high, low


def peak_distortion(victim, aggressors, skews, samples_per_ui, phases, levels=LEVELS):
    """Height of each eye at each sampling index, worst symbols on both sides.

    victim and aggressors are pulse responses of one level step on one grid. skews are the
    aggressors' launch delays in samples. Returns an array (eyes, phases): eye 0 lies between
    the two lowest levels. The residual ISI and crosstalk lower the top of an eye and raise its
    bottom, so both count.
    """
    victim = np.asarray(victim, dtype=float)
    phases = np.asarray(phases, dtype=int)
    if np.any(phases < 0) or np.any(phases >= len(victim)):
        raise EyeError("sampling index outside the victim's response")
    main = victim[phases]
    high, low = phase_bounds(victim, samples_per_ui, levels)
    main_high, main_low = np.vectorize(lambda c: isi_bounds([c], levels))(main)
    high = high[phases % samples_per_ui] - main_high
    low = low[phases % samples_per_ui] - main_low
    for aggressor, skew in zip(aggressors, skews):
        more_high, more_low = phase_bounds(aggressor, samples_per_ui, levels)
        where = (phases - skew) % samples_per_ui
        high = high + more_high[where]
        low = low + more_low[where]
    heights = np.empty((len(levels) - 1, len(phases)))
    for eye in range(len(levels) - 1):
        lower = np.minimum(levels[eye] * main, levels[eye + 1] * main)
        upper = np.maximum(levels[eye] * main, levels[eye + 1] * main)
        heights[eye] = (upper + low) - (lower + high)
    return heights


def opening(heights, samples_per_ui):
    """Eye height (the best phase) and width in UI (open phases around the best one)."""
    heights = np.asarray(heights, dtype=float)
    if heights.ndim != 1 or len(heights) == 0 or not np.all(np.isfinite(heights)):
        raise EyeError("eye heights must be a finite row")
    best = int(np.argmax(heights))
    if heights[best] <= 0:
        return float(heights[best]), 0.0
    left = best
    while left > 0 and heights[left - 1] > 0:
        left -= 1
    right = best
    while right < len(heights) - 1 and heights[right + 1] > 0:
        right += 1
    return float(heights[best]), (right - left + 1) / samples_per_ui


def worst(candidates, score):
    """Candidate with the least score; the first one wins a tie."""
    chosen = None
    least = None
    for candidate in candidates:
        value = score(candidate)
        if not np.isfinite(value):
            raise EyeError(f"score of {candidate!r} is not finite")
        if least is None or value < least:
            chosen, least = candidate, value
    if chosen is None:
        raise EyeError("nothing to choose from")
    return chosen, least


def worst_skews(evaluate, skew_steps, count):
    """Skew of each aggressor that gives the least eye, over every combination."""
    return worst(itertools.product(skew_steps, repeat=count), evaluate)


def worst_skews_by_turns(evaluate, skew_steps, start, rounds=3):
    """Skew of each aggressor that gives the least eye, one aggressor at a time."""
    chosen = list(start)
    least = evaluate(tuple(chosen))
    for _ in range(rounds):
        moved = False
        for slot in range(len(chosen)):
            def trial(step, slot=slot):
                return evaluate(tuple(chosen[:slot] + [step] + chosen[slot + 1:]))
            step, value = worst(skew_steps, trial)
            if value < least:
                chosen[slot] = step
                least = value
                moved = True
        if not moved:
            break
    return tuple(chosen), least


def gaussian_quantile(probability):
    """Number of sigmas beyond which one tail holds this probability."""
    return float(np.sqrt(2) * erfcinv(2 * probability))


class StatisticalEye:
    """Eye contour at a given error rate, with noise and sampling jitter.

    Every symbol is independent with the mapping's shares. The distribution of the sum of
    cursors is built from its characteristic function on a voltage grid and mixed over the
    jitter at fine time steps. The eye is the gap between the lower tail of the upper level
    and the upper tail of the lower level, each at the error rate.
    """

    def __init__(self, victim, aggressors, samples_per_ui, noise_rms, jitter_rms,
                 error_rate=1e-12, step=0.1e-3, levels=LEVELS, probabilities=PROBABILITIES):
        self.victim = np.asarray(victim, dtype=float)
        self.aggressors = [np.asarray(a, dtype=float) for a in aggressors]
        self.samples_per_ui = samples_per_ui
        self.levels = np.asarray(levels, dtype=float)
        self.probabilities = np.asarray(probabilities, dtype=float)
        self.error_rate = error_rate
        if abs(self.probabilities.sum() - 1) > 1e-9 or len(self.levels) != len(self.probabilities):
            raise EyeError("symbol probabilities must sum to one, one for each level")
        if noise_rms <= 0:
            raise EyeError("the voltage grid needs some noise to stay smooth")

        # Size the voltage grid
        span = 0.0
        for response in [self.victim] + self.aggressors:
            sums = [np.abs(response[cursor_indices(len(response), phase, samples_per_ui)]).sum()
                    for phase in range(samples_per_ui)]
            span += max(sums) * np.abs(self.levels).max()
        span += 12 * noise_rms
        points = int(2 ** np.ceil(np.log2(2 * span / step)))
        self.step = step
        self.points = points
        self.omega = 2 * np.pi * np.fft.rfftfreq(points, d=step)
        self.noise = np.exp(-0.5 * (noise_rms * self.omega) ** 2)

        # Jitter taps on the fine grid
        dt = 1.0 / samples_per_ui
        reach = int(np.ceil(7.5 * jitter_rms / dt)) if jitter_rms > 0 else 0
        self.taps = np.arange(-reach, reach + 1)
        weights = np.exp(-0.5 * (self.taps * dt / jitter_rms) ** 2) if reach else np.ones(1)
        self.weights = weights / weights.sum()
        self._aggressor_cache = {}
        self._victim_table = None
        self._victim_gathered = None
        order = np.argsort(self.levels)
        self.symmetric = bool(np.allclose(self.levels[order], -self.levels[order][::-1])
                              and np.allclose(self.probabilities[order],
                                              self.probabilities[order][::-1]))

    def _characteristic(self, cursors):
        cursors = np.asarray(cursors, dtype=float)
        cursors = cursors[cursors != 0]
        if self.symmetric:
            # Levels and shares mirror about zero, so each factor is real
            if len(cursors) == 0:
                return np.ones_like(self.omega, dtype=complex)
            factors = self.probabilities[self.levels == 0].sum()
            for level, probability in zip(self.levels, self.probabilities):
                if level > 0:
                    phase = np.outer(cursors, level * self.omega)
                    factors = factors + 2 * probability * np.cos(phase)
            return np.prod(factors, axis=0).astype(complex)
        result = np.ones_like(self.omega, dtype=complex)
        for cursor in cursors:
            term = np.zeros_like(self.omega, dtype=complex)
            for level, probability in zip(self.levels, self.probabilities):
                term += probability * np.exp(-1j * self.omega * level * cursor)
            result *= term
        return result

    def _aggressor(self, which, indices):
        """Characteristic functions of one aggressor's cursors at these sampling indices."""
        if which not in self._aggressor_cache:
            response = self.aggressors[which]
            self._aggressor_cache[which] = np.array([
                self._characteristic(response[cursor_indices(len(response), phase,
                                                             self.samples_per_ui)])
                for phase in range(self.samples_per_ui)])
        return self._aggressor_cache[which][np.asarray(indices) % self.samples_per_ui]

    def _victim(self, indices):
        """Main-cursor shifts (level, *indices, omega) and ISI functions (*indices, omega)."""
        indices = np.asarray(indices)
        first, last = int(indices.min()), int(indices.max())
        if self._victim_table is None or first < self._victim_table[0] or \
                last >= self._victim_table[0] + len(self._victim_table[2]):
            if self._victim_table is not None:
                first = min(first, self._victim_table[0])
                last = max(last, self._victim_table[0] + len(self._victim_table[2]) - 1)
            span = np.arange(first, last + 1)
            mains = self.victim[span]
            shifts = np.exp(-1j * self.levels[:, None, None] * mains[None, :, None]
                            * self.omega[None, None, :])
            isi = []
            for index in span:
                others = cursor_indices(len(self.victim), index, self.samples_per_ui)
                isi.append(self._characteristic(self.victim[others[others != index]]))
            self._victim_table = (first, shifts, np.array(isi))
        key = (indices.shape, indices.tobytes())
        if self._victim_gathered is None or self._victim_gathered[0] != key:
            first, shifts, isi = self._victim_table
            self._victim_gathered = (key, shifts[:, indices - first], isi[indices - first])
        return self._victim_gathered[1], self._victim_gathered[2]

    def _tails(self, mixtures):
        """Lower and upper quantiles at the error rate of distributions given by their CFs."""
        mass = np.fft.fftshift(np.fft.irfft(mixtures * self.noise, n=self.points, axis=-1),
                               axes=-1)
        if np.any(np.abs(mass.sum(axis=-1) - 1) > 1e-6):
            raise EyeError("distribution does not sum to one")
        grid = (np.arange(self.points) - self.points // 2) * self.step
        # Count the upper tail from the top so that 1 - 1e-12 never rounds
        low = self._edges(np.cumsum(mass, axis=-1), grid + self.step / 2, 1)
        high = self._edges(np.cumsum(mass[:, ::-1], axis=-1), grid[::-1] - self.step / 2, -1)
        return low, high

    def _edges(self, cumulative, edges, sign):
        """Where each cumulative share, read from one end of the grid, reaches the error rate."""
        reached = cumulative >= self.error_rate
        index = np.argmax(reached, axis=-1)
        if np.any(index <= 0) or not np.all(reached.any(axis=-1)):
            raise EyeError("tail reaches the end of the voltage grid")
        rows = np.arange(len(cumulative))
        below = cumulative[rows, index - 1]
        share = (self.error_rate - below) / np.maximum(cumulative[rows, index] - below, 1e-300)
        return edges[index - 1] + sign * self.step * share

    def heights(self, phases, skews):
        """Height of each eye at each sampling index for the given aggressor skews."""
        phases = np.asarray(phases, dtype=int)
        indices = phases[:, None] + self.taps[None, :]
        if indices.min() < 0 or indices.max() >= len(self.victim):
            raise EyeError("sampling index outside the victim's response")
        shifts, parts = self._victim(indices)
        for which, skew in enumerate(skews):
            parts = parts * self._aggressor(which, indices - skew)
        weighted = self.weights[None, :, None] * parts
        tails = [self._tails((shifts[level] * weighted).sum(axis=1))
                 for level in range(len(self.levels))]
        heights = np.empty((len(self.levels) - 1, len(phases)))
        for eye in range(len(self.levels) - 1):
            heights[eye] = tails[eye + 1][0] - tails[eye][1]
        return heights
