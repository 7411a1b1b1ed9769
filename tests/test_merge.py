"""layout/merge_fingers.py: the drawn core's parallel fingers written as one device each.
- known answers on a small netlist: fingers in both orientations summed, other devices and
  lines kept in place, sizes that differ never merged;
- malformed inputs, which must fail;
- in ngspice with the kit's nfet: the merged device draws the fingers' current and has their
  capacitance, and its mismatch spread is the fingers' mean's (half a finger's for four), so a
  lost `mult` (a spread twice too large) is caught.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_fingers as mf  # noqa: E402

NET = """* a test netlist
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4 as=0.3 ps=2 w=2 l=0.15
C0 a vss 1f
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.9 ps=6 w=2 l=0.15
X2 a vss b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2
+ as=0.3 ps=2 w=2 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=4 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends
"""


def devices(text):
    out = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] in "xX":
            out[t[0]] = (t[1:5], dict(w.split("=") for w in t if "=" in w))
    return out


def test_parallel_fingers_merge_in_both_orientations():
    text, n_in, n_out = mf.merge(NET)
    assert (n_in, n_out) == (5, 3)
    d = devices(text)
    # X0, X1 (reversed) and X3 (continued line) are one device of three fingers, in X0's
    # orientation: ad = (0.6 + 0.9 + 0.3)/3, as = (0.3 + 0.3 + 0.3)/3, pd = (4 + 6 + 2)/3
    nodes, p = d["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert p["m"] == "3" and p["mult"] == "3"
    assert float(p["ad"]) == pytest.approx(0.6)
    assert float(p["as"]) == pytest.approx(0.3)
    assert float(p["pd"]) == pytest.approx(4.0)
    assert float(p["ps"]) == pytest.approx(2.0)
    assert p["w"] == "2" and p["l"] == "0.15"
    # another gate (X2) and another width (X4) stay devices of their own, unmultiplied
    assert "m" not in d["X2"][1] and "m" not in d["X4"][1]
    assert d["X4"][1]["w"] == "4"
    assert "X1" not in d and "X3" not in d
    # the capacitor and the MIM are kept, and the subcircuit still closes after its devices
    assert "C0 a vss 1f" in text and "X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    lines = text.splitlines()
    assert lines[-1] == ".ends"


def test_small_couplings_go_to_ground_and_every_net_keeps_its_capacitance():
    net = """.subckt cell a b g vss
C0 a b 0.04f
C1 a g 0.06f
C2 b vss 0.01f
C3 g a 3e-17
.ends
"""
    text, _, _ = mf.merge(net)
    caps = {}
    for line in text.splitlines():
        t = line.split()
        if t and t[0][0] == "C":
            caps[t[0]] = (t[1], t[2], mf._value(t[3]))
    # under 0.05 fF between two signal nets: one capacitor from each net to vss
    assert caps["C0_a"] == ("a", "vss", pytest.approx(0.04e-15))
    assert caps["C0_b"] == ("b", "vss", pytest.approx(0.04e-15))
    assert caps["C3_a"][:2] == ("g", "vss") and caps["C3_b"][:2] == ("a", "vss")
    # a coupling at or over the bound and a capacitor to vss stay as they are
    assert "C1 a g 0.06f" in text and "C2 b vss 0.01f" in text
    assert "C0" not in caps and "C3" not in caps

    def total(node, cs):
        return sum(v for (n1, n2, v) in cs if node in (n1, n2))
    before = [("a", "b", 0.04e-15), ("a", "g", 0.06e-15), ("b", "vss", 0.01e-15), ("g", "a", 3e-17)]
    for node in ("a", "b", "g"):
        assert total(node, caps.values()) == pytest.approx(total(node, before))


def test_merge_totals_equal_fingers_sum():
    # m times the averaged areas is the fingers' sum, whatever their order
    rev = NET.replace("X0 a g b", "X0 b g a").replace("ad=0.6 pd=4 as=0.3 ps=2", "ad=0.3 pd=2 as=0.6 ps=4")
    text, _, _ = mf.merge(rev)
    nodes, p = devices(text)["X0"]
    assert nodes[0] == "b"
    # in X0's orientation (drain b): ad sums X0 0.3, X1 0.3, X3 0.3; as sums 0.6 + 0.9 + 0.3
    assert 3 * float(p["ad"]) == pytest.approx(0.9)
    assert 3 * float(p["as"]) == pytest.approx(1.8)


@pytest.mark.parametrize("bad", [
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n",          # no .subckt
    ".subckt c a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=2 l=0.15\n.ends\n",
    ".subckt c a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15 m=2\n.ends\n",
    ".subckt c a b g vss\nX0 a g b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n.ends\n",
    ".subckt c a b g vss\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=x ps=1 w=2 l=0.15\n.ends\n",
    ".subckt c a b g vss\n.ends\nX0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=2 l=0.15\n",
    ".subckt c a b g vss\nC0 a b 0.04x\n.ends\n",                                      # a value that is no number
    ".subckt c a b g\nC0 a b 1e-17\n.ends\n",                                         # no ground port
])
def test_malformed_netlists_fail(bad):
    with pytest.raises(mf.NetlistError):
        mf.merge(bad)


def test_command_fails_on_missing_input_and_writes_nothing(tmp_path):
    out = tmp_path / "out.spice"
    r = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge_fingers.py"),
                        str(tmp_path / "none.spice"), str(out)], capture_output=True, text=True)
    assert r.returncode != 0 and not out.exists()


# ----------------------------------------------------------------------------- ngspice
def kit_lines(mismatch):
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    if not os.path.isdir(lib):
        pytest.fail(f"the sky130A kit is not at {lib}: this check cannot run")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: this check cannot run")
    inc = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
           "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
           "continuous/models_fet.spice", "corners/tt.spice"]
    text = (f".param MC_MM_SWITCH={mismatch}\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
            ".param process_mc_factor=1\n.param mismatch_factor=1\n.option seed=7\n")
    return text + "".join(f".include {os.path.join(lib, i)}\n" for i in inc)


def run(tmp_path, name, deck):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (tmp_path / name).write_text(deck)
    r = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    vals = {}
    for line in r.stdout.splitlines():
        mo = re.match(r"\s*([\w()#.\[\]@:]+)\s+=\s+([-+0-9.eE]+)", line)
        if mo:
            vals[mo.group(1).lower()] = float(mo.group(2))
    return vals


def test_merged_device_equals_its_fingers_in_ngspice(tmp_path):
    fingers = """.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X3 s g d b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
.ends
"""
    merged, _, n = mf.merge(fingers)
    assert n == 1
    deck = "* fingers against the merged device\n" + kit_lines(0) + fingers + merged.replace(
        ".subckt cell", ".subckt cellm") + """
vd d 0 1.0
vg g 0 0.8 ac 1
x1 d g 0 0 cell
vd2 d2 0 1.0
x2 d2 g 0 0 cellm
.control
op
print i(vd) i(vd2)
ac lin 1 2e9 2e9
let yf = imag(i(vd))
let ym = imag(i(vd2))
print yf ym
.endc
.end
"""
    v = run(tmp_path, "eq.sp", deck)
    assert abs(v["i(vd)"]) > 1e-4
    assert v["i(vd2)"] == pytest.approx(v["i(vd)"], rel=1e-6)
    assert abs(v["yf"]) > 1e-6
    assert v["ym"] == pytest.approx(v["yf"], rel=1e-4)


def test_merged_device_mismatch_is_the_fingers_mean(tmp_path):
    # 120 single fingers and 120 merged devices of 4, each on its own 0 V source: the merged
    # devices' spread of current per finger is half the single fingers' (1/sqrt(4))
    n = 120
    one = "X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15"
    lines = [kit_lines(1), "vg g 0 1.2"]
    for i in range(n):
        lines.append(f"va{i} da{i} dd 0")
        lines.append(one.replace("X0 d g s b", f"Xa{i} da{i} g 0 0"))
        lines.append(f"vb{i} db{i} dd 0")
        lines.append(one.replace("X0 d g s b", f"Xb{i} db{i} g 0 0") + " m=4 mult=4")
    lines.append("vdd dd 0 0.9")
    lines.append(".control\nop\n" + "".join(f"print i(va{i}) i(vb{i})\n" for i in range(n)) +
                 ".endc\n.end\n")
    v = run(tmp_path, "mm.sp", "* mismatch of merged devices\n" + "\n".join(lines))
    ia = np.array([v[f"i(va{i})"] for i in range(n)])
    ib = np.array([v[f"i(vb{i})"] for i in range(n)]) / 4
    assert abs(np.mean(ib) / np.mean(ia) - 1) < 0.02, np.mean(ib) / np.mean(ia)
    ratio = np.std(ib) / np.std(ia)
    assert 0.38 < ratio < 0.65, ratio
