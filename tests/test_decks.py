"""The bench includes (trim, NF) and the transient measures run in ngspice on ideal
stand-ins of the macro (tests/cases/), each against its closed form. A missing ngspice
fails these tests: a check that can't run never passes."""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import sqnmeas as m  # noqa: E402

# the stand-in's values (tests/cases/standin_susqen.spice)
L, R, CFIX, GUNIT, GM = 2.2e-9, 210.0, 2.53e-12, 0.25e-3, 40e-3
TRIM_GUARD_DB = 0.2  # the trim's guard over 10 dB (benches/lib/trim.sp)
CUNITS = (0.05e-12, 0.1e-12, 0.2e-12, 0.4e-12, 0.8e-12)  # ftune0, ftune1, tune0, tune1, tune2


def run_deck(tmp_path, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check cannot run")
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    r = subprocess.run(["ngspice", "-b", os.path.join(ROOT, deck)], cwd=tmp_path, capture_output=True,
                       text=True, timeout=600)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    assert "rror" not in r.stdout, r.stdout[-2000:]
    return r.stdout


def figures(out):
    vals = {}
    for line in out.splitlines():
        if " = " in line:
            k, v = line.split(" = ", 1)
            try:
                vals[k.strip()] = float(v.split()[0])
            except ValueError:
                pass
    return vals


def standin_c(word):
    return CFIX + sum(cu for i, cu in enumerate(CUNITS) if word >> i & 1)


def standin_gain_db(f, word, q):
    c = standin_c(word)
    w = 2 * math.pi * np.asarray(f)
    y = 1 / (1j * w * L) + 1j * w * c + 1 / R - 2 * GUNIT * q
    return 20 * np.log10(0.5 * GM * np.abs(1 / y))


def expected_trim(ftarget):
    """The trim's rule applied to the closed form."""
    grid = 1.4e9 + 2e6 * np.arange(501)
    dense = np.linspace(1.4e9, 2.4e9, 200001)
    it = int(round((ftarget - 1.4e9) / 2e6))

    def fpk(word, q):
        return dense[np.argmax(standin_gain_db(dense, word, q))]

    def pick(q):
        # the coarse words first, then the words about the nearest; the first measured wins a tie
        coarse = min(range(0, 32, 4), key=lambda w: abs(fpk(w, q) - ftarget))
        near = [w for w in (coarse - 3, coarse - 2, coarse - 1, coarse + 1, coarse + 2, coarse + 3)
                if 0 <= w <= 31]
        return min([coarse] + near, key=lambda w: abs(fpk(w, q) - ftarget))

    def rej(tune, q):
        g = standin_gain_db(grid, tune, q)
        return g[it] - g[it - 100], g[it] - g[it + 100]

    def qsearch(tune):
        for q in range(16):
            if min(rej(tune, q)) >= 10 + TRIM_GUARD_DB:
                return q
        raise AssertionError("the stand-in was built to meet")

    tune = pick(0)
    q = qsearch(tune)
    t2 = pick(q)
    if t2 != tune:
        tune, q = t2, qsearch(t2)
    g = standin_gain_db(grid, tune, q)
    lo, hi = rej(tune, q)
    return tune, q, fpk(tune, q), g[it], lo, hi


# 1.9 GHz lies between two coarse words: the nearest coarse word is 12 (1918 MHz), the trim
# must take word 13 (1903 MHz); at 2.0 and 1.82 GHz the code below the trimmed q gives 10.16
# and 10.06 dB, inside the guard
# and the walk's ends: the bottom word (1.66 GHz), the top word (2.13 GHz), words just past a
# coarse word on either side (1.87, 1.99 GHz)
@pytest.mark.parametrize("ftarget", [1.8e9, 2.0e9, 1.9e9, 1.82e9, 1.66e9, 2.13e9, 1.87e9, 1.99e9])
@pytest.mark.parametrize("full", [0, 1])
def test_trim_on_standin(tmp_path, ftarget, full):
    deck = open(os.path.join(ROOT, "tests/cases/trim_standin.sp")).read()
    deck = deck.replace("let ftarget = 2.0e9", f"let ftarget = {ftarget:.6g}")
    deck = deck.replace("let tr_full = 1", f"let tr_full = {full}")
    p = tmp_path / "trim.sp"
    p.write_text(deck)
    out = run_deck(tmp_path, str(p))
    got = figures(out)
    tune, q, fpk, g0, lo, hi = expected_trim(ftarget)
    assert got["tune_word"] == tune
    assert got["tune_code"] == tune // 4
    assert got["ftune_code"] == tune % 4
    assert got["q_code"] == q
    assert got["fpk"] == pytest.approx(fpk, abs=0.5e6)
    assert got["gdb0"] == pytest.approx(g0, abs=0.01)
    assert got["rlo"] == pytest.approx(lo, abs=0.01)
    assert got["rhi"] == pytest.approx(hi, abs=0.01)


@pytest.mark.parametrize("rload,expect", [(100, 1 + 300.15 / 290), (400, 1 + 300.15 / 290 / 4)])
def test_nf_on_resistive_standin(tmp_path, rload, expect):
    text = open(os.path.join(ROOT, "tests/cases/standin_resistive.spice")).read()
    (tmp_path / "sr.spice").write_text(text.replace("rload=100", f"rload={rload}"))
    deck = open(os.path.join(ROOT, "tests/cases/nf_standin.sp")).read()
    deck = deck.replace("tests/cases/standin_resistive.spice", str(tmp_path / "sr.spice"))
    (tmp_path / "nf.sp").write_text(deck)
    got = figures(run_deck(tmp_path, str(tmp_path / "nf.sp")))
    assert got["nf_db"] == pytest.approx(10 * math.log10(expect), abs=0.01)


def ring(tmp_path, qcode):
    deck = open(os.path.join(ROOT, "tests/cases/ring_standin.sp")).read()
    deck = deck.replace("qcode=6", f"qcode={qcode}")
    (tmp_path / "ring.sp").write_text(deck)
    run_deck(tmp_path, str(tmp_path / "ring.sp"))
    w = m.read_wave(str(tmp_path / "ring.txt"))
    t, v = w["time"], m.diff_out(w)
    f = 1.9e9
    t_from = 5e-9 + 19 / f + 2e-9
    return m.decay_db(t, v, f, t_from, (1e-9, 4.5e-9)), m.ring_mv(t, v, 150e-9, 200e-9)


def test_stable_code_decays_at_closed_form(tmp_path):
    decay, r = ring(tmp_path, 6)
    g = 1 / R - 2 * GUNIT * 6
    tau = 2 * CFIX / g
    assert decay == pytest.approx(20 * math.log10(math.e) * 40e-9 / tau, rel=0.03)
    assert r < 1e-3  # decayed: microvolts at most


def test_planted_oscillating_code_is_caught(tmp_path):
    # q = 15 puts -2*15*0.25 mS = -7.5 mS on each side against +4.76 mS of loss: it oscillates
    decay, r = ring(tmp_path, 15)
    assert decay < 1.0  # the stability row (next_decay_db >= 1 dB) fails
    assert r > 1.0  # the ring row (ring_mv <= 1 mV) fails


def bench_on_standin(tmp_path, bench, vlim=None, gunit=None):
    """Run benches/BENCH.sp with the ideal stand-in in place of the macro's files; the
    stand-in's soft limit vlim made large makes it linear."""
    text = open(os.path.join(ROOT, "tests/cases/standin_susqen.spice")).read()
    if vlim is not None:
        text = text.replace("vlim=0.05", f"vlim={vlim}")
    if gunit is not None:
        text = text.replace("gunit=0.25m", f"gunit={gunit}")
    (tmp_path / "standin.spice").write_text(text)
    deck = open(os.path.join(ROOT, f"benches/{bench}.sp")).read()
    deck = deck.replace(".include spice/sqn_coil.spice", ".param vdd=1.8")
    deck = deck.replace(".include spice/sqn_core.spice", "")
    deck = deck.replace(".include spice/susqen.spice", f".include {tmp_path / 'standin.spice'}")
    (tmp_path / f"{bench}.sp").write_text(deck)
    run_deck(tmp_path, str(tmp_path / f"{bench}.sp"))
    r = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "sqnmeas.py"), bench,
                        str(tmp_path)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def test_function_bench_on_linear_standin_equals_ac(tmp_path):
    # linear: the spectrum's selectivity equals the AC rejection at the same codes; the sources
    # are pre-warped for the held step, so no warping is left (0.0002 dB here, where T/100 with
    # the tones on their frequencies left 0.05 dB and T/50 0.21 dB)
    got = bench_on_standin(tmp_path, "function", vlim=10)
    for band in ("1g8", "2g0"):
        assert got[f"sel_lo_{band}_db"] == pytest.approx(got[f"ac_rej_lo_{band}_db"], abs=0.01)
        assert got[f"sel_hi_{band}_db"] == pytest.approx(got[f"ac_rej_hi_{band}_db"], abs=0.01)
    assert abs(got["sel_short_db"]) < 0.01
    # the worse of the four from the closed form (the 1.8 GHz band's high side here)
    worst = min(min(g[1] - g[0], g[1] - g[2]) for g in (
        standin_gain_db(np.array([1.6e9, 1.8e9, 2.0e9]), *expected_trim(1.8e9)[:2]),
        standin_gain_db(np.array([1.8e9, 2.0e9, 2.2e9]), *expected_trim(2.0e9)[:2])))
    assert got["selectivity_db"] == pytest.approx(worst, abs=0.08)


def test_wakeup_bench_on_linear_standin(tmp_path):
    # the stand-in's LNA follows en through 1 kohm x 20 pF (tau 20 ns); its tank's envelope
    # time constant is 2C/G; the envelope is the two-pole step 1 - (t1 e^-t/t1 - t2 e^-t/t2)/(t1 - t2)
    got = bench_on_standin(tmp_path, "wakeup", vlim=10)
    t1 = 20e-9
    expect = []
    for ftarget in (1.8e9, 2.0e9):
        tune, q = expected_trim(ftarget)[:2]
        c = standin_c(tune)
        t2 = 2 * c / (1 / R - 2 * GUNIT * q)
        t = np.linspace(0, 300e-9, 300001)
        env = 1 - (t1 * np.exp(-t / t1) - t2 * np.exp(-t / t2)) / (t1 - t2)
        expect.append(t[np.nonzero(env < 10 ** (-1 / 20))[0][-1]])
    assert got["wake_1g8_ns"] == pytest.approx(expect[0] * 1e9, abs=1.0)
    assert got["wake_2g0_ns"] == pytest.approx(expect[1] * 1e9, abs=1.0)
    assert got["wake_ns"] == pytest.approx(max(expect) * 1e9, abs=1.0)
    # the wake-up bench steps at T/16 with its tone put where the trapezoidal rule's warping
    # maps it onto the centre: the transient's gain equals AC's (5e-5 dB at T/25; the plan's
    # T/50 with the tone at the centre left 0.17 dB, and T/25 so would leave about 0.7 dB on
    # this stand-in's flank); a gain taken from the wrong reference would be off by decibels
    assert 0 <= got["start_err_db"] < 0.01
    assert got["ring_mv"] < 1e-3
    # the kicks: each ring of the linear stand-in decays by the same ratio every half-cycle,
    # that of its discrete poles (the trapezoidal rule at the held step T/16 maps s onto
    # z = (1 + s h/2)/(1 - s h/2)): |z| to the power pi/arg z
    for ftarget, band in ((1.8e9, "1g8"), (2.0e9, "2g0")):
        tune, q = expected_trim(ftarget)[:2]
        c = standin_c(tune)
        g = 1 / R - 2 * GUNIT * q
        h = math.floor(1e16 / ftarget / 16) * 1e-16
        s = -g / (2 * c) + 1j * math.sqrt(1 / (L * c) - (g / (2 * c)) ** 2)
        z = (1 + s * h / 2) / (1 - s * h / 2)
        want = 20 * math.log10(abs(z)) * math.pi / np.angle(z)
        assert -2.0 < want < -0.3
        assert got[f"kick_growth_{band}_db"] == pytest.approx(want, abs=0.02)
        # vbn: half of en (tau 20 ns) through 1 ns, still short of its final value at the
        # record's end, 200 ns after the edge
        short = 0.9e3 * (20 * math.exp(-200 / 20) - math.exp(-200)) / 19
        assert got[f"vbn_overshoot_{band}_mv"] == pytest.approx(-short, abs=0.05)


def channels_on_standin(tmp_path, targets):
    text = open(os.path.join(ROOT, "tests/cases/standin_susqen.spice")).read()
    (tmp_path / "standin.spice").write_text(text)
    deck = open(os.path.join(ROOT, "benches/channels.sp")).read()
    deck = deck.replace(".include spice/sqn_coil.spice", ".param vdd=1.8")
    deck = deck.replace(".include spice/sqn_core.spice", "")
    deck = deck.replace(".include spice/susqen.spice", f".include {tmp_path / 'standin.spice'}")
    for old, new in zip(("1.85e9", "1.90e9", "1.95e9"), targets):
        deck = deck.replace(f"let ftarget = {old}", f"let ftarget = {new:.6g}")
    (tmp_path / "channels.sp").write_text(deck)
    return figures(run_deck(tmp_path, str(tmp_path / "channels.sp")))


# the worst of the three channels is picked in every order of the centres
@pytest.mark.parametrize("targets", [(1.85e9, 1.90e9, 1.95e9), (1.95e9, 1.85e9, 1.90e9)])
def test_channels_on_standin(tmp_path, targets):
    got = channels_on_standin(tmp_path, targets)
    errs, rejs = [], []
    for ftarget in targets:
        tune, q, fpk, g0, lo, hi = expected_trim(ftarget)
        key = f"{ftarget / 1e6:.0f}"
        assert got[f"word_{key}"] == tune
        assert got[f"q_{key}"] == q
        assert got[f"peak_err_{key}_mhz"] == pytest.approx(abs(fpk - ftarget) / 1e6, abs=0.5)
        assert got[f"rej_lo_{key}_db"] == pytest.approx(lo, abs=0.01)
        assert got[f"rej_hi_{key}_db"] == pytest.approx(hi, abs=0.01)
        errs.append(abs(fpk - ftarget) / 1e6)
        rejs.append(min(lo, hi))
    assert got["channel_peak_mhz"] == pytest.approx(max(errs), abs=0.5)
    assert got["channel_rej_db"] == pytest.approx(min(rejs), abs=0.01)


def standin_ring_db(tune, q, gunit=GUNIT):
    # the envelope of the stand-in's ring falls as exp(-G t / 2C) a side: dB per 40 ns
    g = 1 / R - 2 * gunit * q
    return 20 * math.log10(math.e) * 40e-9 * g / (2 * standin_c(tune))


def test_supply_bench_on_linear_standin(tmp_path):
    # each band's trim, and the code above it against the stand-in's closed form
    got = bench_on_standin(tmp_path, "supply", vlim=10)
    decays = []
    for band, ftarget in (("1g8", 1.8e9), ("2g0", 2.0e9)):
        tune, q, _, _, lo, hi = expected_trim(ftarget)
        assert got[f"trim_q_{band}"] == q
        assert got[f"trim_rej_{band}_db"] == pytest.approx(min(lo, hi), abs=0.01)
        decays.append(standin_ring_db(tune, q + 1))
        assert got[f"next_ac_decay_{band}_db"] == pytest.approx(decays[-1], rel=0.02)
    assert got["next_ac_decay_db"] == pytest.approx(min(decays), rel=0.02)


def test_supply_bench_sees_an_oscillating_next_code(tmp_path):
    # six times the unit conductance: one step past the trim crosses the tank's loss, so the
    # code above it has a negative net conductance, which AC shows only in its phase (the
    # words do not depend on the conductance: the stand-in's peak is its LC resonance)
    got = bench_on_standin(tmp_path, "supply", vlim=10, gunit="1.5m")
    for band, ftarget in (("1g8", 1.8e9), ("2g0", 2.0e9)):
        tune = expected_trim(ftarget)[0]
        expect = standin_ring_db(tune, int(got[f"trim_q_{band}"]) + 1, gunit=1.5e-3)
        assert expect < 0
        assert got[f"next_ac_decay_{band}_db"] == pytest.approx(expect, rel=0.02)
