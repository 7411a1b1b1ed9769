"""Known-answer tests of the transient measurements (measure/sqnmeas.py) on synthetic
signals: each answer is tight enough to catch a factor of 2 or a swapped edge or sign, a
worst is picked from unequal values in both orders, and bad input must fail."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import sqnmeas as m  # noqa: E402

F = 2.0e9
DT = 1.0 / F / 50  # the band and start-up benches' step, T/50 (the wake-up bench's is T/16, below)


def grid(t1, t0=0.0):
    return np.arange(t0, t1 + DT / 2, DT)


def test_tone_amp_exact():
    t = grid(100e-9)
    v = 0.7 * np.sin(2 * math.pi * 1.8e9 * t) + 0.2 * np.cos(2 * math.pi * 2.0e9 * t)
    assert m.tone_amp(t, v, 1.8e9, 0, 100e-9) == pytest.approx(0.7, rel=2e-3)
    assert m.tone_amp(t, v, 2.0e9, 0, 100e-9) == pytest.approx(0.2, rel=2e-3)
    assert m.tone_amp(t, v, 2.2e9, 0, 100e-9) < 1e-3


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_wake_rising(tau):
    t_en = 50e-9
    t = grid(t_en + 800e-9)
    a = np.where(t > t_en, 10e-3 * (1 - np.exp(-(t - t_en) / tau)), 0.0)
    v = a * np.sin(2 * math.pi * F * t)
    t_w, g = m.wake(t, v, F, t_en, amp_avail=1e-3)
    expect = -tau * math.log(1 - 10 ** (-1 / 20))  # 2.22 tau
    assert t_w == pytest.approx(expect, abs=1.0e-9)
    assert g == pytest.approx(20.0, abs=0.002)


@pytest.mark.parametrize("per", [16, 25, 50])
def test_wake_gain_exact_at_the_benchs_step(per):
    # the wake-up bench steps at T/16 of its tone: the per-cycle fit reads the tone's gain
    # exactly there (a resampling by straight lines read 0.046 dB low, a factor of 2 in
    # amplitude 6 dB), and the wake-up time as at a fine step
    f, t_en, tau = 1.79e9, 50e-9, 20e-9
    t = np.arange(0, t_en + 810e-9, 1 / f / per)
    a = np.where(t > t_en, 10e-3 * (1 - np.exp(-(t - t_en) / tau)), 0.0)
    v = a * np.sin(2 * math.pi * f * (t - t_en)) + 0.3e-3
    t_w, g = m.wake(t, v, f, t_en, amp_avail=1e-3)
    assert g == pytest.approx(20.0, abs=0.002)
    assert t_w == pytest.approx(-tau * math.log(1 - 10 ** (-1 / 20)), abs=1.0e-9)


def test_cycle_envelope_needs_samples_in_each_period():
    t = np.arange(0, 100e-9, 1 / F / 5)
    with pytest.raises(m.MeasureError):
        m.cycle_envelope(t, np.sin(2 * math.pi * F * t), F, 0, 90e-9)


def test_wake_overshoot_from_above():
    t_en, tau = 0.0, 30e-9
    t = grid(800e-9)
    a = 10e-3 * (1 + 0.5 * np.exp(-t / tau))
    v = a * np.sin(2 * math.pi * F * t)
    t_w, _ = m.wake(t, v, F, t_en, amp_avail=1e-3)
    expect = tau * math.log(0.5 / (10 ** (1 / 20) - 1))  # 1.41 tau
    assert t_w == pytest.approx(expect, abs=1.0e-9)


def test_ring_mv():
    t = grid(300e-9)
    v = np.where(t > 200e-9, 3e-3, 0.0) * np.sin(2 * math.pi * F * t)
    assert m.ring_mv(t, v, 150e-9, 190e-9) == pytest.approx(0.0, abs=1e-9)
    assert m.ring_mv(t, v, 210e-9, 250e-9) == pytest.approx(3.0, rel=3e-3)


@pytest.mark.parametrize("tau", [5e-9, 12e-9])
def test_decay_known(tau):
    t_from = 20e-9
    t = grid(100e-9)
    floor = 1e-7 * np.sin(2 * math.pi * 3.1e9 * t)
    ring = np.where(t >= t_from, 10e-3 * np.exp(-(t - t_from) / tau), 0.0)
    v = floor + ring * np.sin(2 * math.pi * F * t)
    x = m.decay_db(t, v, F, t_from, (2e-9, 15e-9))
    assert x == pytest.approx(20 * math.log10(math.e) * 40e-9 / tau, rel=0.02)


def test_decay_growing_is_negative():
    t_from = 20e-9
    t = grid(60e-9)
    ring = np.where(t >= t_from, 1e-3 * np.exp((t - t_from) / 20e-9), 0.0)
    v = 1e-8 * np.sin(2 * math.pi * 3.1e9 * t) + ring * np.sin(2 * math.pi * F * t)
    assert m.decay_db(t, v, F, t_from, (2e-9, 15e-9)) == pytest.approx(-17.37, rel=0.02)


def test_decay_no_ring_fails():
    t = grid(60e-9)
    v = 1e-6 * np.sin(2 * math.pi * F * t)  # never 100x above its own floor
    assert m.decay_db(t, v, F, 20e-9, (2e-9, 15e-9)) == m.NO_FIGURE


@pytest.mark.parametrize("lo,hi", [(0.3, 0.2), (0.2, 0.3)])
def test_selectivity_worse_side_both_orders(lo, hi):
    t = grid(100e-9)
    v = (np.sin(2 * math.pi * 2.0e9 * t) + lo * np.sin(2 * math.pi * 1.8e9 * t)
         + hi * np.sin(2 * math.pi * 2.2e9 * t))
    s_lo, s_hi, s = m.selectivity(t, v, 2.0e9, 1.8e9, 2.2e9, 0, 100e-9)
    assert s_lo == pytest.approx(-20 * math.log10(lo), abs=0.02)
    assert s_hi == pytest.approx(-20 * math.log10(hi), abs=0.02)
    assert s == pytest.approx(-20 * math.log10(0.3), abs=0.02)


def two_tone_signal(f1, f2, ilo, ihi):
    """Tones of 0.1 at f1 < f2 and third-order products ilo at 2f1-f2, ihi at 2f2-f1."""
    t = np.arange(0, 200e-9 + 1e-12, 1 / f2 / 50)
    v = (0.1 * np.cos(2 * math.pi * f1 * t) + 0.1 * np.cos(2 * math.pi * f2 * t)
         + ilo * np.cos(2 * math.pi * (2 * f1 - f2) * t)
         + ihi * np.cos(2 * math.pi * (2 * f2 - f1) * t))
    return t, v


@pytest.mark.parametrize("ilo,ihi", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_iip3_both_orders(ilo, ihi):
    f1, f2 = 1.995e9, 2.005e9
    t, v = two_tone_signal(f1, f2, ilo, ihi)
    lo, hi, x = m.iip3_dbm(t, v, f1, f2, 0, 200e-9, -40.0)
    assert lo == pytest.approx(-40 + 20 * math.log10(0.1 / ilo) / 2, abs=0.05)
    assert hi == pytest.approx(-40 + 20 * math.log10(0.1 / ihi) / 2, abs=0.05)
    assert x == pytest.approx(-40 + 20 * math.log10(0.1 / 3e-3) / 2, abs=0.05)


def test_block_iip3_of_a_cubic():
    # y = a1*x - a3*x^3 driven by two tones of amplitude A: IIP3 amplitude sqrt(4 a1 / (3 a3))
    f1, f2 = 1.995e9, 2.005e9
    t = np.arange(0, 200e-9 + 1e-12, 1 / f2 / 50)
    a1, a3, amp = 40e-3, 0.5, 1e-3
    x = amp * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
    got = m.block_iip3(t, a1 * x - a3 * x ** 3, f1, f2, 0, 200e-9, amp)
    assert got == pytest.approx(math.sqrt(4 * a1 / (3 * a3)), rel=2e-3)


@pytest.mark.parametrize("ilo,ihi", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_block_iip3_worse_side_both_orders(ilo, ihi):
    f1, f2 = 1.795e9, 1.805e9
    t, v = two_tone_signal(f1, f2, ilo, ihi)
    assert m.block_iip3(t, v, f1, f2, 0, 200e-9, 0.02) == pytest.approx(0.02 * 5.0, rel=2e-3)


def test_cascade_iip3_known():
    # referred: LNA 1 V, core 2 mA / 40 mS = 50 mV, buffer 4 V / (40 mS * 1000 ohm) = 100 mV
    r_lna, r_core, r_buf, r_cas = m.cascade_iip3(1.0, 2e-3, 4.0, 40e-3, 1000.0)
    assert (r_lna, r_core, r_buf) == pytest.approx((1.0, 0.05, 0.1), rel=1e-9)
    assert r_cas == pytest.approx(1 / math.sqrt(1 + 400 + 100), rel=1e-9)
    # three equal referred figures: the cascade lies 4.77 dB under each
    r = m.cascade_iip3(0.1, 4e-3, 4.0, 40e-3, 1000.0)
    assert m.avail_dbm(r[3]) == pytest.approx(m.avail_dbm(0.1) - 10 * math.log10(3), abs=1e-9)
    with pytest.raises(m.MeasureError):
        m.cascade_iip3(1.0, 2e-3, 4.0, 0.0, 1000.0)


def test_avail_dbm():
    # -45 dBm available from 100 ohm: EMF 5.03 mV peak, available voltage 2.515 mV
    assert m.avail_dbm(m.dbm_to_emf(-45) / 2) == pytest.approx(-45.0, abs=1e-9)
    assert m.avail_dbm(2.515e-3) == pytest.approx(-45.0, abs=0.01)
    with pytest.raises(m.MeasureError):
        m.avail_dbm(0.0)


def test_dbm_to_emf():
    # -60 dBm available from 100 ohm: EMF peak 0.894 mV
    assert m.dbm_to_emf(-60) == pytest.approx(0.8944e-3, rel=1e-3)


# ------------------------------------------------------------------ bad input must fail
def test_missing_files_fail(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_meta(str(tmp_path / "none.txt"))
    with pytest.raises(m.MeasureError):
        m.read_wave(str(tmp_path / "none.txt"))


@pytest.mark.parametrize("text", [
    " time v(out_p) v(out_n)\n" + "0 1 2\n" * 3,                       # too short
    " time v(out_p) v(out_n)\n" + "".join(f"{i} 1\n" for i in range(20)),  # a column lost
    " time v(out_p) v(out_n)\n" + "".join(f"{i} 1 x\n" for i in range(20)),  # garbled
    " time v(out_p) v(out_n)\n" + "".join(f"{20 - i} 1 2\n" for i in range(20)),  # time falls
    " time v(out_p) v(out_n)\n" + "".join(f"{i} nan 2\n" for i in range(20)),  # not finite
])
def test_garbled_wave_fails(tmp_path, text):
    p = tmp_path / "w.txt"
    p.write_text(text)
    with pytest.raises(m.MeasureError):
        m.read_wave(str(p))


def test_garbled_meta_fails(tmp_path):
    p = tmp_path / "meta.txt"
    p.write_text("ftarget 2e9\nt_en one\n")
    with pytest.raises(m.MeasureError):
        m.read_meta(str(p))
    p.write_text("ftarget 2e9\n")
    with pytest.raises(m.MeasureError):
        m.need(m.read_meta(str(p)), "t_en")


def test_window_outside_record_fails():
    t = grid(50e-9)
    with pytest.raises(m.MeasureError):
        m.tone_amp(t, np.sin(2 * math.pi * F * t), F, 0, 100e-9)


def test_post_cli_fails_on_empty_dir(tmp_path):
    script = os.path.join(os.path.dirname(__file__), "..", "measure", "sqnmeas.py")
    for kind in ("wakeup", "startup", "decay", "function", "iip3", "iip3_blocks", "safety", "hold"):
        r = subprocess.run([sys.executable, script, kind, str(tmp_path)],
                           capture_output=True, text=True)
        assert r.returncode != 0, kind
        assert " = " not in r.stdout, kind


# ------------------------------------------------------- the worse of two, in both orders
def run_post(kind, d, env=None):
    script = os.path.join(os.path.dirname(__file__), "..", "measure", "sqnmeas.py")
    r = subprocess.run([sys.executable, script, kind, str(d)], capture_output=True, text=True,
                       env=env)
    vals = {}
    for line in r.stdout.splitlines():
        k, v = line.split(" = ")
        vals[k] = float(v)
    return r.returncode, vals


def tank_inverse_gain(g, c, f_res, freqs, k=0.3 - 0.2j):
    """1/H of a parallel tank (conductance g, capacitance c, resonance f_res) behind a
    complex gain k: the supply bench's three points."""
    lind = 1 / ((2 * math.pi * f_res) ** 2 * c)
    return [(g + 1j * 2 * math.pi * f * c + 1 / (1j * 2 * math.pi * f * lind)) / k for f in freqs]


def supply_meta(psr, rej, nexts, skip=(0, 0)):
    """meta_supply.txt as the bench writes it; nexts: per band (g, c, f_res, fc)."""
    lines = []
    for i, band in enumerate(("1g8", "2g0")):
        lines += [f"psr_{band} {psr[i]}", f"q_{band} {4 + i}", f"rej_{band} {rej[i]}"]
        g, c, f_res, fc = nexts[i]
        if not skip[i]:
            for n, y in enumerate(tank_inverse_gain(g, c, f_res, (fc - 1e6, fc, fc + 1e6))):
                lines += [f"next_y{n}_re_{band} {y.real:.9g}", f"next_y{n}_im_{band} {y.imag:.9g}"]
        lines += [f"next_skip_{band} {skip[i]}", f"next_fc_{band} {fc}", f"next_df_{band} 1e+06"]
    return "\n".join(lines) + "\n"


def ring_db(g, c):
    # the envelope of a ring falls as exp(-g t / 2c): dB per 40 ns
    return 20 * math.log10(math.e) * 40e-9 * g / (2 * c)


STABLE = (1.2e-3, 3.5e-12, 1.8e9, 1.81e9)
SLOWER = (0.6e-3, 2.9e-12, 2.0e9, 1.99e9)


@pytest.mark.parametrize("a,b", [(41.0, 35.5), (35.5, 41.0)])
def test_supply_worse_band_both_orders(tmp_path, a, b):
    (tmp_path / "meta_supply.txt").write_text(supply_meta((a, b), (b - 25, a - 25), (STABLE, SLOWER)))
    rc, v = run_post("supply", tmp_path)
    assert rc == 0 and v["psr_db"] == pytest.approx(35.5)
    assert v["trim_rej_db"] == pytest.approx(10.5)


@pytest.mark.parametrize("order", [0, 1])
def test_supply_next_code_decay_from_ac(tmp_path, order):
    # a tank 10 MHz off the points, behind a complex gain: the decay is the ring's, and the
    # worse band is the slower decay, whichever band it is in
    nexts = (STABLE, SLOWER) if order == 0 else (SLOWER, STABLE)
    (tmp_path / "meta_supply.txt").write_text(supply_meta((40, 40), (11, 11), nexts))
    rc, v = run_post("supply", tmp_path)
    assert rc == 0
    bands = ("1g8", "2g0") if order == 0 else ("2g0", "1g8")
    assert v[f"next_ac_decay_{bands[0]}_db"] == pytest.approx(ring_db(*STABLE[:2]), rel=0.02)
    assert v[f"next_ac_decay_{bands[1]}_db"] == pytest.approx(ring_db(*SLOWER[:2]), rel=0.02)
    assert v["next_ac_decay_db"] == pytest.approx(ring_db(*SLOWER[:2]), rel=0.02)


def test_supply_next_code_oscillating_is_negative(tmp_path):
    osc = (-0.067e-3, 3.5e-12, 2.0e9, 2.0e9)
    (tmp_path / "meta_supply.txt").write_text(supply_meta((40, 40), (11, 11), (STABLE, osc)))
    rc, v = run_post("supply", tmp_path)
    assert rc == 0
    assert v["next_ac_decay_db"] == pytest.approx(ring_db(*osc[:2]), rel=0.02)
    assert v["next_ac_decay_db"] < 0


def test_supply_no_code_above_the_trim_fails_the_figure(tmp_path):
    (tmp_path / "meta_supply.txt").write_text(supply_meta((40, 40), (11, 11), (STABLE, STABLE), skip=(1, 0)))
    rc, v = run_post("supply", tmp_path)
    assert rc == 0 and v["next_ac_decay_1g8_db"] == -99 and v["next_ac_decay_db"] == -99


@pytest.mark.parametrize("drop", ["rej_2g0", "next_y1_im_1g8", "next_skip_2g0"])
def test_supply_missing_key_fails(tmp_path, drop):
    text = supply_meta((40, 40), (11, 11), (STABLE, SLOWER))
    text = "".join(l + "\n" for l in text.splitlines() if not l.startswith(drop + " "))
    (tmp_path / "meta_supply.txt").write_text(text)
    rc, v = run_post("supply", tmp_path)
    assert rc != 0 and "next_ac_decay_db" not in v


def test_supply_flat_inverse_gain_fails(tmp_path):
    text = supply_meta((40, 40), (11, 11), (STABLE, SLOWER))
    for n in range(3):
        text = re.sub(rf"next_y{n}_im_2g0 \S+", f"next_y{n}_im_2g0 0.5", text)
        text = re.sub(rf"next_y{n}_re_2g0 \S+", f"next_y{n}_re_2g0 0.1", text)
    (tmp_path / "meta_supply.txt").write_text(text)
    rc, v = run_post("supply", tmp_path)
    assert rc != 0


@pytest.mark.parametrize("lo,hi", [(0.12, 0.31), (0.31, 0.12)])
def test_pd_worse_codes_both_orders(tmp_path, lo, hi):
    (tmp_path / "meta_pd.txt").write_text(f"pd_codes_low {lo}\npd_codes_high {hi}\n")
    rc, v = run_post("pd", tmp_path)
    assert rc == 0 and v["pd_ua"] == pytest.approx(0.31)


def test_pd_current_into_the_supply_fails(tmp_path):
    (tmp_path / "meta_pd.txt").write_text("pd_codes_low -0.5\npd_codes_high 0.1\n")
    rc, v = run_post("pd", tmp_path)
    assert rc != 0 and "pd_ua" not in v


def write_wake(d, band, f, tau, ftone=None):
    # as the bench writes it: stepped at T/16, the tone at ftone (the held step's pre-image of
    # the centre, 1.3 % under it), stopped after a whole number of its periods at t_off
    ft = f * 0.98712 if ftone is None else ftone
    t_en = 50e-9
    t_off = t_en + math.floor(800e-9 * ft) / ft
    t = np.arange(0, 1.0e-6 + DT / 4, 1 / f / 16)
    a = np.where((t > t_en) & (t < t_off), 10e-3 * (1 - np.exp(-(t - t_en) / tau)), 0.0)
    v = a * np.sin(2 * math.pi * ft * (t - t_en))
    np.savetxt(d / f"wake_{band}.txt", np.column_stack([t, v / 2, -v / 2]),
               header="time v(out_p) v(out_n)", comments=" ")
    (d / f"meta_wake_{band}.txt").write_text(
        f"ftarget {f}\nt_en {t_en}\nftone {ft}\nt_off {t_off}\namp_avail 1e-3\ngain_ac_db 20.3\n")


KICK_T0, KICK_PER, KICK_N = 70e-9, 5e-9, 36


def kicked_ring(t, f, alpha, amp=8e-3, phase=1.2, grow_at=None):
    """The kicks' rings as the bench makes them: one every 5 ns from 70 ns, each
    amp e^(-alpha (t - t_k)) sin(w (t - t_k) + phase) from its kick on, summed (5 ns holds whole
    periods at 1.8 and 2.0 GHz, so the sum is one ring with the same decay). With grow_at = k,
    the ring decays at alpha but after kick k, where it grows at -alpha until the next kick."""
    v = np.zeros_like(t)
    for k in range(KICK_N):
        x = t - (KICK_T0 + k * KICK_PER)
        if grow_at is None:
            on = x >= 0
            v[on] += amp * np.exp(-alpha * x[on]) * np.sin(2 * math.pi * f * x[on] + phase)
        else:
            on = (x >= 0) & (x < KICK_PER)
            a = -alpha if k == grow_at else alpha
            v[on] = amp * np.exp(-a * x[on]) * np.sin(2 * math.pi * f * x[on] + phase)
    return v


def write_kick(d, band, f, alpha, vbn_peak=0.95, vbn_final=0.9, drop=None, grow_at=None):
    t = np.arange(0, KICK_T0 + KICK_N * KICK_PER + 1e-12, 1 / f / 16)
    v = kicked_ring(t, f, alpha, grow_at=grow_at)
    vbn = np.where(t < 100e-9, 0.0, vbn_final + (vbn_peak - vbn_final) * np.exp(-(t - 100e-9) / 5e-9))
    np.savetxt(d / f"kick_{band}.txt", np.column_stack([t, 1.8 + v / 2, 1.8 - v / 2, vbn]),
               header="time v(xdut.tp) v(xdut.tn) v(xdut.vbn)", comments=" ")
    meta = {"vbn_final": vbn_final, "ftarget": f, "t_en": 50e-9, "kick_t0": KICK_T0,
            "kick_period": KICK_PER, "kick_n": KICK_N, "kick_width": 3 / f / 16}
    (d / f"meta_kick_{band}.txt").write_text(
        "".join(f"{k} {x}\n" for k, x in meta.items() if k != drop))


def half_db(f, alpha):
    # a ring e^(-alpha t) sin(w t): its half-cycle peaks lie T/2 apart, each e^(-alpha T/2)
    # times the one before
    return -20 * math.log10(math.e) * alpha / (2 * f)


@pytest.mark.parametrize("alpha", [4e8, 1.5e9])
def test_kick_growth_decaying_ring(alpha):
    # a decaying ring: the second half-cycle peak over the first, e^(-alpha T/2)
    t = np.arange(0, 260e-9, 1 / F / 16)
    tk = KICK_T0 + KICK_PER * np.arange(KICK_N)
    g = m.kick_growth_db(t, kicked_ring(t, F, alpha), tk, 3 / F / 16, KICK_PER)
    assert len(g) == KICK_N
    assert g == pytest.approx(half_db(F, alpha), abs=0.01)


def test_kick_growth_growing_ring():
    # a growing ring: the last complete half-cycle before the next kick over the first; the
    # crossings lie at t_k + (n - 0.382) T/2, so from the pulse's end (3 steps) to the next kick
    # there are 20 crossings, 19 complete half-cycles, the last 18 T/2 after the first
    alpha = -3e8
    t = np.arange(0, 260e-9, 1 / F / 16)
    tk = KICK_T0 + KICK_PER * np.arange(KICK_N)
    g = m.kick_growth_db(t, kicked_ring(t, F, alpha), tk, 3 / F / 16, KICK_PER)
    assert g == pytest.approx(18 * half_db(F, alpha), abs=0.02)
    assert np.all(g > 0)


def test_kick_growth_no_ring_fails():
    t = np.arange(0, 260e-9, 1 / F / 16)
    tk = KICK_T0 + KICK_PER * np.arange(KICK_N)
    with pytest.raises(m.MeasureError):
        m.kick_growth_db(t, 1e-9 * np.sin(2 * math.pi * F * t), tk, 3 / F / 16, KICK_PER)
    with pytest.raises(m.MeasureError):  # kicks past the record's end
        m.kick_growth_db(t[t < 150e-9], kicked_ring(t[t < 150e-9], F, 4e8), tk, 3 / F / 16, KICK_PER)


@pytest.mark.parametrize("tau1,tau2", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_wakeup_worse_band_both_orders(tmp_path, tau1, tau2):
    write_wake(tmp_path, "1g8", 1.8e9, tau1)
    write_wake(tmp_path, "2g0", 2.0e9, tau2)
    # the kicks: one band's rings all decay, the other's grows after its eighth kick (55 ns
    # after the edge); vbn overshoots 50 or 120 mV
    g1, g2 = (None, 7) if tau1 < tau2 else (7, None)
    write_kick(tmp_path, "1g8", 1.8e9, 4e8, vbn_peak=0.95 if tau1 < tau2 else 1.02, grow_at=g1)
    write_kick(tmp_path, "2g0", 2.0e9, 4e8, vbn_peak=1.02 if tau1 < tau2 else 0.95, grow_at=g2)
    rc, v = run_post("wakeup", tmp_path)
    assert rc == 0
    assert v["wake_ns"] == pytest.approx(-40 * math.log(1 - 10 ** (-1 / 20)), abs=1.0)
    assert v["start_err_db"] == pytest.approx(0.3, abs=0.002)
    assert v["ring_mv"] < 1e-6
    grow_band, f_grow = ("2g0", 2.0e9) if tau1 < tau2 else ("1g8", 1.8e9)
    assert v["kick_growth_db"] == v[f"kick_growth_{grow_band}_db"] > 1.0
    assert v["kick_growth_db"] == pytest.approx(
        max(v["kick_growth_1g8_db"], v["kick_growth_2g0_db"]))
    assert v[f"kick_worst_{grow_band}_ns"] == pytest.approx(55, abs=1e-6)
    # from the pulse's end to the next kick: 19 complete half-cycles at 2.0 GHz, 17 at 1.8 GHz
    n = 18 if grow_band == "2g0" else 16
    assert v["kick_growth_db"] == pytest.approx(n * half_db(f_grow, -4e8), abs=0.05)
    assert v["vbn_overshoot_mv"] == pytest.approx(120, abs=0.5)
    assert min(v["vbn_overshoot_1g8_mv"], v["vbn_overshoot_2g0_mv"]) == pytest.approx(50, abs=0.5)


@pytest.mark.parametrize("drop", ["vbn_final", "kick_period", "kick_n", "file", "column"])
def test_wakeup_kick_record_missing_fails(tmp_path, drop):
    for band, f in (("1g8", 1.8e9), ("2g0", 2.0e9)):
        write_wake(tmp_path, band, f, 20e-9)
        write_kick(tmp_path, band, f, 4e8, drop=drop)
    if drop == "file":
        (tmp_path / "kick_2g0.txt").unlink()
    if drop == "column":
        p = tmp_path / "kick_2g0.txt"
        p.write_text(p.read_text().replace("v(xdut.vbn)", "v(xdut.vb)", 1))
    rc, v = run_post("wakeup", tmp_path)
    assert rc != 0 and "kick_growth_db" not in v


@pytest.mark.parametrize("ftone", [None, 2.1e9, 1.5e9])
def test_wakeup_tone_off_the_centres_image_fails(tmp_path, ftone):
    # no ftone in the meta, or one that no held step maps onto the centre, must fail
    write_wake(tmp_path, "1g8", 1.8e9, 20e-9)
    write_wake(tmp_path, "2g0", 2.0e9, 20e-9, ftone=ftone)
    write_kick(tmp_path, "1g8", 1.8e9, 4e8)
    write_kick(tmp_path, "2g0", 2.0e9, 4e8)
    if ftone is None:
        p = tmp_path / "meta_wake_2g0.txt"
        p.write_text("".join(l for l in p.read_text().splitlines(True) if not l.startswith("ftone")))
    rc, v = run_post("wakeup", tmp_path)
    assert rc != 0 and "wake_ns" not in v


def write_func(d, band, f, lo, hi, warp=1.0):
    # as the bench writes it: each source at its frequency times warp (its pre-image under the
    # held step; 0.998 to 0.997 at T/40), off the window's 10 MHz bins
    fw, fl, fh = f * warp, (f - 200e6) * warp, (f + 200e6) * warp
    t = np.arange(0, 450e-9 + 1e-12, 1 / (f + 200e6) / 40)
    v = (np.sin(2 * math.pi * fw * t + 0.3) + lo * np.sin(2 * math.pi * fl * t + 1.1)
         + hi * np.sin(2 * math.pi * fh * t + 2.0))
    np.savetxt(d / f"func_{band}.txt", np.column_stack([t, v / 2, -v / 2]),
               header="time v(out_p) v(out_n)", comments=" ")
    (d / f"meta_func_{band}.txt").write_text(
        f"ftarget {f}\nftone {fw!r}\nftone_lo {fl!r}\nftone_hi {fh!r}\n"
        "t_meas0 350e-9\nt_meas1 450e-9\nac_rej_lo 10\nac_rej_hi 10\n")


def test_tones_off_their_bins_read_exactly():
    # pre-warped sources sit 0.25 % under the window's bins: a one-bin Fourier sum reads the
    # blockers up to 0.2 dB wrong there, the fit exactly
    f, warp = 2.0e9, 0.9975
    t = np.arange(350e-9, 450e-9 + 1e-13, 1 / 2.2e9 / 40)
    v = (np.sin(2 * math.pi * f * warp * t) + 0.3 * np.sin(2 * math.pi * 1.8e9 * warp * t + 1)
         + 0.1 * np.sin(2 * math.pi * 2.2e9 * warp * t + 2) + 0.05)
    a = m.tones_lsq(t, v, (f * warp, 1.8e9 * warp, 2.2e9 * warp), 350e-9, 450e-9)
    assert a == pytest.approx([1.0, 0.3, 0.1], rel=1e-6)


def test_function_post_fails_without_source_frequencies(tmp_path):
    write_func(tmp_path, "1g8", 1.8e9, 0.2, 0.1)
    write_func(tmp_path, "2g0", 2.0e9, 0.2, 0.1)
    p = tmp_path / "meta_func_2g0.txt"
    p.write_text("".join(l for l in p.read_text().splitlines(True) if not l.startswith("ftone_hi")))
    rc, v = run_post("function", tmp_path)
    assert rc != 0 and "selectivity_db" not in v


@pytest.mark.parametrize("first", ["1g8", "2g0"])
def test_function_worse_band_both_orders(tmp_path, first):
    bad, good = (0.3, 0.25), (0.2, 0.1)
    write_func(tmp_path, "1g8", 1.8e9, *(bad if first == "1g8" else good), warp=0.998)
    write_func(tmp_path, "2g0", 2.0e9, *(good if first == "1g8" else bad), warp=0.9975)
    rc, v = run_post("function", tmp_path)
    assert rc == 0
    assert v["selectivity_db"] == pytest.approx(-20 * math.log10(0.3), abs=0.03)
    # shortfall against the AC rejection (10 dB in the metas): the bad band's low side,
    # 10 - 10.46 dB, is the largest (least negative)
    assert v["sel_short_db"] == pytest.approx(10 + 20 * math.log10(0.3), abs=0.03)


def save_ring(path, f, rate, t_end):
    """A ring at f from 10 ns on, growing (rate > 0) or dying (rate < 0) at rate nepers per s,
    stepped at T/50, written as the benches write their output pair."""
    t = np.arange(0, t_end + 1e-12, 1 / f / 50)
    a = np.where(t > 10e-9, 1e-3 * np.exp(rate * (t - 10e-9)), 0.0)
    v = a * np.sin(2 * math.pi * f * t)
    np.savetxt(path, np.column_stack([t, v / 2, -v / 2]), header="time v(out_p) v(out_n)", comments=" ")


def write_ring(d, k, f, rate, tune, q):
    save_ring(d / f"safety_{k}.txt", f, rate, 80e-9)
    (d / f"meta_safety_{k}.txt").write_text(
        f"ftarget {f}\nt_from 12e-9\nfloor0 1e-9\nfloor1 4.5e-9\ntune {tune}\nq {q}\n")


def test_safety_rings_known_and_signed(tmp_path):
    # 2.5e7 /s over 40 ns is 1 neper: 8.686 dB per 40 ns
    write_ring(tmp_path, 1, 1.8e9, -2.5e7, 6, 5)
    write_ring(tmp_path, 2, 1.8e9, +2.5e7, 6, 6)
    write_ring(tmp_path, 3, 2.0e9, -5.0e7, 3, 4)
    write_ring(tmp_path, 4, 2.0e9, +1.25e7, 3, 5)
    rc, v = run_post("safety", tmp_path)
    assert rc == 0
    assert v["case1_t6_q5_decay_db"] == pytest.approx(8.686, rel=0.02)
    assert v["case2_t6_q6_decay_db"] == pytest.approx(-8.686, rel=0.02)
    assert v["case3_t3_q4_decay_db"] == pytest.approx(17.37, rel=0.02)
    assert v["case4_t3_q5_decay_db"] == pytest.approx(-4.343, rel=0.02)
    (tmp_path / "safety_4.txt").unlink()
    rc, v = run_post("safety", tmp_path)
    assert rc != 0


def write_iip3b(d, band, f, p_macro):
    """One band of tb_iip3_blocks: va 2.5 mV; LNA output 40 mS * va with products 90 dB under
    (IIP3 = va * 10^(90/40)); core 0.1 mA in, 1000 ohm, products 30 dB under; buffer 0.1 V in,
    gain 0.8, products 60 dB under; the macro's products set for an IIP3 of p_macro dBm."""
    f1, f2 = f - 5e6, f + 5e6
    t = np.linspace(0, 250e-9, 25001)

    def two(a, rel_db):
        im = a * 10 ** (-rel_db / 20)
        return (a * (np.cos(2 * math.pi * f1 * t) + np.cos(2 * math.pi * f2 * t))
                + im * (np.cos(2 * math.pi * (2 * f1 - f2) * t)
                        + np.cos(2 * math.pi * (2 * f2 - f1) * t)))
    out = two(0.08, 2 * (p_macro + 45))
    lna = two(40e-3 * 2.5e-3, 90)
    core = two(0.1, 30)
    buf = two(0.08, 60)
    np.savetxt(d / f"iip3b_{band}.txt",
               np.column_stack([t, out / 2, -out / 2, lna, -lna, core / 2, -core / 2,
                                buf / 2, -buf / 2]),
               header="time v(out_p) v(out_n) i(vmlp) i(vmln) v(xc.tp) v(xc.tn) v(bo_p) v(bo_n)",
               comments=" ")
    (d / f"meta_iip3b_{band}.txt").write_text(
        f"ftarget {f}\nt_meas0 50e-9\nt_meas1 250e-9\npin_dbm -45\nva 2.5e-3\nic 0.1e-3\n"
        f"vbuf 0.1\ng1 40e-3\ng2 1000\ng3 0.8\nstandin_r 700\nstandin_c 2.75e-12\n"
        f"match_db 0.01\n")


@pytest.mark.parametrize("p1,p2", [(-31.0, -33.0), (-33.0, -31.0)])
def test_iip3_blocks_post_both_orders(tmp_path, p1, p2):
    write_iip3b(tmp_path, "1g8", 1.8e9, p1)
    write_iip3b(tmp_path, "2g0", 2.0e9, p2)
    rc, v = run_post("iip3_blocks", tmp_path)
    assert rc == 0
    lna = m.avail_dbm(2.5e-3 * 10 ** (90 / 40))
    core = m.avail_dbm(0.1e-3 * 10 ** (30 / 40) / 40e-3)
    buf = m.avail_dbm(0.1 * 10 ** (60 / 40) / (40e-3 * 1000))
    cas = -10 * math.log10(sum(10 ** (-x / 10) for x in (lna, core, buf)))
    for band in ("1g8", "2g0"):
        assert v[f"iip3_lna_dbm_{band}"] == pytest.approx(lna, abs=0.02)
        assert v[f"iip3_core_dbm_{band}"] == pytest.approx(core, abs=0.02)
        assert v[f"iip3_buf_dbm_{band}"] == pytest.approx(buf, abs=0.02)
        assert v[f"iip3_cascade_dbm_{band}"] == pytest.approx(cas, abs=0.02)
        assert v[f"iip3_core_ma_{band}"] == pytest.approx(0.1 * 10 ** (30 / 40), rel=1e-3)
        assert v[f"g3_db_{band}"] == pytest.approx(20 * math.log10(0.8), abs=1e-6)
    assert v["iip3_macro_dbm_1g8"] == pytest.approx(p1, abs=0.02)
    assert v["iip3_macro_dbm_2g0"] == pytest.approx(p2, abs=0.02)
    assert v["iip3_macro_dbm"] == pytest.approx(-33.0, abs=0.02)
    assert v["iip3_core_dbm"] == pytest.approx(core, abs=0.02)


def test_iip3_blocks_post_missing_column_fails(tmp_path):
    write_iip3b(tmp_path, "1g8", 1.8e9, -31.0)
    write_iip3b(tmp_path, "2g0", 2.0e9, -31.0)
    p = tmp_path / "iip3b_2g0.txt"
    lines = p.read_text().splitlines()
    p.write_text("\n".join([lines[0].replace("v(xc.tp)", "v(xc.tq)")] + lines[1:]) + "\n")
    rc, v = run_post("iip3_blocks", tmp_path)
    assert rc != 0


# ------------------------------------------------------- the hold bench (trim at 27 C, judge hot or cold)
def write_hold(d, band, f, rej_lo, rej_hi, peak, rate, judge=-40.0, trim=27.0):
    """One band as benches/lib/hold1.sp writes it: the ring of q + 1 (from 10 ns on, fitted
    from 12 ns) at rate nepers per s (negative: dying), and the figures at the judging
    temperature."""
    save_ring(d / f"hold_{band}.txt", f, rate, 60e-9)
    (d / f"meta_hold_{band}.txt").write_text(
        f"ftarget {f}\ntemp_trim {trim}\ntemp_judge {judge}\nword 14\nq 8\nrej_lo_27 10.4\n"
        f"rej_hi_27 10.9\npeak_err_27 3.0\ngain 28.0\nrej_lo {rej_lo}\nrej_hi {rej_hi}\n"
        f"peak_err {peak}\nt_from 12e-9\nfloor0 1e-9\nfloor1 4.5e-9\nskip 0\n")


def run_hold(d, temp="-40"):
    """The hold post with the corner's temperature temp in $SIGNOFF_TEMP (None: unset)."""
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return run_post("hold", d, env)


@pytest.mark.parametrize("first", [True, False])
def test_hold_worse_band_both_orders(tmp_path, first):
    # 2.5e7 /s over 40 ns is one neper, 8.686 dB; the worse band is taken for each figure:
    # band A has the lower rejection (its high side), band B the larger peak error and the
    # slower decay, so each worst comes from a different side or band
    a = (1.8e9, 9.8, 11.2, 5.0, -5.0e7)
    b = (2.0e9, 10.6, 10.3, 18.0, -2.5e7)
    bands = (a, b) if first else (b, a)
    for band, (f, lo, hi, p, rate) in zip(("1g8", "2g0"), bands):
        write_hold(tmp_path, band, f, lo, hi, p, rate)
    rc, v = run_hold(tmp_path)
    assert rc == 0
    assert v["hold_rej_db"] == pytest.approx(9.8)
    assert v["hold_peak_mhz"] == pytest.approx(18.0)
    assert v["hold_decay_db"] == pytest.approx(8.686, rel=0.02)


def test_hold_growing_ring_is_negative(tmp_path):
    write_hold(tmp_path, "1g8", 1.8e9, 10.5, 10.6, 3.0, +2.5e7)
    write_hold(tmp_path, "2g0", 2.0e9, 10.5, 10.6, 3.0, -5.0e7)
    rc, v = run_hold(tmp_path)
    assert rc == 0 and v["hold_decay_db"] == pytest.approx(-8.686, rel=0.02)


@pytest.mark.parametrize("judge,trim,env", [(85.0, 27.0, "-40"), (-40.0, -40.0, "-40"),
                                            (-40.0, 27.0, None), (-40.0, 27.0, "cold")])
def test_hold_wrong_temperatures_fail(tmp_path, judge, trim, env):
    # judged at another temperature than the corner's, trimmed elsewhere than at 27 C, or no
    # corner temperature to hold it to: no figure
    write_hold(tmp_path, "1g8", 1.8e9, 10.5, 10.6, 3.0, -5.0e7)
    write_hold(tmp_path, "2g0", 2.0e9, 10.5, 10.6, 3.0, -5.0e7, judge=judge, trim=trim)
    rc, v = run_hold(tmp_path, env)
    assert rc != 0 and "hold_rej_db" not in v


def test_hold_missing_ring_fails(tmp_path):
    write_hold(tmp_path, "1g8", 1.8e9, 10.5, 10.6, 3.0, -5.0e7)
    write_hold(tmp_path, "2g0", 2.0e9, 10.5, 10.6, 3.0, -5.0e7)
    (tmp_path / "hold_2g0.txt").unlink()
    rc, v = run_hold(tmp_path)
    assert rc != 0 and "hold_decay_db" not in v
