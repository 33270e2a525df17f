"""Supply energy"""

import numpy as np

from meas.eye import check_wave


def energy_per_bit(t, i, vdd, t_from, t_to, bit_rate):
    """Energy per bit in J drawn from a supply over [t_from, t_to].

    i is the current of the supply's voltage source as ngspice gives it, negative while the
    supply delivers, so a supply that delivers gives a positive energy. The window ends are
    interpolated, so the result does not depend on where the time points fall.
    """
    t, i = check_wave(t, i)
    if not (np.isfinite([vdd, t_from, t_to, bit_rate]).all() and vdd > 0 and bit_rate > 0):
        raise ValueError("vdd and the bit rate must be positive and the window finite")
    if not t[0] <= t_from < t_to <= t[-1]:
        raise ValueError(f"the window {t_from:.4g}..{t_to:.4g} s is empty or leaves the waveform "
                         f"{t[0]:.4g}..{t[-1]:.4g} s")

    # integrate over the window with interpolated ends
    inside = (t > t_from) & (t < t_to)
    times = np.concatenate(([t_from], t[inside], [t_to]))
    currents = np.concatenate(([np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]))
    charge = float(np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times)))
    return -vdd * charge / (t_to - t_from) / bit_rate
