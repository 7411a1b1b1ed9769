"""The model (model/susqen_model.py), its block runs (model/blockruns.py) and its bench's
agreement figure (model/bench.py), each against a stand-in with a closed-form answer:
- the equations on block data made here from an ideal tank (coil L, a conductance, a bank of
  capacitors, a pair of -g per Q code, an ideal LNA and buffer): gain, peak, loaded Q, loop
  gain, oscillation code, NF, supply coupling, S11, to within a few hundredths of a dB (a
  factor of 2 anywhere moves a figure by 3 or 6 dB);
- the trim's rule with rejections unequal in both orders (the worse side must decide);
- the worse band of the agreement, in both orders;
- missing and garbled block results, which must fail;
- the block runs' conventions in ngspice, on stand-in cells with closed-form admittances
  (tests/cases/model_standin_cells.spice) and the kit's coil.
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
# the stand-in tank: per unit of differential admittance (i_d = (i_p - i_n)/2 over v_d)
L, G, C0, DC, GU, GM, A = 2.2e-9, 1.05e-3, 1.2e-12, 0.12e-12, 0.1e-3, 40e-3, 0.8


def cx(a):
    a = np.broadcast_to(np.asarray(a, complex), F.shape)
    return {"re": a.real.tolist(), "im": a.imag.tolist()}


def zero_matrix():
    return {k: cx(0) for k in sm.MATRIX}


def standin(gm_slope=0.0, s_lna=0.0, s_core=0.0, s_buf=0.0, lna_dr=0.0, core_dc=0.0,
            lna_cc=0.0, zin=100.0, vin_dm=0.0):
    """Block data of the ideal stand-in in the layout of blockruns.save()."""
    gm = GM * (F / 1.9e9) ** gm_slope
    lna = zero_matrix()
    lna.update(y_dd=cx(G), y_dr=cx(lna_dr), y_cc=cx(lna_cc), gm=cx(gm),
               vin_sig=cx(zin / (zin + 100.0)), iin_sig=cx(1 / (zin + 100.0)),
               vin_dm=cx(vin_dm), iin_dm=cx(0), s_id=np.full(F.shape, s_lna).tolist())
    buf = zero_matrix()
    buf.update(a_d=cx(A), a_c=cx(0), a_r=cx(0), s_vo=np.full(F.shape, s_buf).tolist())
    core = {}
    for t in range(8):
        for q in range(16):
            c = zero_matrix()
            c["y_dd"] = cx(1j * W * (C0 + t * DC) - q * GU)
            c["y_dc"] = cx(core_dc)
            c["s_id"] = np.full(F.shape, s_core).tolist()
            core[f"{t},{q}"] = c
    return {"freq": F.tolist(), "lna": lna, "buf": buf, "core": core,
            "coil": {"z": cx(1j * W * L)}}


def f_res(t):
    # Y = 1/(2 j w L) + j w C: resonance at w^2 = 1/(2 L C)
    return 1 / (2 * math.pi * math.sqrt(2 * L * (C0 + t * DC)))


def y_closed(f, t, q, gm_slope=0.0):
    w = 2 * math.pi * f
    return 1 / (2j * w * L) + 1j * w * (C0 + t * DC) + G - q * GU


def gain_closed(f, t, q, gm_slope=0.0):
    return 20 * math.log10(A * GM * (f / 1.9e9) ** gm_slope / abs(y_closed(f, t, q)))


# ----------------------------------------------------------------------------- equations
def test_gain_peak_and_q_at_resonance():
    m = sm.Susqen(standin(), 27)
    for t, q in ((0, 0), (3, 5), (7, 9)):
        fr = f_res(t)
        assert m.gain_db(fr, t, q) == pytest.approx(20 * math.log10(A * GM / (G - q * GU)), abs=0.01)
        assert abs(m.peak(t, q) - fr) < 0.3e6
        assert m.resonance(t, q) == pytest.approx(fr, abs=0.05e6)
        assert m.loaded_q(t, q) == pytest.approx(2 * math.pi * fr * (C0 + t * DC) / (G - q * GU), rel=0.01)


def test_loop_gain_and_oscillation_code():
    m = sm.Susqen(standin(), 27)
    for q in (1, 6, 12):
        assert m.loop_gain(2, q) == pytest.approx(q * GU / G, rel=1e-3)
    assert m.oscillation_code(2) == 11          # 11 x 0.1 mS is the first to pass 1.05 mS
    assert sm.Susqen(standin(), 27).loop_gain(2, 10) < 1


def test_noise_figure():
    s_src = GM ** 2 * K * 290 * 100            # the source's output current noise density
    m = sm.Susqen(standin(s_lna=0.6 * s_src, s_core=0.25 * s_src), 27)
    fr = f_res(3)
    assert m.nf_db(fr, 3, 4) == pytest.approx(10 * math.log10(1.85), abs=0.01)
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
    t = min(range(8), key=lambda k: abs(f_res(k) - target))
    for q in range(16):
        g = [gain_closed(target + d, t, q, slope) for d in (-200e6, 0, 200e6)]
        if side(g[1] - g[0], g[1] - g[2]) >= 10 + sm.GUARD_DB:
            return t, q
    raise AssertionError("the stand-in has no trim")


@pytest.mark.parametrize("slope", [6.0, -6.0])
def test_trim_takes_the_worse_side(slope):
    target = f_res(3)
    m = sm.Susqen(standin(gm_slope=slope), 27)
    rlo, rhi = m.rejection(target, 3, 0)
    # the stand-in's sides differ, in both orders
    assert (rlo > rhi) if slope > 0 else (rlo < rhi)
    t, q, ok = m.trim(target)
    assert ok and (t, q) == expected_trim(target, slope)
    # and the better side alone would have stopped lower: the test can tell them apart
    assert expected_trim(target, slope, side=max)[1] < q


def test_trim_nearest_tune_code():
    # a target between two codes' peaks, nearer the higher code's
    target = 0.3 * f_res(4) + 0.7 * f_res(5)
    t, _, _ = sm.Susqen(standin(), 27).trim(target)
    assert t == 5
    target = 0.7 * f_res(4) + 0.3 * f_res(5)
    t, _, _ = sm.Susqen(standin(), 27).trim(target)
    assert t == 4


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
    bad = copy.deepcopy(good)
    del bad["core"]["5,9"]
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


def core_behind_straps(f, q, rs, r1=1e3, r2=2e3, c=1e-12, g=1e-4, r_m=None):
    """The stand-in core (tests/cases/model_standin_cells.spice) behind a series resistance
    rs on each tank pin, by nodal analysis: the d/c matrix entries, or with r_m (the noise
    run's sense resistors) the differential Norton noise current s_id = S_v/(4 r_m^2)."""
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
    for q in (0, 5, 15):
        exp = core_behind_straps(F, q, rs)
        np.testing.assert_allclose(core[f"0,{q}"]["y_dd"], exp["y_dd"], rtol=1e-4)
        # the straps move y_dd by more than the tolerance: a core run without them is caught
        assert np.max(np.abs(exp["y_dd"] / (1j * W * c - q * g + (1 / r1 + 1 / r2) / 4) - 1)) > 1e-3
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
