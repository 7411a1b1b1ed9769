"""layout/sizes.tcl: the layout scripts read every size from the schematic, so a size changed
there (a planted fault, a resized device) is drawn by the next build."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "tests", "cases", "sizes_deck.spice")


def sizes(deck, inst):
    if shutil.which("tclsh") is None:
        pytest.fail("tclsh is not installed")
    script = (f"source {os.path.join(ROOT, 'layout', 'sizes.tcl')}\n"
              f"if {{[catch {{puts [spice_sizes {{{deck}}} {inst}]}} e]}} {{puts stderr $e; exit 1}}\n")
    r = subprocess.run(["tclsh"], input=script, capture_output=True, text=True)
    if r.returncode:
        raise ValueError(r.stderr.strip())
    words = r.stdout.split()
    return {k: float(v) for k, v in zip(words[::2], words[1::2])}


def test_parameters_and_expressions():
    s = sizes(DECK, "xm1")
    assert s["w"] == 600 and s["nf"] == 180 and s["l"] == 0.15
    # a continuation line, and integer-looking parameters divided as reals
    assert s["ad"] == pytest.approx(0.29 * 600 * 181 / 360)
    s = sizes(DECK, "xm2")
    assert s["w"] == pytest.approx(10.0) and s["nf"] == pytest.approx(3.0)


def test_mim_and_case():
    s = sizes(DECK, "XC")
    assert (s["w"], s["l"]) == (31, 31)


def test_missing_instance_fails():
    with pytest.raises(ValueError, match="no instance"):
        sizes(DECK, "xm9")


def test_twice_fails(tmp_path):
    deck = tmp_path / "twice.spice"
    text = open(DECK).read()
    deck.write_text(text.replace("xc a vss", "xm1 a vss sky130_fd_pr__nfet_01v8 w=1 l=1\nxc a vss"))
    with pytest.raises(ValueError, match="twice"):
        sizes(str(deck), "xm1")


def test_unknown_parameter_fails(tmp_path):
    deck = tmp_path / "unknown.spice"
    deck.write_text(open(DECK).read().replace("w={half}", "w={whole}"))
    with pytest.raises(ValueError, match="cannot evaluate"):
        sizes(str(deck), "xm2")
