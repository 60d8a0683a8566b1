"""groupstrip: the measurements of a hit train at OUT, for the model bench (benches/model.py).

A hit's amplitude is the rest level less OUT's least value in a window after the hit's start (OUT
falls with a hit), the least value taken at the vertex of the parabola through the lowest sample and
its two neighbours when they bend upwards round it. Trains are compared hit by hit, paired by hit
time; hits whose charge summed with a neighbour's within two peaking times would pass full scale are
left out (a model and a channel that clip differently are not compared there).
"""

import numpy as np

WINDOW = 250e-9      # a hit's window: from its start, past the peak (peaking time about 60 to 100 ns)
PAIR_SPAN = 200e-9   # two peaking times
PILE_BEFORE = 300e-9 # a hit is piled up when another started this long before it (about the pulse's
                     # width at 1 % of its peak) or within its own window after it
BEFORE = 20e-9       # OUT's level before a hit: mean over this time before its start


class CompareError(Exception):
    pass


def least(time, y, t0, t1):
    """Least value of y in [t0, t1], parabola-interpolated where the samples bend round it."""
    sel = np.flatnonzero((time >= t0) & (time <= t1))
    if len(sel) < 3:
        raise CompareError(f"fewer than 3 samples between {t0:g} and {t1:g} s")
    k = sel[np.argmin(y[sel])]
    if k == sel[0] or k == sel[-1]:
        return float(y[k])
    ta, tb = time[k - 1] - time[k], time[k + 1] - time[k]
    ya, yb = y[k - 1] - y[k], y[k + 1] - y[k]
    c2 = (ya / ta - yb / tb) / (ta - tb)
    c1 = ya / ta - c2 * ta
    if c2 <= 0:
        return float(y[k])
    x = -c1 / (2 * c2)
    if not ta <= x <= tb:
        return float(y[k])
    return float(y[k] - c1 * c1 / (4 * c2))


def amplitudes(time, out, hit_times, rest, window=WINDOW):
    """Each hit's amplitude (V): rest - least OUT in [t, t + window]."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    if len(time) != len(out) or len(time) < 3 or np.any(np.diff(time) <= 0) or not np.all(np.isfinite(out)):
        raise CompareError("OUT's table is empty, unsorted or not finite")
    if len(hit_times) and hit_times[-1] + window > time[-1]:
        raise CompareError(f"the run ends at {time[-1]:g} s, before the last hit's window ends")
    return np.array([rest - least(time, out, t, t + window) for t in hit_times])


def kept(hit_times, charges, full_scale, span=PAIR_SPAN):
    """Indices of the hits compared: none whose charge plus a neighbour's within `span` passes full scale."""
    t, q = np.asarray(hit_times, float), np.asarray(charges, float)
    keep = []
    for i in range(len(t)):
        near = np.flatnonzero((np.abs(t - t[i]) < span) & (np.arange(len(t)) != i))
        if not np.any(q[i] + q[near] > full_scale):
            keep.append(i)
    return np.array(keep, dtype=int)


def peak_error(model, transistor, keep):
    """Largest |model - transistor| as a share of the transistor's amplitude (%), and its hit index."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if len(model) != len(transistor):
        raise CompareError(f"{len(model)} model amplitudes against {len(transistor)} of the transistors")
    if not len(keep):
        raise CompareError("no hit left to compare")
    if np.any(transistor[keep] <= 0):
        raise CompareError("a transistor amplitude is not positive: no pulse")
    err = 100 * np.abs(model[keep] - transistor[keep]) / transistor[keep]
    worst = int(np.argmax(err))
    return float(err[worst]), int(keep[worst])


def piled(hit_times, before=PILE_BEFORE, after=WINDOW):
    """Per hit: True when another hit starts within `before` ahead of it or `after` behind it."""
    t = np.asarray(hit_times, float)
    if np.any(np.diff(t) < 0):
        raise CompareError("hit times go back")
    gap_before = np.diff(t, prepend=-np.inf)
    gap_after = np.diff(t, append=np.inf)
    return (gap_before < before) | (gap_after < after)


def spread(amps, charges, gain):
    """Amplitude spread at rate: rms of amplitude / (gain x charge) - 1 over the hits (%)."""
    amps, charges = np.asarray(amps, float), np.asarray(charges, float)
    if len(amps) != len(charges) or len(amps) < 2 or gain <= 0:
        raise CompareError("amplitudes and charges differ in number, or no gain")
    return float(100 * np.sqrt(np.mean((amps / (gain * charges) - 1) ** 2)))


def baseline_shift(time, out, hit_times, rest, before=BEFORE):
    """Mean of OUT over `before` ahead of each hit given, less the rest level (V); positive is above
    rest. Give the hits that are not piled up: OUT before one that starts on another's pulse is that
    pulse, not the baseline."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    levels = []
    for t in hit_times:
        sel = (time >= t - before) & (time < t)
        if sel.sum() < 1:
            raise CompareError(f"no sample of OUT in the {before:g} s before the hit at {t:g} s")
        levels.append(np.mean(out[sel]))
    if not levels:
        raise CompareError("no hit")
    return float(np.mean(levels) - rest)
