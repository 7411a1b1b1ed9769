"""`make datasheet`: Susqen's datasheet (doc/datasheet.md) and its plots (doc/ds_*.png), from
the last sign-off run of signoff/susqen.toml (its run folder, build/signoff/susqen: the rows'
values, the band benches' responses, the wake-up waveforms, the model bench's block runs) and
the model's tables (doc/model_tables.json, `make tables`; doc/safety_check.md, `make
safety`; doc/slope.md, `make slope`). The prose is doc/datasheet.in.md; each {{NAME}} in it is replaced here.

Usage: python scripts/datasheet.py RUN_FOLDER DOC_FOLDER "the tree, e.g. commit abc1234"
The run must be of this tree: every input that signoff's report lists must equal its file.
Fails when a file, a row or a figure that the datasheet needs is missing or cannot be read.
"""
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "measure"))
import sqnmeas  # noqa: E402
import susqen_model as sm  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_rchigh")
COLOURS = {"tt": "k", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green",
           "ff_hot_rchigh": "tab:orange"}
# the model's tuning table is made at four of the corners only (`make tables`)
TABLE_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
FIG = dict(figsize=(5.6, 3.2), dpi=100)


class SheetError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise SheetError(f"missing {path}")
    return path


def figures(folder):
    """name = value lines of a run folder's logs (run.log, post.log, command.log)."""
    vals = {}
    for log in ("run.log", "post.log", "command.log"):
        p = os.path.join(folder, log)
        if os.path.isfile(p):
            with open(p) as f:
                for line in f:
                    m = re.match(r"^\s*([A-Za-z_][\w]*)\s*=\s*(\S+)\s*$", line)
                    if m:
                        try:
                            vals[m.group(1)] = float(m.group(2))
                        except ValueError:
                            pass
    if not vals:
        raise SheetError(f"no figures in {folder}")
    return vals


def run_dir(run, bench, corner):
    return os.path.join(run, "spec", bench, corner)


# ----------------------------------------------------------------------------- rows
def rows_table(run):
    limits = tomllib.load(open(need_file(os.path.join(ROOT, "signoff", "susqen.limits.toml")), "rb"))
    project = tomllib.load(open(need_file(os.path.join(ROOT, "signoff", "susqen.toml")), "rb"))
    specs = limits.get("spec", []) + project.get("spec", [])
    vals = {}
    with open(need_file(os.path.join(run, "spec", "values.csv"))) as f:
        for r in csv.DictReader(f):
            corner = next((c for c in CORNERS if r["where"].startswith(c)), None)
            if corner is None:
                raise SheetError(f"values.csv: unknown place {r['where']!r}")
            vals.setdefault(r["row"], {}).setdefault(corner, []).append((float(r["value"]), r["netlist"]))
    out = ["| row | limit | " + " | ".join(CORNERS) + " | worst (corner) | margin | kind |",
           "|---" * (len(CORNERS) + 5) + "|"]
    for s in specs:
        name = s["name"]
        lo, hi = s.get("min"), s.get("max")
        unit = s.get("unit", "")
        limit = " ".join(x for x in (f"≥ {lo:g}" if lo is not None else "",
                                      f"≤ {hi:g}" if hi is not None else "") if x)
        kind = "stretch" if s.get("stretch") else "binding"
        v = vals.get(name)
        if not v:
            out.append(f"| {name} | {limit} {unit} | " + " | ".join("not run" for _ in CORNERS)
                       + " | not run | | " + kind + " |")
            continue
        cells, worst, where, nets = [], None, None, set()
        for c in CORNERS:
            if c not in v:
                cells.append("·")
                continue
            xs = [x for x, _ in v[c]]
            nets |= {n for _, n in v[c]}
            w = min(xs) if lo is not None else max(xs)
            cells.append(f"{w:.3g}" + (f" ({len(xs)} samples)" if len(xs) > 1 else ""))
            if worst is None or (lo is not None and w < worst) or (lo is None and w > worst):
                worst, where = w, c
        margin = (worst - lo) if lo is not None else (hi - worst)
        out.append(f"| {name} | {limit} {unit} | " + " | ".join(cells)
                   + f" | {worst:.3g} ({where}) | {margin:+.3g} | {kind} |")
    return "\n".join(out)


def trimmed_codes(figs):
    """(tune word, q) that a band bench's trim printed."""
    word = int(figs["tune_word"])
    tune, ftune = sm.word_bits(word)
    if (tune, ftune) != (int(figs["tune_code"]), int(figs["ftune_code"])):
        raise SheetError(f"tune word {word} is not tune {figs['tune_code']:g}, ftune {figs['ftune_code']:g}")
    return word, int(figs["q_code"])


def codes_table(run):
    out = ["| band: word (tune, ftune) / q | " + " | ".join(CORNERS) + " |",
           "|---" * (len(CORNERS) + 1) + "|"]
    for band, label in (("band_1g8", "1.8 GHz"), ("band_2g0", "2.0 GHz")):
        cells = []
        for c in CORNERS:
            word, q = trimmed_codes(figures(run_dir(run, band, c)))
            tune, ftune = sm.word_bits(word)
            cells.append(f"{word} ({tune}, {ftune}) / {q}")
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def hold_table(run):
    """The hold bench per corner: the codes trimmed at 27 C and, at the corner's temperature,
    the worse side's rejection, the peak error and the next code's decay, per band."""
    out = ["| corner | band | word / q (27 C) | rejection at 27 C (dB) | at the corner: rejection (dB) "
           "| peak error (MHz) | next code's decay (dB per 40 ns) |", "|---|---|---|---|---|---|---|"]
    for c in CORNERS:
        f = figures(run_dir(run, "hold", c))
        for band, label in (("1g8", "1.8 GHz"), ("2g0", "2.0 GHz")):
            out.append(f"| {c} | {label} | {int(f[f'hold_word_{band}'])} / {int(f[f'hold_q_{band}'])} "
                       f"| {f[f'hold_rej_27_{band}_db']:.2f} | {f[f'hold_rej_{band}_db']:.2f} "
                       f"| {f[f'hold_peak_{band}_mhz']:.1f} | {f[f'hold_decay_{band}_db']:.1f} |")
    return "\n".join(out)


def qspread_table(run):
    """The trimmed Q codes over the supply bench's mismatch samples, each sample trimmed alone:
    least to greatest per corner and band."""
    out = ["| band: trimmed q over the samples | " + " | ".join(CORNERS) + " |",
           "|---" * (len(CORNERS) + 1) + "|"]
    for band, label in (("1g8", "1.8 GHz"), ("2g0", "2.0 GHz")):
        cells = []
        for c in CORNERS:
            folders = glob.glob(os.path.join(run, "spec", "supply", f"{c}_sample_*"))
            if not folders:
                raise SheetError(f"no mismatch samples of the supply bench at {c}")
            qs = [int(figures(d)[f"trim_q_{band}"]) for d in folders]
            cells.append(f"{min(qs)} to {max(qs)} ({len(qs)} samples)" if min(qs) != max(qs)
                         else f"{qs[0]} ({len(qs)} samples)")
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


# ----------------------------------------------------------------------------- plots
def read_cols(path):
    w = sqnmeas.read_wave(need_file(path), min_rows=3)
    return w


def finish(fig, ax, xlabel, ylabel, title, path, legend):
    """Labels, title, legend and grid of a datasheet plot; writes it to path."""
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=9)
    ax.legend(**legend)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_bands(run, doc):
    fig, ax = plt.subplots(**FIG)
    for band in ("band_1g8", "band_2g0"):
        for c in CORNERS:
            w = read_cols(os.path.join(run_dir(run, band, c), "response.txt"))
            ax.plot(w["frequency"] / 1e9, w["bd_resp"], color=COLOURS[c], lw=1,
                    label=c if band == "band_1g8" else None)
    for f0 in (1.8, 2.0):
        ax.axvline(f0, color="0.6", lw=0.6, ls=":")
    finish(fig, ax, "frequency (GHz)", "gain (dB)",
           "Both bands trimmed, every corner (transistors, core extracted)",
           os.path.join(doc, "ds_bands.png"), legend=dict(fontsize=7))


def model_at(run, corner):
    p = need_file(os.path.join(run_dir(run, "model", corner), "blocks.json"))
    meta = json.load(open(p))["meta"]
    return sm.Susqen.from_file(p, float(meta["temp"]))


def plot_tune_codes(doc, tables):
    fig, ax = plt.subplots(**FIG)
    for c in TABLE_CORNERS:
        if c not in tables["tuning"]:
            raise SheetError(f"model_tables.json: no tuning table at {c}")
        rows = tables["tuning"][c]
        if [r["word"] for r in rows] != list(range(sm.N_WORD)):
            raise SheetError(f"model_tables.json: the tuning table at {c} is not the {sm.N_WORD} words")
        ax.plot([r["word"] for r in rows], [r["f_mhz"] / 1e3 for r in rows], color=COLOURS[c],
                marker="o", ms=2.5, lw=0.8, label=c)
    for f0 in (1.8, 2.0):
        ax.axhline(f0, color="0.6", lw=0.6, ls=":")
    ax.set_xticks(range(0, sm.N_WORD, 4))
    finish(fig, ax, "tune word (4 tune + ftune)", "peak (GHz)",
           "Peak of every tune word at its own trimmed q (model)",
           os.path.join(doc, "ds_tune_codes.png"), legend=dict(fontsize=7))


def plot_nf(run, doc):
    fig, ax = plt.subplots(**FIG)
    f = np.arange(1.6e9, 2.2e9 + 1e6, 2e6)
    for c in ("tt", "ss_hot"):
        m = model_at(run, c)
        for band, f0, ls in (("band_1g8", 1.8e9, "-"), ("band_2g0", 2.0e9, "--")):
            fig_ = figures(run_dir(run, band, c))
            word, q = trimmed_codes(fig_)
            ax.plot(f / 1e9, m.nf_db(f, word, q), color=COLOURS[c], ls=ls, lw=1,
                    label=f"{c}, {f0 / 1e9:.1f} GHz word {word}, q {q} (model)")
            ax.plot([f0 / 1e9], [fig_["nf_db"]], "o", color=COLOURS[c], ms=4)
    finish(fig, ax, "frequency (GHz)", "NF (dB)",
           "NF: lines the model, dots the transistors' .noise at the centre",
           os.path.join(doc, "ds_nf.png"), legend=dict(fontsize=6))


def plot_wakeup(run, doc):
    fig, ax = plt.subplots(**FIG)
    for c in ("tt", "ss_hot", "ff_cold"):
        d = run_dir(run, "wakeup", c)
        meta, mp, t, v = sqnmeas._load(d, "wake_2g0")
        f0 = sqnmeas.need(meta, "ftone", mp)  # the tone as simulated (benches/lib/wake1.sp)
        t_en = sqnmeas.need(meta, "t_en", mp)
        amp = sqnmeas.need(meta, "amp_avail", mp)
        tc, env = sqnmeas.cycle_envelope(t, v, f0, t_en, sqnmeas.need(meta, "t_off", mp))
        ax.plot((tc - t_en) * 1e9, 20 * np.log10(np.maximum(env, 1e-12) / amp), color=COLOURS[c],
                lw=1, label=c)
    ax.set_ylim(0, 40)
    finish(fig, ax, "time from the enable edge (ns)", "per-cycle gain (dB)",
           "Wake-up at 2.0 GHz, trimmed codes (transistors, core extracted)",
           os.path.join(doc, "ds_wakeup.png"), legend=dict(fontsize=7))


def plot_qtemp(doc, tables):
    fig, ax = plt.subplots(**FIG)
    for proc, col in (("tt", "k"), ("ss", "tab:red"), ("ff", "tab:green")):
        rows = tables["temperature"][proc]
        temps = [r["temp"] for r in rows]
        for band, ls in (("1.8 GHz", "-"), ("2.0 GHz", "--")):
            ax.plot(temps, [r[band]["q"] for r in rows], color=col, ls=ls, marker="o", ms=3, lw=1,
                    label=f"{proc} {band} trim")
            osc = [r[band]["q_osc"] if r[band]["q_osc"] is not None else np.nan for r in rows]
            ax.plot(temps, osc, color=col, ls=ls, marker="x", ms=4, lw=0.6, alpha=0.6)
    finish(fig, ax, "temperature (C)", "Q code",
           "Trimmed Q code (o) and lowest oscillating code (x), model",
           os.path.join(doc, "ds_qtemp.png"), legend=dict(fontsize=6, ncol=2))


def section(md_path, title):
    """The part of a generated Markdown file under '## title', up to the next heading."""
    text = open(need_file(md_path)).read()
    m = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
    if not m:
        raise SheetError(f"{md_path}: no section '{title}'")
    return m.group(1).strip()


def coils():
    """The coils line, read from the netlists that every bench simulates: the tank, gate and
    source coils' inductances in spice/susqen.spice and the Q that spice/sqn_coil.spice sizes
    their loss for."""
    top = open(need_file(os.path.join(ROOT, "spice", "susqen.spice"))).read()
    coil = open(need_file(os.path.join(ROOT, "spice", "sqn_coil.spice"))).read()
    lval = {}
    for name, what in (("xltp", "tank"), ("xlgp", "gate"), ("xlsp", "source")):
        m = re.search(rf"^{name}\s+\S+\s+\S+\s+sqn_coil\s+lval=([0-9.]+)n\s*$", top, re.M)
        if not m:
            raise SheetError(f"spice/susqen.spice: no coil {name} with lval in nH")
        lval[what] = m.group(1)
    m = re.search(r"^\.param rq = \{2\*3\.14159265\*([0-9.e]+)\*lval/([0-9.]+)\}", coil, re.M)
    if not m:
        raise SheetError("spice/sqn_coil.spice: no loss sized as 2*pi*f*lval/Q")
    f_ghz, q = float(m.group(1)) / 1e9, m.group(2)
    return (f"six, lumped and outside the drawn core: 2 x {lval['tank']} nH tank, 2 x {lval['gate']} nH "
            f"gate, 2 x {lval['source']} nH source, Q = {q} at {f_ghz:g} GHz")


# drawn blocks: configuration, cell, own row, its unit and what it is
DRAWN = [("core", "sqn_core", "tank_balance", "fF", "tank nodes' capacitance to ground, difference"),
         ("lna", "sqn_lna", "lna_rezin", "ohm", "input resistance a side at 1.9 GHz, worst corner"),
         ("bias", "sqn_bias", "pair_reference", "uA", "the pair's reference at tt, 27 C"),
         ("buffer", "sqn_buffer", "buffer_gain", "dB", "gain into 300 fF at 1.9 GHz, worst corner")]


def drawn_table(run):
    """The drawn blocks from their own sign-off runs beside the macro's (build/signoff/NAME):
    area, extracted wiring capacitance, verdict and own row; a missing run or figure fails."""
    lines = ["| block | area (um2) | wiring capacitance (fF) | its own row | figure | verdict |",
             "|---|---|---|---|---|---|"]
    for config, cell, row, unit, about in DRAWN:
        rep = json.load(open(need_file(os.path.join(os.path.dirname(run), config, "report.json"))))
        figs = rep.get("figures", {})
        for key in (f"{cell}.area_um2", f"{cell}.wiring_fF", f"spec.{row}"):
            if key not in figs:
                raise SheetError(f"{config}: no figure {key} in its report")
        lines.append(f"| `{cell}` | {figs[cell + '.area_um2']:,.0f} | {figs[cell + '.wiring_fF']:.0f} | "
                     f"{about} | {figs['spec.' + row]:.3g} {unit} | {rep['verdict']} |")
    return "\n".join(lines)



def run_made_by(run, tree):
    """Names the run: signoff's verdict, and that every input it lists (other than built
    files) equals this tree's file; a run of other files fails."""
    rep = json.load(open(need_file(os.path.join(run, "report.json"))))
    import hashlib
    differ = []
    for path, digest in rep["inputs"].items():
        if path.startswith("build/"):
            continue
        full = os.path.join(ROOT, path)
        if not os.path.isfile(full) or hashlib.sha256(open(full, "rb").read()).hexdigest() != digest:
            differ.append(path)
    if differ:
        raise SheetError(f"the run in {run} is not of this tree: {differ[:5]}")
    return (f"run of `signoff run signoff/susqen.toml` whose every listed input equals the file "
            f"of {tree} (verdict {rep['verdict']})")


def main(argv):
    run, doc, tree = argv[1:4]
    made_by = run_made_by(run, tree)
    tables = json.load(open(need_file(os.path.join(doc, "model_tables.json"))))
    plot_bands(run, doc)
    plot_tune_codes(doc, tables)
    plot_nf(run, doc)
    plot_wakeup(run, doc)
    plot_qtemp(doc, tables)
    subs = {
        "MADE_BY": made_by,
        "COILS": coils(),
        "ROWS": rows_table(run),
        "CODES": codes_table(run),
        "QSPREAD": qspread_table(run),
        "TUNING": section(os.path.join(doc, "model_tables.md"), "Tuning table"),
        "QTEMP": section(os.path.join(doc, "model_tables.md"), "Trimmed codes against temperature"),
        "HOLD": hold_table(run),
        "DRAWN": drawn_table(run),
        "SLOPE": "\n".join(line for line in open(need_file(os.path.join(doc, "slope.md"))).read()
                           .split("Residual per process and band", 1)[1].splitlines()
                           if line.startswith("|")),
        "SLOPE_MADE_BY": re.search(r"block runs \((.*?)\)\. Every", open(os.path.join(doc, "slope.md")).read(),
                                   re.S).group(1).replace("\n", " "),
        "SAFETY": section(os.path.join(doc, "model_tables.md"), "Safety table"),
        "SAFETY_CHECK": open(need_file(os.path.join(doc, "safety_check.md"))).read().split("\n", 2)[2].strip(),
        "TABLES_MADE_BY": re.search(r"from (.*?)\. Every", open(os.path.join(doc, "model_tables.md")).read(),
                                    re.S).group(1).replace("\n", " "),
    }
    text = open(need_file(os.path.join(doc, "datasheet.in.md"))).read()
    for k, v in subs.items():
        text = text.replace("{{" + k + "}}", v)
    left = re.findall(r"\{\{[A-Z_]+\}\}", text)
    if left:
        raise SheetError(f"datasheet.in.md: no value for {left}")
    with open(os.path.join(doc, "datasheet.md"), "w") as f:
        f.write(text)
    print("datasheet: wrote doc/datasheet.md and doc/ds_*.png")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SheetError, sm.ModelError, sqnmeas.MeasureError, KeyError) as e:
        print(f"datasheet: {e!r}", file=sys.stderr)
        sys.exit(1)
