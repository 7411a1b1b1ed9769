"""wiring.py -- the whole macro at fixed codes with drawn blocks from Magic's resistance
extraction, against the signed-off netlists (C-only extractions, the parent's wiring estimates).

    python3 scripts/wiring.py RUN RCDIR OUT.md "made by" "codes"

RUN is the run folder of `signoff sim signoff/crossings.toml wiring --corner tt --at ...` (its
run.sp and cells.spice). RCDIR holds CELL.spice for each drawn cell (signoff's extraction with
parasitics = "rc", `signoff extract ... --to RCDIR`). For each column (one drawn cell at a time, then all four) the script
copies the run, puts the cells' resistance extractions in place of their subcircuits in
cells.spice, shorts the parent's estimates of those cells' wiring (ESTIMATES: the resistance
extraction holds the same wiring), and runs ngspice there with the same start-up file,
all columns at once, one thread each; it writes the signed-off run's figures and each column's
difference from them.

Magic writes room-temperature sheet values at every corner, so the comparison is made at tt
only. Exits non-zero when a run fails, a figure is missing from either run, a cell has no
resistance extraction, or an estimate of a swapped cell is not found exactly once.
"""
import os
import re
import shutil
import subprocess
import sys

CELLS = ("sqn_lna", "sqn_core", "sqn_buffer", "sqn_bias")
# columns: one drawn block from its resistance extraction at a time, then all four
VARIANTS = [("LNA", ("sqn_lna",)), ("buffer", ("sqn_buffer",)), ("bias", ("sqn_bias",)),
            ("core", ("sqn_core",)), ("all four", CELLS)]
FIGURES = ("gain", "peak", "rej_lo", "rej_hi", "nf")
BANDS = ("1g8", "2g0")
UNITS = {"peak": "MHz"}
# the parent's estimates of each drawn cell's wiring resistance (spice/susqen.spice), shorted
# where that cell comes from its resistance extraction, which holds the same wiring
ESTIMATES = {"sqn_core": ("rstp", "rstn"), "sqn_lna": ("xrgp", "xrgn", "rlsp", "rlsn")}


class WiringError(Exception):
    pass


def figures(log_text):
    """name -> value of every `name = value` line an ngspice run printed."""
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", log_text, re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def replace_subckt(text, cell, body):
    """cells.spice text with the subcircuit `cell` replaced by `body`."""
    pat = re.compile(r"^\.subckt\s+%s\b.*?^\.ends\b[^\n]*\n" % re.escape(cell), re.M | re.S | re.I)
    if len(pat.findall(text)) != 1:
        raise WiringError(f"{cell}: not exactly one subcircuit in cells.spice")
    return pat.sub(lambda _: body.rstrip("\n") + "\n", text)


def short_estimates(text, names):
    """text with each element named in names (the parent's estimate of a wiring resistance)
    written as a 0 V source between its first two nodes; also the count written."""
    out, n = [], 0
    for line in text.splitlines():
        t = line.split()
        if t and t[0].lower() in names:
            out.append(f"v{t[0]} {t[1]} {t[2]} 0")
            n += 1
        else:
            out.append(line)
    return "\n".join(out) + "\n", n


def rc_subckt(path):
    """the .subckt ... .ends block of a resistance extraction."""
    text = open(path).read()
    m = re.search(r"^\.subckt\b.*?^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not m:
        raise WiringError(f"{path}: no subcircuit")
    return m.group(0)


def build_rc_run(run, rcdir, dest, cells_rc):
    """a copy of the run with the cells in cells_rc from their resistance extraction."""
    if os.path.exists(dest):
        shutil.rmtree(dest)
    shutil.copytree(run, dest)
    cells = open(os.path.join(dest, "cells.spice")).read()
    for cell in cells_rc:
        path = os.path.join(rcdir, cell + ".spice")
        if not os.path.isfile(path):
            raise WiringError(f"no resistance extraction {path}")
        cells = replace_subckt(cells, cell, rc_subckt(path))
    names = {e for cell in cells_rc for e in ESTIMATES.get(cell, ())}
    run_sp = open(os.path.join(dest, "run.sp")).read()
    cells, n1 = short_estimates(cells, names)
    run_sp, n2 = short_estimates(run_sp, names)
    if n1 + n2 != len(names):
        raise WiringError(f"the parent's estimates {sorted(names)}: {n1 + n2} found")
    open(os.path.join(dest, "run.sp"), "w").write(run_sp)
    open(os.path.join(dest, "cells.spice"), "w").write(cells)


def run_ngspice(folders, spiceinit_dir):
    """runs ngspice in every folder at once (one thread each); figures per folder."""
    env = dict(os.environ, SPICE_USERINIT_DIR=spiceinit_dir)
    procs = []
    for folder in folders:
        log = open(os.path.join(folder, "run.log"), "w")
        procs.append((folder, log, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                    stdout=log, stderr=subprocess.STDOUT, env=env)))
    out = {}
    for folder, log, p in procs:
        rc = p.wait()
        log.close()
        if rc != 0:
            raise WiringError(f"ngspice failed in {folder} (exit {rc})")
        out[folder] = figures(open(os.path.join(folder, "run.log")).read())
    return out


def table(est, rc, made_by, codes):
    """rc: variant name -> figures, in column order."""
    names = list(rc)
    lines = [
        "# Wiring resistance against Magic's resistance extraction",
        "",
        "Generated by `scripts/wiring.py` (`make wiring`) from " + made_by + ".",
        "",
        "The whole macro at fixed codes (" + codes + ") at tt, no trim. The first column is the "
        "signed-off netlist: each drawn block's C-only extraction with its fingers merged, and "
        "the parent's wiring estimates. Each other column puts Magic's resistance extraction "
        "in place of one drawn block, or of all four, and gives its figure's difference from "
        "the first column. Where a block is from its resistance extraction, the parent's "
        "estimates of that block's wiring (the core's straps, the LNA's gate and source) are "
        "shorted, because that extraction holds the same wiring. Magic writes "
        "room-temperature sheet values at every corner, so only tt is compared.",
        "",
        "| figure | signed-off | " + " | ".join(names) + " |",
        "|---|---|" + "---|" * len(names),
    ]
    for band in BANDS:
        for f in FIGURES:
            key = f"{f}_{band}_{'mhz' if f == 'peak' else 'db'}"
            cols = []
            for n in names:
                if key not in rc[n]:
                    raise WiringError(f"figure {key} missing from the run {n}")
                cols.append(f"{rc[n][key] - est[key]:+.2f}")
            if key not in est:
                raise WiringError(f"figure {key} missing from the signed-off run")
            unit = UNITS.get(f, "dB")
            lines.append(f"| {key} | {est[key]:.2f} {unit} | " + " | ".join(cols) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 6:
        print(__doc__)
        return 2
    run, rcdir, out, made_by, codes = argv[1:]
    try:
        if not os.path.isfile(os.path.join(run, "run.sp")):
            raise WiringError(f"{run}: no run.sp")
        init = os.path.join(os.path.dirname(os.path.dirname(os.path.dirname(run))), "spice")
        if not os.path.isfile(os.path.join(init, ".spiceinit")):
            raise WiringError(f"no signoff start-up file in {init}")
        est = figures(open(os.path.join(run, "run.log")).read())
        folders = {}
        for name, cells_rc in VARIANTS:
            folders[name] = os.path.join(os.path.dirname(os.path.abspath(rcdir)), "run_" + name.replace(" ", "_"))
            build_rc_run(run, rcdir, folders[name], cells_rc)
        got = run_ngspice(list(folders.values()), os.path.abspath(init))
        rc = {name: got[folders[name]] for name, _ in VARIANTS}
        text = table(est, rc, made_by, codes)
    except (WiringError, OSError) as e:
        print(f"wiring: {e}")
        return 1
    open(out, "w").write(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
