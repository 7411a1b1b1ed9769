"""Susqen's transient measurements: the figures that benches print from waveforms.

Each bench deck writes its waveforms with ngspice's `wrdata` (one time column, names in the
first line) and a small `meta_*.txt` (one `key value` pair a line) into its run folder; the
bench's `post` runs `python3 measure/sqnmeas.py KIND` there, which prints `name = value`
lines. Every reader is strict: a missing file, a missing key or column, a line that does not
parse, or too short a record raises MeasureError, and the command exits non-zero.

Definitions (the specification, "Definitions used by the rows"; the plan's bench list):
- per-cycle envelope: the amplitude of the fundamental over each whole period of the tone,
  from a least-squares fit of a tone and an offset to the record's samples in that period;
- wake-up: the last time, after the enable edge, that the per-cycle envelope lies outside
  +-1 dB of its mean over 700 to 800 ns after the edge; start error: |that mean as gain less
  the AC gain at the same codes|;
- ring: the peak differential output 100 to 150 ns after the tone stops, in mV;
- kick growth (wake-up bench, no input): after each small differential kick into the tank
  while the macro wakes, the largest peak of |tp - tn| over the complete half-cycles until
  the next kick, against the first of them, in dB (at most 0 where the ring never grows); the
  largest over the kicks and bands; vbn's overshoot: its largest value in that run less its
  settled value (an operating point with en high), in mV;
- next-code decay: a straight-line fit of the envelope in dB against time, where the
  envelope is at least 100 times the floor seen before the burst, scaled to 40 ns; -99
  (a failing figure) where no ring reached that level;
- selectivity: the output's wanted-to-blocker ratio less the input's, in dB, the worse side;
  its shortfall against the AC rejection at the same codes (positive when the transient after
  a wake-up is less selective than AC), the largest over sides and bands;
- IIP3: from two tones, Pin + (P_fund - P_im3)/2 at the output, the worse side;
- block IIP3 (tb_iip3_blocks): each block's in its own input's unit, A_in*sqrt(tone/product)
  the worse side, referred to the macro's input through the small-signal gains before it,
  and the cascade 1/A^2 = sum of 1/A_referred^2 (products added in phase);
- next-code decay from AC (supply bench, every mismatch sample): the same decay per 40 ns
  from the tank's loaded admittance at q + 1, read off the inverse gain at three
  frequencies about its resonance (its bandwidth times pi, in dB); -99 where the trim is at
  q = 15;
- the worse of two: the lower supply rejection of the two bands, the higher power-down
  current of the two code settings.
"""
import math
import os
import sys

import numpy as np

NO_FIGURE = -99.0


class MeasureError(Exception):
    """A measurement that cannot be made: it must fail, never pass quietly."""


# ----------------------------------------------------------------------------- readers
def read_meta(path):
    """`key value` pairs, one a line; every value a number."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    meta = {}
    with open(path) as f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != 2:
                raise MeasureError(f"{path}:{n}: not a 'key value' line: {line.rstrip()}")
            try:
                meta[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{n}: not a number: {parts[1]}") from None
            if not math.isfinite(meta[parts[0]]):
                raise MeasureError(f"{path}:{n}: not finite: {parts[1]}")
    return meta


def need(meta, key, path="meta"):
    if key not in meta:
        raise MeasureError(f"{path}: no key {key}")
    return meta[key]


def read_wave(path, min_rows=16):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header, then numeric columns.
    Returns a dict name -> array, with 'time' (or 'frequency') as the scale."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing file {path}")
    with open(path) as f:
        header = f.readline().split()
        if len(header) < 2:
            raise MeasureError(f"{path}: no header of vector names")
        rows = []
        for n, line in enumerate(f, 2):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != len(header):
                raise MeasureError(f"{path}:{n}: {len(parts)} columns, header has {len(header)}")
            try:
                rows.append([float(p) for p in parts])
            except ValueError:
                raise MeasureError(f"{path}:{n}: unparsed line: {line.rstrip()}") from None
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, fewer than {min_rows}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"{path}: the scale does not rise")
    return {name: data[:, i] for i, name in enumerate(header)}


def diff_out(wave, path="wave"):
    """The differential output v(out_p) - v(out_n) from a wave with both columns."""
    for k in ("v(out_p)", "v(out_n)"):
        if k not in wave:
            raise MeasureError(f"{path}: no column {k}")
    return wave["v(out_p)"] - wave["v(out_n)"]


# ----------------------------------------------------------------------------- tones
def _inside(t, t0, t1):
    if t0 < t[0] - 1e-15 or t1 > t[-1] + 1e-15:
        raise MeasureError(f"window {t0:.4g}..{t1:.4g} s lies outside the record "
                           f"{t[0]:.4g}..{t[-1]:.4g} s")


def _uniform(t, v, t0, t1, n):
    _inside(t, t0, t1)
    tu = t0 + (t1 - t0) * (np.arange(n) + 0.5) / n
    return tu, np.interp(tu, t, v)


def tone_amp(t, v, f, t0, t1, per_period=64):
    """Amplitude of the tone at f over [t0, t1] (a one-bin Fourier sum, midpoint rule on a
    uniform resampling). Exact for tones with whole periods in the window."""
    if t1 <= t0 or f <= 0:
        raise MeasureError("empty window or no frequency")
    n = max(64, int(math.ceil((t1 - t0) * f * per_period)))
    tu, vu = _uniform(t, v, t0, t1, n)
    return float(2.0 * abs(np.mean(vu * np.exp(-2j * math.pi * f * tu))))


def cycle_envelope(t, v, f, t0, t1, min_per_cycle=8):
    """Per-cycle envelope: (centre times, amplitudes) over the whole periods in [t0, t1], each
    the amplitude of a least-squares fit of a*cos + b*sin + c at f to the record's own samples
    in that period: exact for a sampled tone whatever the step (a resampling by straight lines
    would read a tone stepped at T/25 0.046 dB low). A period with fewer than min_per_cycle
    samples fails."""
    period = 1.0 / f
    ncyc = int(math.floor((t1 - t0) / period + 1e-9))
    if ncyc < 1:
        raise MeasureError("window shorter than one period")
    t_end = t0 + ncyc * period
    _inside(t, t0, t_end)
    sel = (t >= t0) & (t < t_end)
    ts, vs = t[sel], v[sel]
    k = np.minimum(np.floor((ts - t0) * f).astype(int), ncyc - 1)
    if np.min(np.bincount(k, minlength=ncyc)) < min_per_cycle:
        raise MeasureError(f"fewer than {min_per_cycle} samples in a period of {f:.6g} Hz")
    ph = 2 * math.pi * f * (ts - t0)
    basis = (np.cos(ph), np.sin(ph), np.ones_like(ph))
    ata = np.empty((ncyc, 3, 3))
    atb = np.empty((ncyc, 3))
    for i in range(3):
        atb[:, i] = np.bincount(k, basis[i] * vs, minlength=ncyc)
        for j in range(i, 3):
            ata[:, i, j] = ata[:, j, i] = np.bincount(k, basis[i] * basis[j], minlength=ncyc)
    coef = np.linalg.solve(ata, atb[..., None])[..., 0]
    amps = np.hypot(coef[:, 0], coef[:, 1])
    centres = t0 + (np.arange(ncyc) + 0.5) * period
    return centres, amps


# ----------------------------------------------------------------------------- figures
def wake(t, v, f, t_en, amp_avail, final=(700e-9, 800e-9), tol_db=1.0, t_stop=None):
    """Wake-up time (s after the edge) and the final gain (dB from the available amplitude).
    Wake-up is the end of the last cycle whose envelope lies outside +-tol_db of the mean
    envelope over the final window; 0 when none does. With t_stop (the tone's end, when it
    stops before the final window's end), the cycles end there."""
    if amp_avail <= 0:
        raise MeasureError("no input amplitude")
    t_end = t_en + final[1] if t_stop is None else min(t_en + final[1], t_stop)
    tc, env = cycle_envelope(t, v, f, t_en, t_end)
    fin = (tc >= t_en + final[0]) & (tc <= t_en + final[1])
    if np.count_nonzero(fin) < 8:
        raise MeasureError("too few cycles in the final window")
    mean = float(np.mean(env[fin]))
    if mean <= 0:
        raise MeasureError("no output in the final window")
    lo, hi = mean * 10 ** (-tol_db / 20), mean * 10 ** (tol_db / 20)
    out = np.nonzero((env < lo) | (env > hi))[0]
    t_wake = 0.0 if len(out) == 0 else float(tc[out[-1]] + 0.5 / f - t_en)
    return t_wake, 20 * math.log10(mean / amp_avail)


def ring_mv(t, v, t0, t1):
    """Peak |v| over [t0, t1], in mV."""
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 2:
        raise MeasureError("no samples in the ring window")
    return 1e3 * float(np.max(np.abs(v[sel])))


def half_cycle_peaks(t, v, t0, t1):
    """(times, values) of the peaks of |v| over its complete half-cycles in [t0, t1): the
    stretches between successive sign changes, each peak the largest sample refined by a
    parabola through it and its two neighbours (in their own times: the steps need not be
    equal)."""
    sel = np.nonzero((t >= t0) & (t < t1))[0]
    if len(sel) < 3:
        raise MeasureError(f"no samples in {t0:.4g}..{t1:.4g} s")
    ts, vs = t[sel], v[sel]
    pos = vs >= 0
    z = np.nonzero(pos[1:] != pos[:-1])[0]  # vs[z] and vs[z + 1] lie on either side of zero
    tp, vp = [], []
    for a, b in zip(z[:-1], z[1:]):
        seg = np.abs(vs[a + 1:b + 1])
        i = a + 1 + int(np.argmax(seg))
        j = sel[i]
        if 0 < j < len(t) - 1:
            x = t[j - 1:j + 2] - t[j]
            c = np.polyfit(x, np.abs(v[j - 1:j + 2]), 2)
            if c[0] < 0:
                xv = min(max(-c[1] / (2 * c[0]), x[0]), x[2])
                tp.append(t[j] + xv)
                vp.append(float(np.polyval(c, xv)))
                continue
        tp.append(t[j])
        vp.append(float(abs(v[j])))
    return np.array(tp), np.array(vp)


def kick_growth_db(t, v, t_kicks, width, period, floor=1e-4, min_halves=4):
    """Per kick at t_k: the largest complete half-cycle peak of v after the first, over the
    first, in dB, from the pulse's end (t_k + width) to the next kick (t_k + period). Negative
    while the ring decays. A kick whose first peak is under floor (V), or with fewer than
    min_halves half-cycles, fails: it is no ring."""
    out = []
    for tk in t_kicks:
        _inside(t, tk, tk + period)
        _, pk = half_cycle_peaks(t, v, tk + width, tk + period)
        if len(pk) < min_halves:
            raise MeasureError(f"kick at {tk:.4g} s: {len(pk)} half-cycles, fewer than {min_halves}")
        if pk[0] < floor:
            raise MeasureError(f"kick at {tk:.4g} s: first peak {pk[0]:.3g} V, no ring")
        out.append(20 * math.log10(float(np.max(pk[1:])) / pk[0]))
    return np.array(out)


def decay_db(t, v, f, t_from, floor_window, scale_s=40e-9, ratio=100.0, min_cycles=4,
             abs_floor=1e-9):
    """Decay of a kicked ringing in dB over scale_s (positive: it dies away), fitted where the
    envelope is >= ratio x the floor (the envelope's largest value in floor_window, before
    any excitation, and at least abs_floor). NO_FIGURE when too few cycles reach that."""
    tc0, env0 = cycle_envelope(t, v, f, floor_window[0], floor_window[1])
    floor = max(float(np.max(env0)), abs_floor)
    tc, env = cycle_envelope(t, v, f, t_from, t[-1])
    sel = env >= ratio * floor
    if np.count_nonzero(sel) < min_cycles:
        return NO_FIGURE
    # the fit runs over the first unbroken stretch above the level
    idx = np.nonzero(sel)[0]
    stop = idx[0]
    while stop + 1 < len(sel) and sel[stop + 1]:
        stop += 1
    x = tc[idx[0]:stop + 1]
    y = 20 * np.log10(env[idx[0]:stop + 1])
    if len(x) < min_cycles:
        return NO_FIGURE
    slope = np.polyfit(x, y, 1)[0]  # dB per second, negative when decaying
    return float(-slope * scale_s)


def tones_lsq(t, v, freqs, t0, t1, min_per_period=8):
    """Amplitudes of tones at freqs over [t0, t1]: a least-squares fit of a cos and a sin at
    each frequency and a constant to the record's own samples. Exact for sampled tones at any
    step and over any window that separates them (whole periods are not needed, so a source
    pre-warped off its bin is read as well as one on it)."""
    _inside(t, t0, t1)
    sel = (t >= t0) & (t <= t1)
    ts, vs = t[sel] - t0, v[sel]
    if len(ts) < min_per_period * (t1 - t0) * max(freqs):
        raise MeasureError(f"fewer than {min_per_period} samples a period of {max(freqs):.6g} Hz")
    cols = [np.ones_like(ts)]
    for f in freqs:
        cols += [np.cos(2 * math.pi * f * ts), np.sin(2 * math.pi * f * ts)]
    coef = np.linalg.lstsq(np.column_stack(cols), vs, rcond=None)[0]
    return [float(np.hypot(coef[1 + 2 * i], coef[2 + 2 * i])) for i in range(len(freqs))]


def selectivity(t, v, f_want, f_lo, f_hi, t0, t1, in_ratio_db=0.0):
    """Wanted-to-blocker improvement, dB, for the low and the high blocker, and the worse."""
    a_w, a_lo, a_hi = tones_lsq(t, v, (f_want, f_lo, f_hi), t0, t1)
    if min(a_w, a_lo, a_hi) <= 0:
        raise MeasureError("a tone is missing at the output")
    s_lo = 20 * math.log10(a_w / a_lo) - in_ratio_db
    s_hi = 20 * math.log10(a_w / a_hi) - in_ratio_db
    return s_lo, s_hi, min(s_lo, s_hi)


def two_tones(t, v, f1, f2, t0, t1):
    """Amplitudes of the tones f1 < f2 and of the third-order products 2f1-f2 and 2f2-f1."""
    if not f1 < f2:
        raise MeasureError("tones must be given low then high")
    a1 = tone_amp(t, v, f1, t0, t1)
    a2 = tone_amp(t, v, f2, t0, t1)
    i_lo = tone_amp(t, v, 2 * f1 - f2, t0, t1)
    i_hi = tone_amp(t, v, 2 * f2 - f1, t0, t1)
    if min(a1, a2, i_lo, i_hi) <= 0:
        raise MeasureError("a tone or product is missing at the output")
    return a1, a2, i_lo, i_hi


def iip3_dbm(t, v, f1, f2, t0, t1, pin_dbm):
    """IIP3 (dBm, available power per tone at the input) from two tones f1 < f2; the worse of
    the two third-order products 2f1-f2 and 2f2-f1."""
    a1, a2, i_lo, i_hi = two_tones(t, v, f1, f2, t0, t1)
    lo = pin_dbm + 20 * math.log10(a1 / i_lo) / 2
    hi = pin_dbm + 20 * math.log10(a2 / i_hi) / 2
    return lo, hi, min(lo, hi)


def block_iip3(t, v, f1, f2, t0, t1, a_in):
    """A block's IIP3 in its own input's unit (peak amplitude of one tone): a_in, the amplitude
    of each input tone, times sqrt(tone / product) at the output, the worse of the two
    third-order products 2f1-f2 and 2f2-f1."""
    if not a_in > 0:
        raise MeasureError("no input amplitude")
    a1, a2, i_lo, i_hi = two_tones(t, v, f1, f2, t0, t1)
    return min(a_in * math.sqrt(a1 / i_lo), a_in * math.sqrt(a2 / i_hi))


def avail_dbm(a, r=100.0):
    """Available power (dBm) of a source of resistance r whose available voltage (EMF/2) has
    the peak amplitude a."""
    if not a > 0:
        raise MeasureError("no amplitude")
    return 10 * math.log10(a * a / (2 * r) / 1e-3)


def cascade_iip3(a_lna, i_core, v_buf, g1, g2):
    """The three blocks' IIP3s referred to the macro's input (available voltage, peak):
    (LNA, core / g1, buffer / (g1 g2), cascade), the cascade being 1/A^2 = sum 1/A_k^2."""
    if min(a_lna, i_core, v_buf, g1, g2) <= 0:
        raise MeasureError("a block's IIP3 or a gain is not positive")
    refs = (a_lna, i_core / g1, v_buf / (g1 * g2))
    return refs + (1.0 / math.sqrt(sum(1.0 / a ** 2 for a in refs)),)


def dbm_to_emf(p_dbm, r=100.0):
    """Peak EMF of a source of resistance r whose available power is p_dbm."""
    return math.sqrt(8 * r * 1e-3 * 10 ** (p_dbm / 10))


# ----------------------------------------------------------------------------- posts
def _emit(name, value):
    print(f"{name} = {value:.6g}")


def _load(d, stem):
    """A run's meta_STEM.txt and STEM.txt: (meta, its path, time, differential output)."""
    mp = os.path.join(d, f"meta_{stem}.txt")
    meta = read_meta(mp)
    wp = os.path.join(d, f"{stem}.txt")
    w = read_wave(wp)
    return meta, mp, w["time"], diff_out(w, wp)


def post_wakeup(d):
    """wakeup bench: per band meta_wake_B.txt and wake_B.txt (the tone), meta_kick_B.txt and
    kick_B.txt (the kicks); worse band printed."""
    worst = {"wake_ns": None, "start_err_db": None, "ring_mv": None, "kick_growth_db": None,
             "vbn_overshoot_mv": None}
    for band in ("1g8", "2g0"):
        meta, mp, t, v = _load(d, f"wake_{band}")
        f = need(meta, "ftarget", mp)
        # the tone's frequency in the simulation, which the held step maps onto the centre
        # (benches/lib/wake1.sp): the envelope is taken over its periods
        ft = need(meta, "ftone", mp)
        if not 0.9 * f < ft <= f:
            raise MeasureError(f"{mp}: tone {ft:.6g} Hz is not a held step's image of the centre {f:.6g} Hz")
        t_en = need(meta, "t_en", mp)
        t_off = need(meta, "t_off", mp)
        t_w, g = wake(t, v, ft, t_en, need(meta, "amp_avail", mp), t_stop=t_off)
        err = abs(g - need(meta, "gain_ac_db", mp))
        r = ring_mv(t, v, t_off + 100e-9, t_off + 150e-9)
        _emit(f"wake_{band}_ns", t_w * 1e9)
        _emit(f"start_err_{band}_db", err)
        _emit(f"ring_{band}_mv", r)
        mk = os.path.join(d, f"meta_kick_{band}.txt")
        meta = read_meta(mk)
        wk = os.path.join(d, f"kick_{band}.txt")
        w = read_wave(wk)
        for k in ("v(xdut.tp)", "v(xdut.tn)", "v(xdut.vbn)"):
            if k not in w:
                raise MeasureError(f"{wk}: no column {k}")
        n = need(meta, "kick_n", mk)
        if n < 1 or n != int(n):
            raise MeasureError(f"{mk}: kick_n {n} is not a count")
        period = need(meta, "kick_period", mk)
        t_k = need(meta, "kick_t0", mk) + period * np.arange(int(n))
        g = kick_growth_db(w["time"], w["v(xdut.tp)"] - w["v(xdut.tn)"], t_k,
                           need(meta, "kick_width", mk), period)
        i = int(np.argmax(g))
        over = 1e3 * (float(np.max(w["v(xdut.vbn)"])) - need(meta, "vbn_final", mk))
        _emit(f"kick_growth_{band}_db", g[i])
        _emit(f"kick_worst_{band}_ns", (t_k[i] - need(meta, "t_en", mk)) * 1e9)
        _emit(f"vbn_overshoot_{band}_mv", over)
        for k, x in (("wake_ns", t_w * 1e9), ("start_err_db", err), ("ring_mv", r),
                     ("kick_growth_db", g[i]), ("vbn_overshoot_mv", over)):
            worst[k] = x if worst[k] is None else max(worst[k], x)
    for k, x in worst.items():
        _emit(k, x)


def post_startup(d):
    meta, mp, t, v = _load(d, "start")
    f = need(meta, "ftarget", mp)
    a = tone_amp(t, v, f, need(meta, "t_meas0", mp), need(meta, "t_meas1", mp))
    if a <= 0:
        raise MeasureError("no output tone")
    g = 20 * math.log10(a / need(meta, "amp_avail", mp))
    _emit("gain_tran_db", g)
    _emit("start_err_db", abs(g - need(meta, "gain_ac_db", mp)))


def post_decay(d):
    """band bench: meta_decay.txt (ftarget, t_from, floor0, floor1, skip) and decay.txt."""
    mp = os.path.join(d, "meta_decay.txt")
    meta = read_meta(mp)
    if need(meta, "skip", mp) != 0:
        _emit("next_decay_db", NO_FIGURE)
        return
    _, _, t, v = _load(d, "decay")
    x = decay_db(t, v, need(meta, "ftarget", mp), need(meta, "t_from", mp),
                 (need(meta, "floor0", mp), need(meta, "floor1", mp)))
    _emit("next_decay_db", x)


def post_hold(d):
    """hold bench: per band meta_hold_B.txt (codes trimmed at 27 C, figures at the corner's
    temperature) and hold_B.txt (the ring of q + 1 there). The judging temperature must be the
    corner's ($SIGNOFF_TEMP) and the trim's 27 C. Worse band: the lowest rejection, the largest
    peak error, the slowest decay."""
    corner_t = os.environ.get("SIGNOFF_TEMP")
    try:
        corner_t = float(corner_t)
    except (TypeError, ValueError):
        raise MeasureError(f"SIGNOFF_TEMP {corner_t!r} is not a temperature") from None
    rej, peak, dec = [], [], []
    for band in ("1g8", "2g0"):
        mp = os.path.join(d, f"meta_hold_{band}.txt")
        meta = read_meta(mp)
        if need(meta, "temp_trim", mp) != 27.0:
            raise MeasureError(f"{mp}: trimmed at {need(meta, 'temp_trim', mp)} C, not 27 C")
        if abs(need(meta, "temp_judge", mp) - corner_t) > 1e-6:
            raise MeasureError(f"{mp}: judged at {need(meta, 'temp_judge', mp)} C, not the corner's {corner_t} C")
        r = min(need(meta, "rej_lo", mp), need(meta, "rej_hi", mp))
        p = need(meta, "peak_err", mp)
        if need(meta, "skip", mp) != 0:
            x = NO_FIGURE
        else:
            _, _, t, v = _load(d, f"hold_{band}")
            x = decay_db(t, v, need(meta, "ftarget", mp), need(meta, "t_from", mp),
                         (need(meta, "floor0", mp), need(meta, "floor1", mp)))
        _emit(f"hold_word_{band}", need(meta, "word", mp))
        _emit(f"hold_q_{band}", need(meta, "q", mp))
        _emit(f"hold_rej_27_{band}_db", min(need(meta, "rej_lo_27", mp), need(meta, "rej_hi_27", mp)))
        _emit(f"hold_rej_{band}_db", r)
        _emit(f"hold_peak_{band}_mhz", p)
        _emit(f"hold_decay_{band}_db", x)
        rej.append(r)
        peak.append(p)
        dec.append(x)
    _emit("hold_rej_db", min(rej))
    _emit("hold_peak_mhz", max(peak))
    _emit("hold_decay_db", min(dec))


def post_safety(d):
    """safety bench: meta_safety_K.txt and safety_K.txt for K = 1..4; each ring's decay."""
    for k in (1, 2, 3, 4):
        meta, mp, t, v = _load(d, f"safety_{k}")
        x = decay_db(t, v, need(meta, "ftarget", mp), need(meta, "t_from", mp),
                     (need(meta, "floor0", mp), need(meta, "floor1", mp)))
        tune, q = int(need(meta, "tune", mp)), int(need(meta, "q", mp))
        _emit(f"case{k}_t{tune}_q{q}_decay_db", x)


def post_function(d):
    worst = None
    agree = None
    for band in ("1g8", "2g0"):
        meta, mp, t, v = _load(d, f"func_{band}")
        # the sources' own frequencies, which the bench pre-warps for its held step
        s_lo, s_hi, s = selectivity(t, v, need(meta, "ftone", mp), need(meta, "ftone_lo", mp),
                                    need(meta, "ftone_hi", mp), need(meta, "t_meas0", mp),
                                    need(meta, "t_meas1", mp))
        _emit(f"sel_lo_{band}_db", s_lo)
        _emit(f"sel_hi_{band}_db", s_hi)
        ac_lo, ac_hi = need(meta, "ac_rej_lo", mp), need(meta, "ac_rej_hi", mp)
        _emit(f"ac_rej_lo_{band}_db", ac_lo)
        _emit(f"ac_rej_hi_{band}_db", ac_hi)
        _emit(f"sel_vs_ac_{band}_db", max(abs(s_lo - ac_lo), abs(s_hi - ac_hi)))
        short = max(ac_lo - s_lo, ac_hi - s_hi)
        worst = s if worst is None else min(worst, s)
        agree = short if agree is None else max(agree, short)
    _emit("selectivity_db", worst)
    _emit("sel_short_db", agree)


def post_iip3(d):
    worst = None
    for band in ("1g8", "2g0"):
        meta, mp, t, v = _load(d, f"iip3_{band}")
        f = need(meta, "ftarget", mp)
        lo, hi, x = iip3_dbm(t, v, f - 5e6, f + 5e6, need(meta, "t_meas0", mp),
                             need(meta, "t_meas1", mp), need(meta, "pin_dbm", mp))
        _emit(f"iip3_{band}_dbm", x)
        worst = x if worst is None else min(worst, x)
    _emit("iip3_dbm", worst)


def post_iip3_blocks(d):
    """tb_iip3_blocks: per band meta_iip3b_B.txt and iip3b_B.txt (the macro's output, the
    LNA's drain currents, the core's tank, the buffer's output); per band each block's IIP3
    referred to the macro's input, the core's and the buffer's in their own units, the
    cascade and the macro's own; the band with the lower macro IIP3 printed again unsuffixed."""
    worst = None
    for band in ("1g8", "2g0"):
        mp = os.path.join(d, f"meta_iip3b_{band}.txt")
        meta = read_meta(mp)
        wp = os.path.join(d, f"iip3b_{band}.txt")
        w = read_wave(wp)
        cols = ("v(out_p)", "v(out_n)", "i(vmlp)", "i(vmln)", "v(xc.tp)", "v(xc.tn)",
                "v(bo_p)", "v(bo_n)")
        for k in cols:
            if k not in w:
                raise MeasureError(f"{wp}: no column {k}")
        t = w["time"]
        f = need(meta, "ftarget", mp)
        f1, f2 = f - 5e6, f + 5e6
        t0, t1 = need(meta, "t_meas0", mp), need(meta, "t_meas1", mp)
        va, g1, g2 = need(meta, "va", mp), need(meta, "g1", mp), need(meta, "g2", mp)
        a_lna = block_iip3(t, (w["i(vmlp)"] - w["i(vmln)"]) / 2, f1, f2, t0, t1, va)
        i_core = block_iip3(t, w["v(xc.tp)"] - w["v(xc.tn)"], f1, f2, t0, t1,
                            need(meta, "ic", mp))
        v_buf = block_iip3(t, w["v(bo_p)"] - w["v(bo_n)"], f1, f2, t0, t1,
                           need(meta, "vbuf", mp))
        r_lna, r_core, r_buf, r_cas = cascade_iip3(a_lna, i_core, v_buf, g1, g2)
        _, _, macro = iip3_dbm(t, w["v(out_p)"] - w["v(out_n)"], f1, f2, t0, t1,
                               need(meta, "pin_dbm", mp))
        fig = {"iip3_lna_dbm": avail_dbm(r_lna), "iip3_core_dbm": avail_dbm(r_core),
               "iip3_buf_dbm": avail_dbm(r_buf), "iip3_cascade_dbm": avail_dbm(r_cas),
               "iip3_macro_dbm": macro, "iip3_core_ma": i_core * 1e3, "iip3_buf_v": v_buf,
               "g1_ms": g1 * 1e3, "g2_ohm": g2, "g3_db": 20 * math.log10(need(meta, "g3", mp)),
               "standin_r_ohm": need(meta, "standin_r", mp),
               "standin_c_pf": need(meta, "standin_c", mp) * 1e12,
               "match_db": need(meta, "match_db", mp)}
        for k, x in fig.items():
            _emit(f"{k}_{band}", x)
        if worst is None or macro < worst["iip3_macro_dbm"]:
            worst = fig
    for k in ("iip3_lna_dbm", "iip3_core_dbm", "iip3_buf_dbm", "iip3_cascade_dbm",
              "iip3_macro_dbm"):
        _emit(k, worst[k])


def ac_decay_db(y, df, scale_s=40e-9):
    """The decay of a ring per scale_s (dB) from the inverse gain y at three frequencies df
    apart about a resonance: near it y goes as G + j 4 pi C (f - f_res), so y/(dy/df) is
    (f - f_res) - j bw/2 with bw = G/(2 pi C), whatever the constant gain in front; the ring's
    envelope falls as exp(-pi bw t). Negative where the net conductance is."""
    y = [complex(v) for v in y]
    if len(y) != 3 or df <= 0:
        raise MeasureError("three inverse gains and a positive spacing are needed")
    slope = (y[2] - y[0]) / (2 * df)
    if slope == 0:
        raise MeasureError("the inverse gain does not move: no resonance near")
    bw = -2 * (y[1] / slope).imag
    return 20 * math.log10(math.e) * math.pi * bw * scale_s


def post_supply(d):
    """supply bench: meta_supply.txt holds each band's psr (dB), the trimmed q and the worse
    rejection at the trimmed codes, and the inverse gains at q + 1 about the resonance (or
    next_skip 1 where the trim is at q = 15). Worse band: the lowest of each."""
    mp = os.path.join(d, "meta_supply.txt")
    meta = read_meta(mp)
    psr, rej, dec = [], [], []
    for band in ("1g8", "2g0"):
        psr.append(need(meta, f"psr_{band}", mp))
        rej.append(need(meta, f"rej_{band}", mp))
        if need(meta, f"next_skip_{band}", mp) != 0:
            x = NO_FIGURE
        else:
            y = [complex(need(meta, f"next_y{i}_re_{band}", mp), need(meta, f"next_y{i}_im_{band}", mp))
                 for i in range(3)]
            x = ac_decay_db(y, need(meta, f"next_df_{band}", mp))
        dec.append(x)
        _emit(f"psr_{band}_db", psr[-1])
        _emit(f"trim_q_{band}", need(meta, f"q_{band}", mp))
        _emit(f"trim_rej_{band}_db", rej[-1])
        _emit(f"next_ac_decay_{band}_db", x)
    _emit("psr_db", min(psr))
    _emit("trim_rej_db", min(rej))
    _emit("next_ac_decay_db", min(dec))


def post_pd(d):
    """pd bench: meta_pd.txt holds the power-down current (uA) with every code pin low and
    with every code pin high; the worse is the higher."""
    mp = os.path.join(d, "meta_pd.txt")
    meta = read_meta(mp)
    lo, hi = need(meta, "pd_codes_low", mp), need(meta, "pd_codes_high", mp)
    if lo < 0 or hi < 0:
        raise MeasureError(f"{mp}: a supply current flows back into the supply")
    _emit("pd_codes_low_ua", lo)
    _emit("pd_codes_high_ua", hi)
    _emit("pd_ua", max(lo, hi))


POSTS = {"safety": post_safety, "supply": post_supply, "pd": post_pd, "wakeup": post_wakeup,
         "startup": post_startup, "decay": post_decay, "function": post_function, "iip3": post_iip3,
         "iip3_blocks": post_iip3_blocks, "hold": post_hold}


def main(argv):
    if len(argv) < 2 or argv[1] not in POSTS:
        print(f"usage: sqnmeas.py {{{'|'.join(POSTS)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        POSTS[argv[1]](d)
    except MeasureError as e:
        print(f"sqnmeas: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
