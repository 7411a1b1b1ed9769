"""Block runs for the Susqen model: each block of the macro simulated alone, at one corner,
through the netlists that signoff hands to a command bench ($SIGNOFF_HEADER: the kit's
models, temperature and supply of the corner; $SIGNOFF_NETLIST: the listed cells, with the
drawn core extracted). Every run is AC or .noise only.

What each run measures (conventions used by the model, model/susqen_model.py):
- the tank nodes tp, tn carry v_p = v_c + v_d/2 and v_n = v_c - v_d/2, driven by two
  controlled sources from a DC node at vdd (the tank's DC through its coils; in the macro the
  coils' resistance drops about 15 mV of it, which the runs leave out);
- a block's currents I_p, I_n flow into the block at its tank pins; its differential current
  is i_d = (I_p - I_n)/2 and its common-mode current i_c = I_p + I_n;
- three AC drives, one at a time: v_d = 1 (run "dm"), v_c = 1 ("cm"), vdd = 1 ("sup");
  each gives i_d and i_c, so a block is the 2 x 3 matrix
      y_dd = i_d/v_d   y_dc = i_d/v_c   y_dr = i_d/v_dd
      y_cd = i_c/v_d   y_cc = i_c/v_c   y_cr = i_c/v_dd
- noise: the block's tank pins go to the DC node through noiseless 1 ohm resistors
  (r_m, an AC short beside any block's impedance); the output noise of v(tp, tn) is
  2 r_m i_d, so the Norton differential noise current is s_id = S_v/(4 r_m^2) (A^2/Hz).

Blocks (each run has its own copy of sqn_bias, which the macro shares):
- lna: the source (100 ohm, balanced, noiseless resistors: the model adds the source's own
  noise), sqn_input and sqn_lna; also run "sig" (v_gen = 1 EMF, tank pins held): gm =
  i_d/(v_gen/2), the differential short-circuit current per volt of available source
  voltage, injected into the tank (sign: current out of the block); the input's
  differential voltage and current (vin_, iin_) in runs "sig" and "dm", so that the model
  finds the input impedance with the tank's swing fed back through the cascode (S11);
- core: sqn_core behind the parent's strap estimate (sqn_straps), with the bank and the pair
  taken apart to keep the bench short: every tune word T = 4 tune + ftune (0..31) with the
  pair off (q = 0), and every Q code 1..15 at the reference word T_REF; the core's results
  are keyed "T,q" for exactly those 47 pairs, and the reference word goes with them
  (blocks["core_ref"]), from which the model composes the other pairs;
- buf: sqn_buffer with the parent's wire estimates (sqn_wires) and 300 fF per output; its
  gains a_d, a_dc, a_dr (v(out_p) - v(out_n) per unit drive of each run) and its output
  noise s_vo (V^2/Hz, tank pins held);
- coil: one tank coil (sqn_coil, 2.2 nH) alone: z = its impedance.

Every sweep is 1.2 to 2.8 GHz in 10 MHz steps (FREQ: the tuning table reaches every word's
peak and its 200 MHz offsets at every corner). A run that fails (ngspice's status,
an error line in its log, a missing or short output file, a value that does not parse) raises
BlockRunError: the bench exits non-zero.
"""
import json
import math
import os
import re
import subprocess

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
F_START, F_STOP, N_FREQ = 1.2e9, 2.8e9, 161
FREQ = np.linspace(F_START, F_STOP, N_FREQ)
R_M = 1.0                       # noiseless sense resistor of the noise runs, ohm
TANK_L = "2.2n"                 # the tank coil of spice/susqen.spice
N_WORD, N_Q = 32, 16
T_REF = 16                      # the word of the pair's runs (tune 4, ftune 0)
CORE_RUNS = [(w, 0) for w in range(N_WORD)] + [(T_REF, q) for q in range(1, N_Q)]

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


class BlockRunError(Exception):
    """A block run that failed or cannot be read: the model has no parameters from it."""


# ----------------------------------------------------------------------------- decks
def _head(title, header, netlist):
    return (f"* {title} -- written by model/blockruns.py for the Susqen model\n"
            f".include {header}\n.include {netlist}\n"
            f".include {ROOT}/spice/sqn_coil.spice\n.include {ROOT}/spice/susqen.spice\n"
            "vvdd vdd 0 dc {vdd} ac 0\nven en 0 {vdd}\n"
            "xbias en vb vcas vbn vbuf vdd 0 sqn_bias\n")


def _tank_drive():
    # tank pins from a DC node at vdd: v_p = vt + drv/2, v_n = vt - drv/2
    return ("vt vt 0 dc {vdd} ac 0\nvdrv drv 0 dc 0 ac 0\n"
            "edp tp vt drv 0 0.5\nedn tn vt drv 0 -0.5\n")


def _tank_sense():
    return "vt vt 0 dc {vdd} ac 0\nrmp tp vt %g noisy=0\nrmn tn vt %g noisy=0\n" % (R_M, R_M)


SWEEP = f"ac lin {N_FREQ} {F_START:g} {F_STOP:g}"
NSWEEP = f"lin {N_FREQ} {F_START:g} {F_STOP:g}"
CTRL_HEAD = ".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n"


def _write_complex(name, expr, fname):
    # current into the block at a tank pin is -i(e..) (ngspice: i(E) flows into its + pin)
    return (f"let {name} = {expr}\nlet {name}_re = real({name})\nlet {name}_im = imag({name})\n"
            f"wrdata {fname} {name}_re {name}_im\n")


def _three_drives(tag, extra=""):
    """The dm, cm and sup runs of one block: i_d and i_c into the block, and `extra`
    (more complex vectors, written by the caller for each run)."""
    id_ = "-(i(edp) - i(edn))/2"
    ic_ = "-(i(edp) + i(edn))"
    out = ""
    for run, on in (("dm", "vdrv"), ("cm", "vt"), ("sup", "vvdd")):
        for src in ("vdrv", "vt", "vvdd"):
            out += f"alter @{src}[acmag] = {1 if src == on else 0}\n"
        out += SWEEP + "\n"
        out += _write_complex("yd", id_, f"{tag}_{run}_id.txt")
        out += _write_complex("yc", ic_, f"{tag}_{run}_ic.txt")
        out += extra.replace("RUN", run)
        out += "destroy\n"
    return out


# the LNA's input: differential voltage and differential current from the source
VIN = "v(in_p,in_n)"
IIN = "((v(sp) - v(in_p)) - (v(sn) - v(in_n)))/100"


def _lna_with_source(acmag):
    """The balanced source (noiseless 50 ohm a side), the parent's input network, the LNA."""
    return (f"vgen gen 0 dc 0 ac {acmag}\nesp sp 0 gen 0 0.5\nesn sn 0 gen 0 -0.5\n"
            "rsp sp in_p 50 noisy=0\nrsn sn in_n 50 noisy=0\n"
            "xin in_p in_n g_p g_n s_p s_n 0 sqn_input\n"
            "xlna g_p g_n s_p s_n tp tn vb vcas en vdd 0 sqn_lna\n")


def deck_lna(header, netlist):
    s = _head("lna", header, netlist) + _lna_with_source(0) + _tank_drive() + CTRL_HEAD
    s += _three_drives("lna", _write_complex("vi", VIN, "lna_RUN_vin.txt")
                       + _write_complex("ii", IIN, "lna_RUN_iin.txt"))
    # the signal: v_gen = 1 V EMF, tank pins held; gm = i_d(out of the block)/(v_gen/2)
    s += "alter @vdrv[acmag] = 0\nalter @vt[acmag] = 0\nalter @vvdd[acmag] = 0\n"
    s += "alter @vgen[acmag] = 1\n" + SWEEP + "\n"
    s += _write_complex("gm", "(i(edp) - i(edn))/2/0.5", "lna_sig_gm.txt")
    s += _write_complex("vi", VIN, "lna_sig_vin.txt")
    s += _write_complex("ii", IIN, "lna_sig_iin.txt")
    s += "destroy\n.endc\n.end\n"
    return s


def deck_lna_noise(header, netlist):
    s = _head("lna noise", header, netlist) + _lna_with_source(1) + _tank_sense() + CTRL_HEAD
    s += f"noise v(tp,tn) vgen {NSWEEP}\nsetplot noise1\n"
    s += "let sn = onoise_spectrum^2\nwrdata lna_noise.txt sn\n.endc\n.end\n"
    return s


def _codes(word, q):
    tune, ftune = word >> 2, word & 3
    return ([(f"vt{k}", tune >> k & 1) for k in (2, 1, 0)]
            + [(f"vf{k}", ftune >> k & 1) for k in (1, 0)]
            + [(f"vq{k}", q >> k & 1) for k in (3, 2, 1, 0)])


def _core_pins():
    pins = "".join(f"vt{k} tune{k} 0 0\n" for k in (2, 1, 0))
    pins += "".join(f"vf{k} ftune{k} 0 0\n" for k in (1, 0))
    pins += "".join(f"vq{k} q{k} 0 0\n" for k in (3, 2, 1, 0))
    return pins + ("xstrap tp tn tpk tnk sqn_straps\n"
                   "xcore tpk tnk tune2 tune1 tune0 ftune1 ftune0 q3 q2 q1 q0 vbn en vdd 0 sqn_core\n")


def _set_codes(word, q, vdd):
    return "".join(f"alter {src} dc = {vdd * b:g}\n" for src, b in _codes(word, q))


def deck_core(header, netlist, vdd):
    s = _head("core", header, netlist) + _core_pins() + _tank_drive() + CTRL_HEAD
    for word, q in CORE_RUNS:
        s += _set_codes(word, q, vdd) + _three_drives(f"core_w{word}_q{q}")
    return s + ".endc\n.end\n"


def deck_core_noise(header, netlist, vdd):
    s = _head("core noise", header, netlist) + _core_pins() + _tank_sense() + CTRL_HEAD
    for word, q in CORE_RUNS:
        s += _set_codes(word, q, vdd)
        s += f"noise v(tp,tn) vt {NSWEEP}\nsetplot noise1\n"
        s += f"let sn = onoise_spectrum^2\nwrdata core_w{word}_q{q}_noise.txt sn\n"
        s += "setplot const\ndestroy all\n"
    return s + ".endc\n.end\n"


def deck_buf(header, netlist):
    dut = ("xbuf tp tn out_p out_n vbuf en vdd 0 sqn_buffer\n"
           "xwire tp tn out_p out_n 0 sqn_wires\nclp out_p 0 300f\ncln out_n 0 300f\n")
    s = _head("buffer", header, netlist) + dut + _tank_drive() + CTRL_HEAD
    s += _three_drives("buf", _write_complex("ao", "v(out_p,out_n)", "buf_RUN_a.txt"))
    s += "alter @vdrv[acmag] = 1\nalter @vt[acmag] = 0\nalter @vvdd[acmag] = 0\n"
    s += f"noise v(out_p,out_n) vdrv {NSWEEP}\nsetplot noise1\n"
    s += "let sn = onoise_spectrum^2\nwrdata buf_noise.txt sn\n.endc\n.end\n"
    return s


def deck_coil(header, netlist):
    s = _head("coil", header, netlist)
    s += f"vc a 0 dc 0 ac 1\nxl a 0 sqn_coil lval={TANK_L}\n" + CTRL_HEAD + SWEEP + "\n"
    s += _write_complex("z", "-1/i(vc)", "coil_z.txt") + ".endc\n.end\n"
    return s


# ----------------------------------------------------------------------------- running
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\berror:", re.IGNORECASE)


def run_deck(workdir, name, text, timeout=1800):
    path = os.path.join(workdir, name + ".sp")
    with open(path, "w") as f:
        f.write(text)
    with open(os.path.join(workdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    log = os.path.join(workdir, name + ".log")
    try:
        with open(log, "w") as lf:
            r = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=lf,
                               stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise BlockRunError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BlockRunError(f"{name}: ngspice timed out after {timeout} s") from None
    with open(log) as lf:
        bad = [ln.rstrip() for ln in lf if ERROR_LINE.search(ln)]
    if r.returncode != 0 or bad:
        raise BlockRunError(f"{name}: ngspice status {r.returncode}; " + "; ".join(bad[:5]))


def read_columns(path, ncol):
    """wrdata with wr_singlescale and wr_vecnames: a header, then N_FREQ rows of the
    frequency and ncol values. Strict: anything else raises BlockRunError."""
    if not os.path.isfile(path):
        raise BlockRunError(f"missing block result {path}")
    with open(path) as f:
        head = f.readline().split()
        if len(head) != ncol + 1 or head[0] != "frequency":
            raise BlockRunError(f"{path}: header {head} is not frequency and {ncol} columns")
        rows = []
        for n, line in enumerate(f, 2):
            if not line.strip():
                continue
            try:
                vals = [float(x) for x in line.split()]
            except ValueError:
                raise BlockRunError(f"{path}:{n}: does not parse: {line.rstrip()}") from None
            if len(vals) != ncol + 1 or not all(math.isfinite(v) for v in vals):
                raise BlockRunError(f"{path}:{n}: not {ncol + 1} finite numbers")
            rows.append(vals)
    a = np.array(rows)
    if a.shape[0] != N_FREQ or np.max(np.abs(a[:, 0] - FREQ)) > 1.0:
        raise BlockRunError(f"{path}: not the {N_FREQ}-point sweep of {F_START:g} to {F_STOP:g} Hz")
    return a[:, 1:]


def _cplx(path):
    a = read_columns(path, 2)
    return a[:, 0] + 1j * a[:, 1]


def _real(path):
    return read_columns(path, 1)[:, 0]


def _matrix(workdir, tag):
    d = {}
    for run, col in (("dm", "d"), ("cm", "c"), ("sup", "r")):
        d["y_d" + col] = _cplx(os.path.join(workdir, f"{tag}_{run}_id.txt"))
        d["y_c" + col] = _cplx(os.path.join(workdir, f"{tag}_{run}_ic.txt"))
    return d


def collect(workdir):
    """Reads every block result in workdir into one dict (complex arrays as [re, im])."""
    lna = _matrix(workdir, "lna")
    lna["gm"] = _cplx(os.path.join(workdir, "lna_sig_gm.txt"))
    for run in ("sig", "dm"):
        lna[f"vin_{run}"] = _cplx(os.path.join(workdir, f"lna_{run}_vin.txt"))
        lna[f"iin_{run}"] = _cplx(os.path.join(workdir, f"lna_{run}_iin.txt"))
    lna["s_id"] = _real(os.path.join(workdir, "lna_noise.txt")) / (4 * R_M ** 2)
    buf = _matrix(workdir, "buf")
    for run, name in (("dm", "a_d"), ("cm", "a_c"), ("sup", "a_r")):
        buf[name] = _cplx(os.path.join(workdir, f"buf_{run}_a.txt"))
    buf["s_vo"] = _real(os.path.join(workdir, "buf_noise.txt"))
    core = {}
    for word, q in CORE_RUNS:
        c = _matrix(workdir, f"core_w{word}_q{q}")
        c["s_id"] = _real(os.path.join(workdir, f"core_w{word}_q{q}_noise.txt")) / (4 * R_M ** 2)
        core[f"{word},{q}"] = c
    coil = {"z": _cplx(os.path.join(workdir, "coil_z.txt"))}
    return {"freq": FREQ, "lna": lna, "buf": buf, "core": core, "core_ref": T_REF, "coil": coil}


def _jsonable(x):
    if isinstance(x, dict):
        return {k: _jsonable(v) for k, v in x.items()}
    a = np.asarray(x)
    if np.iscomplexobj(a):
        return {"re": a.real.tolist(), "im": a.imag.tolist()}
    if a.ndim:
        return a.tolist()
    return x


def save(blocks, path, meta):
    with open(path, "w") as f:
        json.dump({"meta": meta, "blocks": _jsonable(blocks)}, f)


def run_all(header, netlist, workdir, vdd):
    """Writes and runs the block decks in workdir, then reads their results."""
    for f in (header, netlist):
        if not os.path.isfile(f):
            raise BlockRunError(f"missing netlist {f}")
    run_deck(workdir, "coil", deck_coil(header, netlist))
    run_deck(workdir, "lna", deck_lna(header, netlist))
    run_deck(workdir, "lna_noise", deck_lna_noise(header, netlist))
    run_deck(workdir, "buf", deck_buf(header, netlist))
    run_deck(workdir, "core", deck_core(header, netlist, vdd))
    run_deck(workdir, "core_noise", deck_core_noise(header, netlist, vdd))
    blocks = collect(workdir)
    # the sweeps' text files are all in the returned dict (and in blocks.json): drop them
    for name in os.listdir(workdir):
        if name.endswith(".txt") and name.startswith(("lna_", "buf_", "core_", "coil_")):
            os.remove(os.path.join(workdir, name))
    return blocks
