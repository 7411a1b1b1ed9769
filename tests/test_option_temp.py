"""The hold bench (benches/hold.sp) moves the temperature inside one run with `option temp`
in the control block: trim at 27 C, judge at the corner's. This checks, in ngspice on the
kit's own models, that `option temp = T` gives the same operating point as a run made at
`.temp T` for every device kind the macro's tank and bias hold (standard and lvt nfet and pfet,
the bias's poly resistor, the coil's metal resistor), and that the temperature does move each of
them (a run left at 27 C would fail)."""
import os
import re
import subprocess

import pytest

from test_model import kit_header

DEVICES = """
vdd vdd 0 1.8
vg1 g1 0 0.6
xn1 vdd g1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
vn2 d2 0 1.0
xn2 d2 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
vg3 g3 0 0.7
vp1 d3 0 0.8
xp1 d3 g3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1
vp2 d4 0 0.8
xp2 d4 g3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1
vr1 r1 0 0
xr1 vdd r1 0 sky130_fd_pr__res_high_po w=0.69 l=7.6
vr3 r3 0 0
rr3 g1 r3 sky130_fd_pr__res_generic_m5 w=10 l=100
"""
PROBES = ("i(vdd)", "i(vn2)", "i(vp1)", "i(vp2)", "i(vr1)", "i(vr3)")


def run(tmp_path, name, header, body, control):
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\n.include {header}\n{body}\n.control\nset num_threads=1\n"
                    f"{control}\nop\nprint {' '.join(PROBES)}\n.endc\n.end\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=300)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr[-2000:]
    vals = {}
    for p in PROBES:
        m = re.search(re.escape(p) + r"\s*=\s*(\S+)", r.stdout)
        assert m, f"{p} not printed: {r.stdout[-1500:]}"
        vals[p] = float(m.group(1))
    return vals


@pytest.mark.parametrize("temp", [-40, 85])
def test_option_temp_moves_the_kit_models_as_dot_temp_does(tmp_path, temp):
    header = kit_header(tmp_path)           # .temp 27
    at = tmp_path / "header_at.spice"
    at.write_text(open(header).read().replace(".temp 27", f".temp {temp}"))
    ref = run(tmp_path, "dot_temp", str(at), DEVICES, "")
    moved = run(tmp_path, "option_temp", header, DEVICES, f"option temp = {temp}")
    still = run(tmp_path, "at_27", header, DEVICES, "")
    for p in PROBES:
        assert moved[p] == pytest.approx(ref[p], rel=1e-6), p
        assert abs(still[p] - ref[p]) > 1e-3 * abs(ref[p]), f"{p} does not move with temperature"
