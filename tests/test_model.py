"""The model (model/susqen_model.py), its block runs (model/blockruns.py) and its bench's
agreement figure (model/bench.py), each against a stand-in with a closed-form answer:
- the equations on block data made here from an ideal tank (coil L, a conductance, a bank of
  capacitors over the 32 tune words, a pair of -g per Q code run at one reference word, an
  ideal LNA and buffer): gain, peak, loaded Q, loop gain, oscillation code, NF, supply
  coupling, S11, to within a few hundredths of a dB (a factor of 2 anywhere moves a figure by
  3 or 6 dB);
- the trim's rule: rejections unequal in both orders (the worse side must decide), the word
  search (coarse words, then the words about the nearest, ties, the ends of the range) and
  the second pass;
- the worse band of the agreement, in both orders; the macro deck's code pins;
- missing and garbled block results, which must fail;
- the block runs' conventions in ngspice, on stand-in cells with closed-form admittances
  (tests/cases/model_standin_cells.spice) and the kit's coil, and the word that the trim
  picks on them between two coarse words.
"""
import copy
import math
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bench  # noqa: E402
import blockruns  # noqa: E402
import susqen_model as sm  # noqa: E402

F = blockruns.FREQ
W = 2 * np.pi * F
K = 1.380649e-23
# the stand-in tank: per unit of differential admittance (i_d = (i_p - i_n)/2 over v_d); DC is
# the coarse unit, a word step is a quarter of it
L, G, C0, DC, GU, GM, A = 2.2e-9, 1.05e-3, 1.2e-12, 0.12e-12, 0.1e-3, 40e-3, 0.8
REF = 16


def cx(a):
    a = np.broadcast_to(np.asarray(a, complex), F.shape)
    return {"re": a.real.tolist(), "im": a.imag.tolist()}


def zero_matrix():
    return {k: cx(0) for k in sm.MATRIX}


def c_word(word):
    return C0 + word * DC / 4


def standin(gm_slope=0.0, s_lna=0.0, s_core=0.0, s_pair=0.0, s_buf=0.0, lna_dr=0.0,
            core_dc=0.0, lna_cc=0.0, zin=100.0, vin_dm=0.0, ref=REF):
    """Block data of the ideal stand-in in the layout of blockruns.save(): the core at every
    word with the pair off, and at every Q code at the word ref."""
    gm = GM * (F / 1.9e9) ** gm_slope
    lna = zero_matrix()
    lna.update(y_dd=cx(G), y_dr=cx(lna_dr), y_cc=cx(lna_cc), gm=cx(gm),
               vin_sig=cx(zin / (zin + 100.0)), iin_sig=cx(1 / (zin + 100.0)),
               vin_dm=cx(vin_dm), iin_dm=cx(0), s_id=np.full(F.shape, s_lna).tolist())
    buf = zero_matrix()
    buf.update(a_d=cx(A), a_c=cx(0), a_r=cx(0), s_vo=np.full(F.shape, s_buf).tolist())
    core = {}
    for word, q in [(w, 0) for w in range(32)] + [(ref, q) for q in range(1, 16)]:
        c = zero_matrix()
        c["y_dd"] = cx(1j * W * c_word(word) - q * GU)
        c["y_dc"] = cx(core_dc)
        c["s_id"] = np.full(F.shape, s_core + q * s_pair).tolist()
        core[f"{word},{q}"] = c
    return {"freq": F.tolist(), "lna": lna, "buf": buf, "core": core, "core_ref": ref,
            "coil": {"z": cx(1j * W * L)}}


def f_res(word):
    # Y = 1/(2 j w L) + j w C: resonance at w^2 = 1/(2 L C)
    return 1 / (2 * math.pi * math.sqrt(2 * L * c_word(word)))


def y_closed(f, word, q, gm_slope=0.0):
    w = 2 * math.pi * f
    return 1 / (2j * w * L) + 1j * w * c_word(word) + G - q * GU


def gain_closed(f, word, q, gm_slope=0.0):
    return 20 * math.log10(A * GM * (f / 1.9e9) ** gm_slope / abs(y_closed(f, word, q)))


def peak_closed(word, q, gm_slope=0.0):
    f = np.arange(1.3e9, 2.5e9, 0.02e6)
    g = 20 * np.log10(A * GM * (f / 1.9e9) ** gm_slope / np.abs(y_closed(f, word, q)))
    return f[np.argmax(g)]


# ----------------------------------------------------------------------------- equations
@pytest.mark.parametrize("ref", [REF, 5])
def test_gain_peak_and_q_at_resonance(ref):
    # the pair runs at the word ref, the words with the pair off: every pair of codes composed
    m = sm.Susqen(standin(ref=ref), 27)
    for word, q in ((0, 0), (13, 5), (31, 9), (ref, 3), (2, 8)):
        fr = f_res(word)
        assert m.gain_db(fr, word, q) == pytest.approx(20 * math.log10(A * GM / (G - q * GU)), abs=0.01)
        assert abs(m.peak(word, q) - fr) < 0.3e6
        assert m.resonance(word, q) == pytest.approx(fr, abs=0.05e6)
        assert m.loaded_q(word, q) == pytest.approx(2 * math.pi * fr * c_word(word) / (G - q * GU), rel=0.01)


def test_word_bits():
    assert [sm.word_bits(w) for w in (0, 1, 2, 3, 4, 22, 31)] == [
        (0, 0), (0, 1), (0, 2), (0, 3), (1, 0), (5, 2), (7, 3)]


def test_loop_gain_and_oscillation_code():
    m = sm.Susqen(standin(), 27)
    for q in (1, 6, 12):
        assert m.loop_gain(9, q) == pytest.approx(q * GU / G, rel=1e-3)
    assert m.oscillation_code(9) == 11          # 11 x 0.1 mS is the first to pass 1.05 mS
    assert m.oscillation_code(30) == 11
    assert m.loop_gain(9, 10) < 1


def test_noise_figure():
    s_src = GM ** 2 * K * 290 * 100            # the source's output current noise density
    m = sm.Susqen(standin(s_lna=0.6 * s_src, s_core=0.25 * s_src), 27)
    fr = f_res(3)
    assert m.nf_db(fr, 3, 4) == pytest.approx(10 * math.log10(1.85), abs=0.01)
    # the pair's noise from its runs at the reference word, added at another word
    m = sm.Susqen(standin(s_lna=0.6 * s_src, s_core=0.25 * s_src, s_pair=0.1 * s_src), 27)
    assert m.nf_db(fr, 3, 4) == pytest.approx(10 * math.log10(2.25), abs=0.01)
    assert m.nf_db(fr, 3, 0) == pytest.approx(10 * math.log10(1.85), abs=0.01)
    # the buffer's own output noise is added after the tank: referred back through A and Z
    z = 1 / abs(y_closed(fr, 3, 4))
    s_buf = 0.5 * s_src * (A * z) ** 2
    m = sm.Susqen(standin(s_buf=s_buf), 27)
    assert m.nf_db(fr, 3, 4) == pytest.approx(10 * math.log10(1.5), abs=0.01)


def test_supply_coupling():
    fr = f_res(2)
    # a ripple straight into the differential current: psr = 20 log |Gm / y_dr|
    m = sm.Susqen(standin(lna_dr=2e-6), 27)
    assert m.psr_db(fr, 2, 3) == pytest.approx(20 * math.log10(GM / 2e-6), abs=0.01)
    # through the tank's common mode: v_c = (2/Z) / (2/Z + Y_cc), then y_dc
    ycc = 1e-3 + 2e-3j
    m = sm.Susqen(standin(core_dc=5e-6, lna_cc=ycc), 27)
    y2 = 2 / (2j * math.pi * fr * L)
    vc = y2 / (y2 + ycc)
    assert m.psr_db(fr, 2, 3) == pytest.approx(20 * math.log10(GM / abs(5e-6 * vc)), abs=0.01)


def test_s11():
    fr = f_res(2)
    m = sm.Susqen(standin(zin=50.0), 27)
    assert m.s11_db(fr, 2, 3) == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    # the tank's swing fed back: v_in = v_sig + vin_dm * v_d, v_d = Gm / (2 Y)
    m = sm.Susqen(standin(zin=100.0, vin_dm=1e-3), 27)
    vd = GM / (2 * y_closed(fr, 2, 3))
    zin = (0.5 + 1e-3 * vd) / (1 / 200)
    assert m.s11_db(fr, 2, 3) == pytest.approx(20 * math.log10(abs((zin - 100) / (zin + 100))), abs=0.01)


# ----------------------------------------------------------------------------- trim
def expected_trim(target, slope, side=min):
    # the closed form's peaks fall with the word, so the nearest of all 32 is the rule's
    def nearest(q):
        return min(range(32), key=lambda k: abs(peak_closed(k, q, slope) - target))

    def lowest_q(word):
        for q in range(16):
            g = [gain_closed(target + d, word, q, slope) for d in (-200e6, 0, 200e6)]
            if side(g[1] - g[0], g[1] - g[2]) >= 10 + sm.GUARD_DB:
                return q
        raise AssertionError("the stand-in has no trim")

    word = nearest(0)
    q = lowest_q(word)
    if nearest(q) != word:
        word = nearest(q)
        q = lowest_q(word)
    return word, q


@pytest.mark.parametrize("slope", [6.0, -6.0])
def test_trim_takes_the_worse_side(slope):
    target = f_res(13)
    m = sm.Susqen(standin(gm_slope=slope), 27)
    rlo, rhi = m.rejection(target, 13, 0)
    # the stand-in's sides differ, in both orders
    assert (rlo > rhi) if slope > 0 else (rlo < rhi)
    word, q, ok = m.trim(target)
    assert ok and (word, q) == expected_trim(target, slope)
    # and the better side alone would have stopped lower: the test can tell them apart
    assert expected_trim(target, slope, side=max)[1] < q


def test_trim_word_between_coarse_words():
    m = sm.Susqen(standin(), 27)
    # word 10 lies between the coarse words 8 and 12, nearer 12 (1/f^2 is linear in the
    # word): the search reaches it from the coarse word above
    assert abs(f_res(12) - f_res(10)) < abs(f_res(8) - f_res(10))
    assert m.trim(f_res(10))[0] == 10
    # between two words' peaks, the nearer wins, in both orders
    assert m.trim(0.3 * f_res(10) + 0.7 * f_res(11))[0] == 11
    assert m.trim(0.7 * f_res(10) + 0.3 * f_res(11))[0] == 10
    # the ends of the range
    assert m.trim(f_res(0) + 30e6)[0] == 0
    assert m.trim(f_res(31) - 30e6)[0] == 31
    assert m.trim(f_res(29))[0] == 29


def stub_peaks(table):
    """A model whose peak of word w at any q is table[w] (Hz)."""
    m = sm.Susqen(standin(), 27)
    m.peak = lambda word, q: table[word]
    return m


def test_word_search_rule():
    mhz = 1e6
    # a ladder whose fine steps overshoot (0.7 of a coarse step each): word 4c + 3 lies past
    # 4c + 8, outside the words searched about the nearest coarse word
    table = {w: (2400 - 100 * (w // 4) - 70 * (w % 4)) * mhz for w in range(32)}
    target = table[7]                                   # 2090 MHz, exactly word 7's peak
    m = stub_peaks(table)
    assert min(range(32), key=lambda w: abs(table[w] - target)) == 7
    assert m.nearest_word(target, 0) == 12              # coarse 12 (2100), then 9..15 about it
    # ties: the lower coarse word; then the coarse word over a fine one; then k = -1 over k = +1
    table = {w: (2400 - 40 * w) * mhz for w in range(32)}
    m = stub_peaks(table)
    assert m.nearest_word(table[8] - 80 * mhz, 0) == 10
    coarse_tie = {w: (2400 - 40 * w) * mhz for w in range(32)}
    coarse_tie.update({9: 1000 * mhz, 10: 1000 * mhz, 11: 1000 * mhz, 13: 1000 * mhz,
                       14: 1000 * mhz, 15: 1000 * mhz})
    m = stub_peaks(coarse_tie)
    assert m.nearest_word(coarse_tie[8] - 80 * mhz, 0) == 8     # 8 and 12 both 80 MHz off
    fine_tie = dict(table)
    fine_tie[13] = table[12] - 30 * mhz
    fine_tie[11] = table[12] + 30 * mhz
    fine_tie[12] = table[12] + 60 * mhz
    m = stub_peaks(fine_tie)
    assert m.nearest_word(table[12], 0) == 11                   # k = -1 measured before k = +1
    fine_tie[11] = fine_tie[12]
    fine_tie[13] = table[12] - 60 * mhz
    m = stub_peaks(fine_tie)
    assert m.nearest_word(table[12], 0) == 12                   # the coarse word measured first
    # the ends: below word 0 and above word 31 nothing is measured
    seen = []
    m = sm.Susqen(standin(), 27)
    m.peak = lambda word, q: seen.append(word) or table[word]
    assert m.nearest_word(3000 * mhz, 0) == 0 and max(seen) <= 28 and min(seen) == 0
    seen.clear()
    assert m.nearest_word(100 * mhz, 0) == 31 and set(seen) == set(range(0, 32, 4)) | {25, 26, 27, 29, 30, 31}


def test_trim_second_pass():
    # the peaks move up 50 MHz from q = 3 on, where the rejection first meets
    table = {w: (2400 - 40 * w) * 1e6 for w in range(32)}
    m = sm.Susqen(standin(), 27)
    m.peak = lambda word, q: table[word] + (50e6 if q >= 3 else 0)
    searched = []

    def rejection(target, word, q):
        searched.append((word, q))
        return 7.5 + q, 8.0 + q
    m.rejection = rejection
    word, q, ok = m.trim(table[10])
    assert (word, q, ok) == (11, 3, True)
    assert searched == [(10, 0), (10, 1), (10, 2), (10, 3), (11, 0), (11, 1), (11, 2), (11, 3)]
    # the word stays: one q search
    m.peak = lambda word, q: table[word]
    searched.clear()
    assert m.trim(table[10]) == (10, 3, True) and len(searched) == 4
    # no q meets: the best worse side is kept (q 6; the better side alone peaks at q 8), the
    # sides unequal in both orders
    m.rejection = lambda target, word, q: (9.0 - abs(q - 6) * 0.1, 9.5 - abs(q - 8) * 0.05)
    assert m.trim(table[10]) == (10, 6, False)
    m.rejection = lambda target, word, q: (9.5 - abs(q - 8) * 0.05, 9.0 - abs(q - 6) * 0.1)
    assert m.trim(table[10]) == (10, 6, False)


def test_macro_deck_sets_every_code_pin():
    text = bench.macro_deck("h.spice", "n.spice", {"1g8": (22, 9), "2g0": (13, 6)}, 1.8)
    pins = re.findall(r"^alter (v\w+) dc = (\S+)$", text, re.M)
    high = [{p for p, v in pins[k:k + 9] if float(v) > 0} for k in (0, 9)]
    assert len(pins) == 18
    assert high[0] == {"vtune2", "vtune0", "vftune1", "vq3", "vq0"}       # 5, 2; 9
    assert high[1] == {"vtune1", "vtune0", "vftune0", "vq2", "vq1"}       # 3, 1; 6


def test_gain_error_takes_the_worse_band():
    errs, worst = bench.gain_errors({"1g8": 30.0, "2g0": 31.0}, {"1g8": 30.3, "2g0": 30.3})
    assert worst == pytest.approx(0.7) and errs["1g8"] == pytest.approx(0.3)
    errs, worst = bench.gain_errors({"1g8": 31.0, "2g0": 30.0}, {"1g8": 30.3, "2g0": 30.3})
    assert worst == pytest.approx(0.7) and errs["2g0"] == pytest.approx(0.3)
    with pytest.raises(sm.ModelError):
        bench.gain_errors({"1g8": 30.0}, {"2g0": 30.0})


# ----------------------------------------------------------------------------- bad input
def test_missing_or_garbled_block_data_fails():
    good = standin()
    sm.Susqen(good, 27)
    for key in (f"{REF},9", "20,0", "31,0"):
        bad = copy.deepcopy(good)
        del bad["core"][key]
        with pytest.raises(sm.ModelError):
            sm.Susqen(bad, 27)
    for ref in (None, 32, -1, "16", 16.5, True):
        bad = copy.deepcopy(good)
        if ref is None:
            del bad["core_ref"]
        else:
            bad["core_ref"] = ref
        with pytest.raises(sm.ModelError):
            sm.Susqen(bad, 27)
    bad = copy.deepcopy(good)
    bad["core"]["7,0"]["s_id"] = [-1e-24] * len(F)
    with pytest.raises(sm.ModelError):
        sm.Susqen(bad, 27)
    bad = copy.deepcopy(good)
    bad["lna"]["gm"]["re"][10] = float("nan")
    with pytest.raises(sm.ModelError):
        sm.Susqen(bad, 27)
    bad = copy.deepcopy(good)
    bad["buf"]["a_d"]["im"] = bad["buf"]["a_d"]["im"][:-1]
    with pytest.raises(sm.ModelError):
        sm.Susqen(bad, 27)
    bad = copy.deepcopy(good)
    bad["lna"]["s_id"] = [-1.0] * len(F)
    with pytest.raises(sm.ModelError):
        sm.Susqen(bad, 27)


def test_missing_or_garbled_result_file_fails(tmp_path):
    with pytest.raises(sm.ModelError):
        sm.Susqen.from_file(str(tmp_path / "none.json"), 27)
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(sm.ModelError):
        sm.Susqen.from_file(str(tmp_path / "bad.json"), 27)
    rows = "".join(f" {f:.12e}  1.0e-3  2.0e-3\n" for f in F)
    p = tmp_path / "x.txt"
    p.write_text(" frequency  a_re  a_im\n" + rows)
    assert blockruns.read_columns(str(p), 2).shape == (len(F), 2)
    p.write_text(" frequency  a_re  a_im\n" + rows.replace("1.0e-3", "1.0e-3x", 1))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_columns(str(p), 2)
    p.write_text(" frequency  a_re  a_im\n" + "".join(rows.splitlines(True)[:-3]))
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_columns(str(p), 2)
    p.write_text(" frequency  a_re\n" + rows)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.read_columns(str(p), 2)
    with pytest.raises(blockruns.BlockRunError):
        blockruns.collect(str(tmp_path))


# ----------------------------------------------------------------------------- ngspice
def kit_header(tmp_path):
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    if not os.path.isdir(lib):
        pytest.fail(f"the sky130A kit is not at {lib}: this check cannot run")
    inc = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "continuous/models_resistors.spice",
           "continuous/models_capacitors.spice", "corners/tt.spice",
           "rescap/res_typical__cap_typical.spice", "rescap/res_typical__cap_typical__lin.spice"]
    text = (".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            ".param process_mc_factor=1\n.param mismatch_factor=1\n")
    text += "".join(f".include {os.path.join(lib, i)}\n" for i in inc)
    text += ".temp 27\n.param vdd=1.8\n"
    p = tmp_path / "header.spice"
    p.write_text(text)
    return str(p)


def strap_ohms(tmp_path, header):
    """The parent's strap estimate (sqn_straps in spice/susqen.spice) as ngspice has it at
    the header's corner: the DC resistance of one side."""
    deck = (f"* one strap\n.include {header}\n.include {ROOT}/spice/susqen.spice\n"
            "v1 a 0 dc 1\nx1 a 0 b 0 sqn_straps\nvb b 0 dc 0\n.control\nop\n"
            "let r = 1/abs(i(v1))\nprint r\n.endc\n.end\n")
    (tmp_path / "strap.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "strap.sp"], cwd=tmp_path, capture_output=True, text=True)
    m = re.search(r"^r = ([-+0-9.eE]+)", r.stdout, re.M)
    assert r.returncode == 0 and m, r.stdout[-1500:]
    return float(m.group(1))


# the stand-in core's bank: tune2, tune1, tune0, ftune1, ftune0 (word bits 4 to 0), each
# capacitor through 10 mohm when its pin is high
BANK = (0.8e-12, 0.4e-12, 0.2e-12, 0.1e-12, 0.05e-12)


def core_behind_straps(f, q, rs, word=0, r1=1e3, r2=2e3, c=1e-12, g=1e-4, r_m=None):
    """The stand-in core (tests/cases/model_standin_cells.spice) at a tune word behind a
    series resistance rs on each tank pin, by nodal analysis: the d/c matrix entries, or with
    r_m (the noise run's sense resistors) the differential Norton noise current
    s_id = S_v/(4 r_m^2)."""
    on = [cb for k, cb in enumerate(BANK) if word >> (4 - k) & 1]
    out = []
    for fk in np.atleast_1d(f):
        w = 2 * np.pi * fk
        gs = 1 / rs
        # nodes: 0 P, 1 N, 2 p', 3 n', 4 r (vdd)
        y = np.zeros((5, 5), complex)

        def branch(a, b, yy):
            y[a, a] += yy
            y[b, b] += yy
            y[a, b] -= yy
            y[b, a] -= yy

        branch(0, 2, gs)
        branch(1, 3, gs)
        branch(2, 3, 1j * w * c - q * g)
        for cb in on:
            branch(2, 3, 1 / (0.01 + 1 / (1j * w * cb)))
        y[2, 2] += 1 / r1
        branch(2, 4, 1 / r2)
        if r_m is None:
            e, i = [0, 1, 4], [2, 3]
            yx = y[np.ix_(e, e)] - y[np.ix_(e, i)] @ np.linalg.solve(y[np.ix_(i, i)], y[np.ix_(i, e)])
            res = {}
            for run, v in (("d", [0.5, -0.5, 0]), ("c", [1, 1, 0]), ("r", [0, 0, 1])):
                cur = yx @ np.array(v, complex)
                res["y_d" + run] = (cur[0] - cur[1]) / 2
                res["y_c" + run] = cur[0] + cur[1]
            out.append(res)
        else:
            # noise: vdd and the sense resistors' far ends at AC ground
            yn = y[:4, :4].copy()
            yn[0, 0] += 1 / r_m
            yn[1, 1] += 1 / r_m
            z = np.linalg.inv(yn)
            kt4 = 4 * K * 300.15
            srcs = [((0, 2), kt4 * gs), ((1, 3), kt4 * gs), ((2, None), kt4 / r1), ((2, None), kt4 / r2)]
            sv = 0.0
            for (a, b), s in srcs:
                inj = np.zeros(4, complex)
                inj[a] += 1
                if b is not None:
                    inj[b] -= 1
                v = z @ inj
                sv += abs(v[0] - v[1]) ** 2 * s
            out.append(sv / (4 * r_m ** 2))
    if r_m is None:
        return {k: np.array([o[k] for o in out]) for k in out[0]}
    return np.array(out)


def test_block_runs_conventions_on_standin_cells(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check cannot run")
    header = kit_header(tmp_path)
    cells = os.path.join(ROOT, "tests", "cases", "model_standin_cells.spice")
    d = blockruns.run_all(header, cells, str(tmp_path), 1.8)
    r1, r2, c, g = 1e3, 2e3, 1e-12, 1e-4
    # the core block is the core behind the parent's strap estimate (about half an ohm a side)
    rs = strap_ohms(tmp_path, header)
    assert 0.3 < rs < 0.8
    core = d["core"]
    assert d["core_ref"] == blockruns.T_REF
    assert set(core) == {f"{w},0" for w in range(32)} | {f"{blockruns.T_REF},{q}" for q in range(1, 16)}
    for q in (5, 15):
        exp = core_behind_straps(F, q, rs, word=blockruns.T_REF)
        np.testing.assert_allclose(core[f"{blockruns.T_REF},{q}"]["y_dd"], exp["y_dd"], rtol=1e-4)
    # every pin of the word, each bit in its place (1 and 2, 4 and 16 swapped are caught)
    for word in (0, 1, 2, 4, 16, 22, 31):
        exp = core_behind_straps(F, 0, rs, word=word)
        np.testing.assert_allclose(core[f"{word},0"]["y_dd"], exp["y_dd"], rtol=1e-4, err_msg=f"word {word}")
    # the straps move y_dd by more than the tolerance: a core run without them is caught
    exp = core_behind_straps(F, 15, rs, word=blockruns.T_REF)
    bare = 1j * W * (c + blockruns.T_REF * 50e-15) - 15 * g + (1 / r1 + 1 / r2) / 4
    assert np.max(np.abs(exp["y_dd"] / bare - 1)) > 1e-3
    c0 = core["0,0"]
    exp = core_behind_straps(F, 0, rs)
    for k in ("y_cd", "y_dc", "y_cc", "y_dr", "y_cr"):
        np.testing.assert_allclose(c0[k], exp[k], rtol=1e-4, err_msg=k)
    # r1 and r2 alone would give s_id = 4 k T (1/r1 + 1/r2) / 4 at node p; the straps add their
    # own thermal noise through the core's capacitance
    np.testing.assert_allclose(c0["s_id"], core_behind_straps(F, 0, rs, r_m=blockruns.R_M), rtol=0.01)
    buf = d["buf"]
    np.testing.assert_allclose(buf["a_d"], 0.5 + 0 * W, rtol=1e-4)
    np.testing.assert_allclose(buf["y_dd"], 1j * W * (100e-15 + 30e-15) / 2, rtol=1e-3)
    np.testing.assert_allclose(buf["y_cc"], 2j * W * (100e-15 + 30e-15), rtol=1e-3)
    assert np.max(np.abs(buf["a_c"])) < 1e-9
    # the kit's coil: 2.2 nH and the m5 strip's resistance (Q = 8 at 1.9 GHz, 27 C, typical)
    z = d["coil"]["z"]
    np.testing.assert_allclose(z.imag / W, 2.2e-9, rtol=1e-4)
    assert np.real(z[np.argmin(np.abs(F - 1.9e9))]) == pytest.approx(2 * math.pi * 1.9e9 * 2.2e-9 / 8, rel=0.05)
    # the LNA stand-in (20 mS per side behind the input network) injects current into the tank
    assert np.all(np.abs(d["lna"]["gm"]) > 1e-3)

    # the trim between the coarse words 8 and 12, by the peaks of |Gm A / Y_tank| with the
    # core and the buffer in closed form, the coil and Gm as run; the coil's loss falls as
    # 1/f^2 at Q = 7, so each peak lies about 15 MHz above its word's resonance
    fine = np.arange(1.7e9, 2.1e9, 0.05e6)
    wf = 2 * np.pi * fine

    def at(a):
        return np.interp(fine, F, a.real) + 1j * np.interp(fine, F, a.imag)

    peaks = {}
    for word in range(8, 13):
        y = 1 / (2 * at(z)) + at(core_behind_straps(F, 0, rs, word=word)["y_dd"]) + 1j * wf * 130e-15 / 2
        peaks[word] = fine[np.argmax(np.abs(at(d["lna"]["gm"]) / y))]
    target = 1.92e9
    assert abs(peaks[12] - target) < abs(peaks[8] - target)
    assert min(peaks, key=lambda w: abs(peaks[w] - target)) == 10
    m = sm.Susqen(blockruns._jsonable(d), 27)
    for word in peaks:
        assert abs(m.peak(word, 0) - peaks[word]) < 0.5e6
    assert m.nearest_word(target, 0) == 10
    assert m.trim(target)[0] == 10
