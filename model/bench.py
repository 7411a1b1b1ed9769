"""The model's command bench (signoff/susqen.toml, bench `model`): at one corner, the block
runs (model/blockruns.py) through the netlists that signoff hands over, the model's own trim
and figures for both bands (model/susqen_model.py), then the whole macro's AC on the
transistors at the model's codes, and the agreement of the two gains at the centre.

Prints `name = value` lines only for figures:
  model_<band>_<figure>   the model's figures at its trim (susqen_model.Susqen.figures:
                          the tune word, its tune and ftune, the q code, ...)
  tr_<band>_gain_db, tr_<band>_rej_lo_db, tr_<band>_rej_hi_db
                          the transistors (whole macro, drawn core extracted) at those codes
  gain_err_<band>_db      |model gain - transistor gain| at the centre
  gain_err_db             the worse band: the specification's row model_gain
Exits non-zero when a simulation fails or a parameter cannot be read.
"""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blockruns  # noqa: E402
import susqen_model  # noqa: E402

BANDS = (("1g8", 1.8e9), ("2g0", 2.0e9))
ROOT = blockruns.ROOT


def need_env(name):
    v = os.environ.get(name, "")
    if not v:
        raise blockruns.BlockRunError(f"${name} is not set: run this through signoff")
    return v


def macro_deck(header, netlist, codes, vdd):
    """The whole macro (fixture of the benches) at each band's codes: AC at the centre and
    both 200 MHz offsets; one wrdata file a band."""
    s = ("* macro at the model's codes -- written by model/bench.py\n"
         f".include {header}\n.include {netlist}\n"
         f".include {ROOT}/spice/sqn_coil.spice\n.include {ROOT}/spice/susqen.spice\n"
         f".include {ROOT}/benches/lib/fixture.sp\n"
         "vvdd vdd 0 {vdd}\nven ens 0 {vdd}\nvgen gen 0 dc 0 ac 1\n")
    s += blockruns.CTRL_HEAD
    for band, f0 in BANDS:
        word, q = codes[band]
        tune, ftune = susqen_model.word_bits(word)
        for k in (2, 1, 0):
            s += f"alter vtune{k} dc = {vdd * (tune >> k & 1):g}\n"
        for k in (1, 0):
            s += f"alter vftune{k} dc = {vdd * (ftune >> k & 1):g}\n"
        for k in (3, 2, 1, 0):
            s += f"alter vq{k} dc = {vdd * (q >> k & 1):g}\n"
        s += f"ac lin 3 {f0 - 200e6:g} {f0 + 200e6:g}\n"
        s += "let g = db(abs(v(out_p) - v(out_n))/(abs(v(gen))/2))\n"
        s += f"wrdata macro_{band}.txt g\ndestroy\n"
    return s + ".endc\n.end\n"


def read_macro(workdir, band):
    path = os.path.join(workdir, f"macro_{band}.txt")
    if not os.path.isfile(path):
        raise blockruns.BlockRunError(f"missing {path}")
    rows = []
    with open(path) as f:
        head = f.readline().split()
        if head != ["frequency", "g"]:
            raise blockruns.BlockRunError(f"{path}: header {head}")
        for line in f:
            if line.strip():
                try:
                    rows.append([float(x) for x in line.split()])
                except ValueError:
                    raise blockruns.BlockRunError(f"{path}: does not parse: {line.rstrip()}") from None
    if len(rows) != 3 or any(len(r) != 2 or not math.isfinite(r[1]) for r in rows):
        raise blockruns.BlockRunError(f"{path}: not three frequencies")
    g = [r[1] for r in rows]
    return g[1], g[1] - g[0], g[1] - g[2]


def gain_errors(model_db, tr_db):
    """|model - transistors| per band, and the worse band's (the row's figure)."""
    if set(model_db) != set(tr_db) or not model_db:
        raise susqen_model.ModelError("the model's and the transistors' bands differ")
    errs = {b: abs(model_db[b] - tr_db[b]) for b in model_db}
    return errs, max(errs.values())


def main():
    header = need_env("SIGNOFF_HEADER")
    netlist = need_env("SIGNOFF_NETLIST")
    workdir = need_env("SIGNOFF_DIR")
    vdd = float(need_env("SIGNOFF_VDD"))
    temp = float(need_env("SIGNOFF_TEMP"))
    blocks = blockruns.run_all(header, netlist, workdir, vdd)
    path = os.path.join(workdir, "blocks.json")
    blockruns.save(blocks, path, {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                                  "vdd": vdd, "temp": temp})
    model = susqen_model.Susqen.from_file(path, temp)
    figs = {band: model.figures(f0) for band, f0 in BANDS}
    codes = {band: (figs[band]["word"], figs[band]["q"]) for band, _ in BANDS}
    blockruns.run_deck(workdir, "macro", macro_deck(header, netlist, codes, vdd))
    tr = {}
    for band, _ in BANDS:
        for k, v in figs[band].items():
            if math.isfinite(v):
                print(f"model_{band}_{k} = {v:.6g}")
            else:
                print(f"model bench: model_{band}_{k} has no value (no resonance in the sweep)",
                      file=sys.stderr)
        g, rlo, rhi = read_macro(workdir, band)
        tr[band] = g
        print(f"tr_{band}_gain_db = {g:.6g}")
        print(f"tr_{band}_rej_lo_db = {rlo:.6g}")
        print(f"tr_{band}_rej_hi_db = {rhi:.6g}")
    errs, worst = gain_errors({b: figs[b]["gain_db"] for b, _ in BANDS}, tr)
    for band, _ in BANDS:
        print(f"gain_err_{band}_db = {errs[band]:.6g}")
    print(f"gain_err_db = {worst:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (blockruns.BlockRunError, susqen_model.ModelError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
