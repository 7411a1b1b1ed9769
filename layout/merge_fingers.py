"""merge_fingers.py -- the drawn core's extracted netlist with its parallel fingers merged, for
simulation.

    python3 layout/merge_fingers.py build/extracted/sqn_core.spice build/extracted/sqn_core.merged.spice

Magic extracts every gate stripe of a multi-finger transistor as a device of its own: the drawn
core's 496 devices hold 352 transistor fingers that merge into 115 devices. In ngspice each
finger costs one BSIM4 evaluation (with its body-resistance network) a Newton iteration, and
they are two thirds of the whole macro's simulation time. Fingers whose four terminals, model,
w, l and other sizes are equal are one device electrically: this writes them as one instance
with m = n (every current, charge and noise of the device times n) and the junction areas and
perimeters averaged over the fingers (ad, as, pd and ps summed over the fingers, each taken in
the orientation of the first, then divided by n), so that m times them is the fingers' sum. The
kit's mismatch scales with 1/sqrt(w*l*mult): mult = n gives the merged device the spread of the
n fingers' mean, which is what n independent fingers in parallel have. Every other line
(capacitors, resistors, MIMs, comments, subcircuit lines) is kept as it is, in its place.

Coupling capacitors under COUPLING_MIN (0.05 fF) between two nets that are not the ground net
are written as one capacitor from each net to ground, so that every net keeps its total
capacitance. In the redrawn core they are 589 of 1245 capacitors, 6.7 of 1390 fF, most of them
between the bank's bias and gate nodes; as couplings they fill the circuit matrix and cost about
a fifth of each transient step, and grounding them moved no figure at tt by more than 0.02 dB
or 0.2 MHz (doc/failures.md, 46).

The same merge is what signoff's LVS does before it compares sizes. The merged netlist is
checked by signoff like any extraction (`extracted` in signoff/susqen.toml: it must match the
schematic and hold Magic's capacitance).

Exits non-zero, writing nothing, on an input with no subcircuit, a transistor line it cannot
read (a missing size, a terminal count other than four), a line already carrying m or mult, a
capacitor whose value is not a number, or a small coupling in a subcircuit with no ground port.
"""
import sys

FET = ("sky130_fd_pr__nfet", "sky130_fd_pr__pfet")
AREAS = ("ad", "as", "pd", "ps")
COUPLING_MIN = 0.05e-15
GROUND = "vss"


class NetlistError(ValueError):
    pass


def _join_continuations(text):
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line)
    return out


def _fet(line):
    """(name, d, g, s, b, model, params) of a transistor line, or None for any other line."""
    t = line.split()
    if not t or t[0][0] not in "xX":
        return None
    models = [i for i, w in enumerate(t) if w.startswith(FET)]
    if not models:
        return None
    i = models[0]
    if i != 5:
        raise NetlistError(f"a transistor without four terminals: {line!r}")
    params = {}
    for w in t[i + 1:]:
        if "=" not in w:
            raise NetlistError(f"a size that is not name=value: {line!r}")
        k, v = w.split("=", 1)
        params[k.lower()] = v
    for k in ("m", "mult"):
        if k in params:
            raise NetlistError(f"a transistor that is already multiplied ({k}): {line!r}")
    for k in ("w", "l") + AREAS:
        if k not in params:
            raise NetlistError(f"a transistor without {k}: {line!r}")
        try:
            float(params[k])
        except ValueError as e:
            raise NetlistError(f"a size that is not a number ({k}): {line!r}") from e
    return t[0], t[1], t[2], t[3], t[4], t[i], params


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(word):
    """A SPICE number (1.5e-17, 0.04f, 2p ...) in SI units."""
    w = word.lower()
    k = 1.0
    if w and w[-1] in SCALE:
        w, k = w[:-1], SCALE[w[-1]]
    return float(w) * k


def _small_coupling(line):
    """(name, a, b, value) of a capacitor under COUPLING_MIN between two nets that are not
    ground, or None for any other line."""
    t = line.split()
    if len(t) != 4 or t[0][0] not in "cC" or GROUND in (t[1], t[2]) or t[1] == t[2]:
        return None
    try:
        value = _value(t[3])
    except ValueError:
        raise NetlistError(f"a capacitor whose value is not a number: {line!r}") from None
    if value >= COUPLING_MIN:
        return None
    return t[0], t[1], t[2], value


def merge(text):
    """The netlist text with parallel fingers merged; returns (text, fingers in, devices out)."""
    lines = _join_continuations(text)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise NetlistError("no .subckt in the netlist")
    out, groups, order = [], {}, []
    n_in = n_out = 0
    grounded = any(GROUND in l.split() for l in lines if l.lower().startswith(".subckt"))

    def flush():
        nonlocal n_out
        n_out += len(order)
        for key in order:
            devs = groups[key]
            name, d, g, s, b, model, p0 = devs[0]
            tot = dict.fromkeys(AREAS, 0.0)
            for (_, dd, _, ss, _, _, p) in devs:
                same = (dd, ss) == (d, s)
                tot["ad"] += float(p["ad"] if same else p["as"])
                tot["pd"] += float(p["pd"] if same else p["ps"])
                tot["as"] += float(p["as"] if same else p["ad"])
                tot["ps"] += float(p["ps"] if same else p["pd"])
            n = len(devs)
            rest = " ".join(f"{k}={v}" for k, v in p0.items() if k not in AREAS)
            areas = " ".join(f"{k}={tot[k] / n:.6g}" for k in AREAS)
            mult = f" m={n} mult={n}" if n > 1 else ""
            out.append(f"{name} {d} {g} {s} {b} {model} {areas} {rest}{mult}")
        groups.clear()
        order.clear()

    for line in lines:
        c = _small_coupling(line)
        if c is not None:
            if not grounded:
                raise NetlistError(f"a coupling to ground, and no port {GROUND}: {line!r}")
            name, na, nb, value = c
            out.append(f"{name}_a {na} {GROUND} {value:.6g}")
            out.append(f"{name}_b {nb} {GROUND} {value:.6g}")
            continue
        f = _fet(line)
        if f is None:
            if line.lower().startswith(".ends"):
                flush()
            out.append(line)
            continue
        n_in += 1
        name, d, g, s, b, model, p = f
        sizes = tuple(sorted((k, v) for k, v in p.items() if k not in AREAS))
        key = (model, frozenset((d, s)), g, b, sizes)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(f)
    if order:
        raise NetlistError("transistors after the last .ends")
    return "\n".join(out) + "\n", n_in, n_out


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as fh:
            text, n_in, n_out = merge(fh.read())
    except (OSError, NetlistError) as e:
        print(f"merge_fingers: {e}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as fh:
        fh.write(f"* merged by layout/merge_fingers.py from {argv[1]}: {n_in} fingers as {n_out} devices\n")
        fh.write(text)
    print(f"merge_fingers: {n_in} fingers as {n_out} devices -> {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
