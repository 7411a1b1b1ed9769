"""scripts/wiring.py: the comparison of the signed-off netlists with Magic's resistance
extraction. Checked without ngspice: the swap of a cell's subcircuit, the shorting of the
parent's estimates for that cell, and the table's differences and failures."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import wiring  # noqa: E402

CELLS = """* cells
.subckt sqn_lna g d vss
m1 d g vss vss n w=1
.ends sqn_lna
.subckt sqn_core tp vss
c1 tp vss 1p
.ends sqn_core
"""
RUN = """* run
xrgp gl_p g_p sky130_fd_pr__res_generic_po w=31 l=1
xrgn gl_n g_n sky130_fd_pr__res_generic_po w=31 l=1
rlsp s_p sl_p sky130_fd_pr__res_generic_m1 w=2 l=8
rlsn s_n sl_n sky130_fd_pr__res_generic_m1 w=2 l=8
rstp tp tpk sky130_fd_pr__res_generic_m5 w=4 l=73
rstn tn tnk sky130_fd_pr__res_generic_m5 w=4 l=73
rsp sp in_p 50
"""


def make_run(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "cells.spice").write_text(CELLS)
    (run / "run.sp").write_text(RUN)
    rc = tmp_path / "rc"
    rc.mkdir()
    (rc / "sqn_lna.spice").write_text(
        "* rc\n.subckt sqn_lna g d vss\nr1 g g1 2\nm1 d g1 vss vss n w=1\n.ends sqn_lna\n")
    return str(run), str(rc)


def test_swap_shorts_only_that_cells_estimates(tmp_path):
    run, rc = make_run(tmp_path)
    dest = str(tmp_path / "lna")
    wiring.build_rc_run(run, rc, dest, ("sqn_lna",))
    cells = open(os.path.join(dest, "cells.spice")).read()
    assert "r1 g g1 2" in cells and "m1 d g vss" not in cells
    assert ".subckt sqn_core" in cells
    text = open(os.path.join(dest, "run.sp")).read()
    assert "vxrgp gl_p g_p 0" in text and "vrlsn s_n sl_n 0" in text
    # the core's straps and the fixture's own source resistor stay
    assert "rstp tp tpk" in text and "rsp sp in_p 50" in text


def test_missing_extraction_fails(tmp_path):
    run, rc = make_run(tmp_path)
    with pytest.raises(wiring.WiringError, match="no resistance extraction"):
        wiring.build_rc_run(run, rc, str(tmp_path / "core"), ("sqn_core",))


def test_estimate_found_twice_fails(tmp_path):
    run, rc = make_run(tmp_path)
    with open(os.path.join(run, "run.sp"), "a") as f:
        f.write("rlsp other node 1\n")
    with pytest.raises(wiring.WiringError, match="estimates"):
        wiring.build_rc_run(run, rc, str(tmp_path / "lna"), ("sqn_lna",))


def figures(gain, peak):
    out = {}
    for band in wiring.BANDS:
        out.update({f"gain_{band}_db": gain, f"peak_{band}_mhz": peak, f"rej_lo_{band}_db": 10.0,
                    f"rej_hi_{band}_db": 11.0, f"nf_{band}_db": 3.0})
    return out


def test_table_gives_extraction_less_signed_off():
    text = wiring.table(figures(27.0, 1800.0), {"LNA": figures(26.5, 1794.0)}, "a test", "codes")
    line = next(l for l in text.splitlines() if l.startswith("| gain_1g8_db"))
    assert line.endswith("| -0.50 |")
    line = next(l for l in text.splitlines() if l.startswith("| peak_2g0_mhz"))
    assert "1800.00 MHz" in line and line.endswith("| -6.00 |")
    # the other order gives the other sign
    text = wiring.table(figures(26.5, 1794.0), {"LNA": figures(27.0, 1800.0)}, "a test", "codes")
    assert next(l for l in text.splitlines() if l.startswith("| gain_1g8_db")).endswith("| +0.50 |")


def test_missing_figure_fails():
    got = figures(27.0, 1800.0)
    del got["nf_2g0_db"]
    with pytest.raises(wiring.WiringError, match="nf_2g0_db"):
        wiring.table(figures(27.0, 1800.0), {"LNA": got}, "a test", "codes")


def test_garbled_log_line_is_not_a_figure():
    assert wiring.figures("gain_1g8_db = 27.1\nnf_1g8_db = nan-ish\n") == {"gain_1g8_db": 27.1}
