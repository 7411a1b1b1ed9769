"""Susqen's model: the front end as its equations, read top to bottom like the reference
thesis's front-end analysis (Christensen, "Low Power RF Filtering for CMOS Transceivers":
ch. 2 the inductively degenerated LNA, ch. 5 the Q-enhanced LC tank and its negative
resistance, ch. 6 the front end), with every parameter taken from block runs of the
transistors at the same corner (model/blockruns.py; the drawn core as extracted).

All tank quantities are differential: v_d = v_p - v_n, i_d = (i_p - i_n)/2, Y = i_d/v_d
(a shunt admittance Y from each node to ground is Y/2 here; a coil from vdd to each node,
1/(2 Z_coil)). Common mode: v_c = (v_p + v_n)/2, i_c = i_p + i_n.

1. LNA (ch. 2): a Norton source. Gm(f) is the differential current it injects into the tank
   per volt of available source voltage v_s/2; Y_lna(f) its output admittance with the
   source connected; Zin(f) its differential input impedance (S11 against 100 ohm); S_lna(f)
   its output noise current (A^2/Hz), the source resistors noiseless. Its input's voltage
   and current per volt of source EMF and per volt of tank swing give S11 with the tank's
   swing fed back through the cascode (v_d = Gm (v_s/2) / Y_tank).
2. Tank (ch. 5), at the tune word T = 4 tune + ftune (0 to 31; a higher word lowers the
   frequency) and the Q code q:
       Y_tank(f; T, q) = Y_coil + Y_lna + Y_core(T, q) + Y_buf
       Y_coil = 1 / (2 (R + j w L))          the coil's R at the corner (the kit's m5 law)
       Y_core(T, q) = Y_core(T, 0) + Y_pair(q)
       Y_pair(q) = Y_core(T_ref, q) - Y_core(T_ref, 0)      about -gm(q)/2
       Y_buf                                  the follower's input with its 300 fF load: a
                                              negative conductance (design review R13)
   The drawn core is run at every word with the pair off and at every Q code at the one
   reference word T_ref (blockruns), so the pair's part is taken as the same at every word.
   Every element of the core's 2 x 3 matrix (7.) and its noise current s_id (6.) are composed
   the same way. The straps' series resistance couples the bank and the pair only in the
   second order of 2 R_strap |Y_bank|, about 0.02 at 1.9 GHz.
3. Gain from the available source voltage to the differential output (the specification's
   definition):
       H(f) = A_buf(f) * Gm(f) / Y_tank(f),     gain_db = 20 log10 |H|
4. Peak: the maximum of |H| (1 MHz grid over 1.2 to 2.8 GHz, parabola through the three
   points about it; the transistors' trim searches 1.4 to 2.4 GHz, which holds every word
   near either band).
   Loaded Q of the tank at its resonance f_r (Im Y_tank = 0):
       Q_L = (f_r / 2) * (d Im Y_tank / df) / Re Y_tank
5. Loop gain of the pair (ch. 5, Q-enhancement): at f_r of word T and code q,
       LG(T, q) = -Re Y_pair(q) / Re(Y_tank(T, q) - Y_pair(q))
   LG >= 1 (Re Y_tank <= 0 at f_r) oscillates. The oscillation code of a word is the lowest
   q with LG >= 1 (the safety table).
6. Noise (ch. 5: the pair adds noise comparable to the tank's own): differential output
       S_out = |A|^2 (S_lna + S_core + 4 k T Re Y_coil) / |Y_tank|^2 + S_buf
       S_src = |A Gm / Y_tank|^2 k T0 R_s          (R_s = 100 ohm at T0 = 290 K: EMF noise
                                                    4 k T0 R_s, available half of it)
       NF = 10 log10 ((S_out + S_src) / S_src)
7. Supply coupling (a ripple v_r on vdd): each block's 2 x 3 matrix (blockruns) gives the
   common mode on the tank through the coils, then the differential current that it and the
   ripple make:
       v_c / v_r = (2/Z_coil - sum Y_cr) / (2/Z_coil + sum Y_cc)
       v_d = -sum(Y_dc v_c + Y_dr v_r) / Y_tank
       v_out = A_d v_d + A_c v_c + A_r v_r,   psr_db = gain_db - 20 log10 |v_out / v_r|
   The blocks' conversion comes from the drawn core's asymmetry; the block runs have no
   mismatch, so this is the nominal coupling, not the specification's mismatch row.
8. Trim (the specification's rule over the 32 words, as benches/lib/trim.sp runs it on the
   transistors):
   a. at q = 0, the coarse word 4c (c = 0..7) whose peak is nearest the target, the lowest c
      on a tie; then the words 4c + k for k = -3, -2, -1, 1, 2, 3 that lie in 0..31, in that
      order: the word nearest the target among 4c and these, the word measured first on a tie;
   b. with that word, the lowest q whose rejection at both 200 MHz offsets is at least
      10 dB + GUARD_DB; where no q meets, the q with the best worse side;
   c. the word again at that q (as in a.), and b. once more if it moved.
   trim.sp reaches the same word by a walk toward the target that stops where the peak no
   longer comes nearer, because the peaks fall monotonically as the word rises.
"""
import json
import math
import os

import numpy as np

K_B = 1.380649e-23
T0 = 290.0
R_S = 100.0
OFFSET = 200e6
REJ_DB = 10.0
GUARD_DB = 0.2              # the transistors' trim guard (benches/lib/trim.sp)
N_WORD, N_Q = 32, 16
FINE_STEPS = (-3, -2, -1, 1, 2, 3)
F_FINE = np.arange(1.2e9, 2.8e9 + 0.5e6, 1e6)


class ModelError(Exception):
    """Block results that are missing, garbled or out of range: no figure is made."""


def _c(x, n, what):
    """A complex array from {'re': [...], 'im': [...]}, of length n, finite."""
    if not isinstance(x, dict) or set(x) != {"re", "im"}:
        raise ModelError(f"{what}: not a complex array")
    re, im = np.asarray(x["re"], float), np.asarray(x["im"], float)
    if re.shape != (n,) or im.shape != (n,):
        raise ModelError(f"{what}: not {n} values")
    a = re + 1j * im
    if not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: not {n} finite values")
    return a


def word_bits(word):
    """(tune, ftune) of a tune word."""
    return word >> 2, word & 3


def _r(x, n, what):
    a = np.asarray(x, float)
    if a.shape != (n,) or not np.all(np.isfinite(a)):
        raise ModelError(f"{what}: not {n} finite values")
    return a


MATRIX = ("y_dd", "y_dc", "y_dr", "y_cd", "y_cc", "y_cr")


class Susqen:
    """The macro at one corner: block parameters in, figures out."""

    def __init__(self, data, temp_c):
        try:
            self.freq = _r(data["freq"], len(data["freq"]), "freq")
            n = len(self.freq)
            if n < 3 or np.any(np.diff(self.freq) <= 0):
                raise ModelError("freq: not rising")
            lna, buf, core, coil = data["lna"], data["buf"], data["core"], data["coil"]
            self.lna = {k: _c(lna[k], n, "lna." + k)
                        for k in MATRIX + ("gm", "vin_sig", "iin_sig", "vin_dm", "iin_dm")}
            self.lna["s_id"] = _r(lna["s_id"], n, "lna.s_id")
            self.buf = {k: _c(buf[k], n, "buf." + k) for k in MATRIX + ("a_d", "a_c", "a_r")}
            self.buf["s_vo"] = _r(buf["s_vo"], n, "buf.s_vo")
            ref = data["core_ref"]
            if isinstance(ref, bool) or not isinstance(ref, int) or not 0 <= ref < N_WORD:
                raise ModelError(f"core_ref: {ref!r} is not a tune word")
            runs = {}
            for w, q in [(w, 0) for w in range(N_WORD)] + [(ref, q) for q in range(1, N_Q)]:
                c = core[f"{w},{q}"]
                d = {k: _c(c[k], n, f"core[{w},{q}].{k}") for k in MATRIX}
                d["s_id"] = _r(c["s_id"], n, f"core[{w},{q}].s_id")
                runs[w, q] = d
            self.z_coil = _c(coil["z"], n, "coil.z")
        except (KeyError, TypeError) as e:
            raise ModelError(f"block results incomplete: {e!r}") from None
        if (np.any(self.lna["s_id"] < 0) or np.any(self.buf["s_vo"] < 0)
                or any(np.any(d["s_id"] < 0) for d in runs.values())):
            raise ModelError("negative noise density in a block result")
        self.core_ref = ref
        self.core = {}
        for w in range(N_WORD):
            for q in range(N_Q):
                self.core[w, q] = {k: runs[w, 0][k] + runs[ref, q][k] - runs[ref, 0][k]
                                   for k in MATRIX + ("s_id",)}
        self.temp_k = temp_c + 273.15

    @classmethod
    def from_file(cls, path, temp_c):
        if not os.path.isfile(path):
            raise ModelError(f"missing block results {path}")
        try:
            with open(path) as f:
                doc = json.load(f)
        except json.JSONDecodeError as e:
            raise ModelError(f"{path}: not JSON: {e}") from None
        return cls(doc["blocks"] if "blocks" in doc else doc, temp_c)

    # ------------------------------------------------------------------ interpolation
    def _at(self, a, f):
        f = np.asarray(f, float)
        if np.any(f < self.freq[0] - 1) or np.any(f > self.freq[-1] + 1):
            raise ModelError(f"frequency outside the block runs' {self.freq[0]:g} to {self.freq[-1]:g} Hz")
        if np.iscomplexobj(a):
            return np.interp(f, self.freq, a.real) + 1j * np.interp(f, self.freq, a.imag)
        return np.interp(f, self.freq, a)

    def _coil(self, f):
        # Z_coil = R + j w L, with R and L read from the coil's run at each frequency
        w = 2 * math.pi * self.freq
        r = np.interp(f, self.freq, self.z_coil.real)
        ell = np.interp(f, self.freq, self.z_coil.imag / w)
        return r + 2j * math.pi * np.asarray(f) * ell

    # ------------------------------------------------------------------ 2. tank
    def y_coil(self, f):
        return 1 / (2 * self._coil(f))

    def y_pair(self, f, word, q):
        return self._at(self.core[word, q]["y_dd"] - self.core[word, 0]["y_dd"], f)

    def y_tank(self, f, word, q):
        return (self.y_coil(f) + self._at(self.lna["y_dd"], f)
                + self._at(self.core[word, q]["y_dd"], f) + self._at(self.buf["y_dd"], f))

    # ------------------------------------------------------------------ 3. gain
    def h(self, f, word, q):
        return self._at(self.buf["a_d"], f) * self._at(self.lna["gm"], f) / self.y_tank(f, word, q)

    def gain_db(self, f, word, q):
        return 20 * np.log10(np.abs(self.h(f, word, q)))

    # ------------------------------------------------------------------ 4. peak, Q
    def peak(self, word, q):
        g = self.gain_db(F_FINE, word, q)
        i = int(np.argmax(g))
        fpk = F_FINE[i]
        if 0 < i < len(g) - 1:
            den = g[i - 1] - 2 * g[i] + g[i + 1]
            if den < 0:
                fpk += 0.5 * (g[i - 1] - g[i + 1]) / den * (F_FINE[1] - F_FINE[0])
        return fpk

    def resonance(self, word, q):
        """f_r where Im Y_tank crosses zero upward (the tank's resonance), by interpolation
        on the 1 MHz grid; None when it does not cross inside the runs' sweep."""
        b = self.y_tank(F_FINE, word, q).imag
        up = np.nonzero((b[:-1] < 0) & (b[1:] >= 0))[0]
        if len(up) == 0:
            return None
        i = up[0]
        return F_FINE[i] + (F_FINE[i + 1] - F_FINE[i]) * (-b[i]) / (b[i + 1] - b[i])

    def loaded_q(self, word, q):
        fr = self.resonance(word, q)
        if fr is None:
            return float("nan")
        df = 1e6
        db = (self.y_tank(fr + df, word, q).imag - self.y_tank(fr - df, word, q).imag) / (2 * df)
        return float(fr / 2 * db / self.y_tank(fr, word, q).real)

    # ------------------------------------------------------------------ 5. loop gain
    def loop_gain(self, word, q):
        fr = self.resonance(word, q)
        if fr is None:
            raise ModelError(f"word {word}, q {q}: no resonance inside the block runs' sweep")
        yp = self.y_pair(fr, word, q)
        rest = self.y_tank(fr, word, q) - yp
        return float(-yp.real / rest.real)

    def oscillation_code(self, word):
        """The lowest q whose loop gain reaches 1, or None when none does."""
        for q in range(N_Q):
            if self.loop_gain(word, q) >= 1:
                return q
        return None

    # ------------------------------------------------------------------ 6. noise
    def noise(self, f, word, q):
        """(output noise of the blocks, output noise of the source), V^2/Hz, differential."""
        a2 = np.abs(self._at(self.buf["a_d"], f)) ** 2
        z2 = 1 / np.abs(self.y_tank(f, word, q)) ** 2
        s_coil = 4 * K_B * self.temp_k * self.y_coil(f).real
        s_tank = self._at(self.lna["s_id"], f) + self._at(self.core[word, q]["s_id"], f) + s_coil
        s_out = a2 * s_tank * z2 + self._at(self.buf["s_vo"], f)
        s_src = np.abs(self.h(f, word, q)) ** 2 * K_B * T0 * R_S
        return s_out, s_src

    def nf_db(self, f, word, q):
        s_out, s_src = self.noise(f, word, q)
        return 10 * np.log10((s_out + s_src) / s_src)

    # ------------------------------------------------------------------ 7. supply
    def supply_gain(self, f, word, q):
        blocks = (self.lna, self.buf, self.core[word, q])
        y2 = 2 / self._coil(f)
        s_cr = sum(self._at(b["y_cr"], f) for b in blocks)
        s_cc = sum(self._at(b["y_cc"], f) for b in blocks)
        vc = (y2 - s_cr) / (y2 + s_cc)
        i_d = sum(self._at(b["y_dc"], f) * vc + self._at(b["y_dr"], f) for b in blocks)
        vd = -i_d / self.y_tank(f, word, q)
        return (self._at(self.buf["a_d"], f) * vd + self._at(self.buf["a_c"], f) * vc
                + self._at(self.buf["a_r"], f))

    def psr_db(self, f, word, q):
        return self.gain_db(f, word, q) - 20 * np.log10(np.abs(self.supply_gain(f, word, q)))

    # ------------------------------------------------------------------ S11
    def s11_db(self, f, word, q):
        """S11 against 100 ohm with the tank's swing fed back through the LNA: per volt of
        source EMF, v_in = v_in(sig) + v_in(dm) v_d and i_in likewise, v_d = Gm/(2 Y_tank)."""
        vd = self._at(self.lna["gm"], f) / (2 * self.y_tank(f, word, q))
        vin = self._at(self.lna["vin_sig"], f) + self._at(self.lna["vin_dm"], f) * vd
        iin = self._at(self.lna["iin_sig"], f) + self._at(self.lna["iin_dm"], f) * vd
        zin = vin / iin
        return 20 * np.log10(np.abs((zin - R_S) / (zin + R_S)))

    # ------------------------------------------------------------------ 8. trim
    def rejection(self, target, word, q):
        g = self.gain_db(np.array([target - OFFSET, target, target + OFFSET]), word, q)
        return g[1] - g[0], g[1] - g[2]

    def nearest_word(self, target, q):
        coarse = [(w, abs(self.peak(w, q) - target)) for w in range(0, N_WORD, 4)]
        word, err = min(coarse, key=lambda x: x[1])
        centre = word
        for k in FINE_STEPS:
            w = centre + k
            if 0 <= w < N_WORD:
                e = abs(self.peak(w, q) - target)
                if e < err:
                    word, err = w, e
        return word

    def q_search(self, target, word):
        best_q, best_r = 0, -1e12
        for q in range(N_Q):
            worse = min(self.rejection(target, word, q))
            if worse > best_r:
                best_q, best_r = q, worse
            if worse >= REJ_DB + GUARD_DB:
                return q, True
        return best_q, False

    def trim(self, target):
        """(tune word, q code, met) by the specification's rule (see 8. above)."""
        q, ok, w_sel = 0, False, None
        for n in range(2):
            w = self.nearest_word(target, q)
            if n > 0 and w == w_sel:
                break
            w_sel = w
            q, ok = self.q_search(target, w)
        return w_sel, q, ok

    def figures(self, target):
        """Every figure of one band at the model's own trim."""
        word, q, ok = self.trim(target)
        rlo, rhi = self.rejection(target, word, q)
        fr = self.resonance(word, q)
        band = np.arange(1.8e9, 2.0e9 + 0.5e6, 1e6)
        osc = self.oscillation_code(word)
        tune, ftune = word_bits(word)
        return {
            "word": word, "tune": tune, "ftune": ftune, "q": q, "trim_ok": int(ok),
            "gain_db": float(self.gain_db(target, word, q)),
            "peak_err_mhz": abs(self.peak(word, q) - target) / 1e6,
            "rej_lo_db": float(rlo), "rej_hi_db": float(rhi),
            "nf_db": float(self.nf_db(target, word, q)),
            "psr_db": float(self.psr_db(target, word, q)),
            "s11_db": float(np.max(self.s11_db(band, word, q))),
            "loaded_q": self.loaded_q(word, q),
            "f_res_mhz": (fr or float("nan")) / 1e6,
            "loop_gain": self.loop_gain(word, q),
            "loop_gain_next": self.loop_gain(word, q + 1) if q < N_Q - 1 else float("nan"),
            "q_osc": -1 if osc is None else osc,
        }
