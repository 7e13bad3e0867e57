"""The follower's loop gain from the node equations of the three stages, Cm1 and the DFC branch."""
from dataclasses import dataclass

import control
import numpy as np

NODES = ("v1", "v2", "out", "x")


@dataclass
class Params:
    """Small-signal values at one corner (SI units); names as in the architecture."""
    gm1: float   # first stage, inp - inn to the current into v1 (inverting)
    g1: float    # conductance at v1 (first stage, DAC, M5's gate side)
    c1: float    # capacitance from v1 to ground, Cm1 not included
    gm2: float   # second stage, v1 to the current into v2 (non-inverting)
    g2: float    # conductance at v2
    c2: float    # capacitance from v2 to ground (stage 2's output, ML's gate), Cm2 and Cgl not included
    gml: float   # output stage, v2 to the current out of out (inverting)
    go: float    # output stage's own conductance at out
    co: float    # output stage's own capacitance at out, Cm1 and Cgl not included
    cgl: float   # ML's gate-drain capacitance, v2 to out
    cm1: float   # Miller capacitor, v1 to out
    gm4: float   # M9, v2 to the current out of X (gm4 = gm9)
    gx: float    # conductance at X: Rx in series with xb's source, and M9, M10
    cx: float    # capacitance from X to ground, Cm2 not included
    cm2: float   # DFC capacitor, X to v2
    rl: float = 10e3
    cl: float = 100e-12

    def matrices(self):
        """G and C of the four node equations, and the input vector b, in

            (G + s C) v = b (vp - vn),   v = (v1, v2, out, x)

        node v1:  (g1 + s c1) v1 + s cm1 (v1 - out)                     = -gm1 (vp - vn)
        node v2:  (g2 + s c2) v2 + s cgl (v2 - out) + s cm2 (v2 - x)    = gm2 v1
        node out: (go + 1/rl + s (co + cl)) out + s cm1 (out - v1)
                  + s cgl (out - v2)                                    = -gml v2
        node x:   (gx + s cx) x + s cm2 (x - v2)                        = -gm4 v2
        """
        G = np.array([
            [self.g1, 0.0, 0.0, 0.0],
            [-self.gm2, self.g2, 0.0, 0.0],
            [0.0, self.gml, self.go + 1.0 / self.rl, 0.0],
            [0.0, self.gm4, 0.0, self.gx],
        ])
        C = np.array([
            [self.c1 + self.cm1, 0.0, -self.cm1, 0.0],
            [0.0, self.c2 + self.cgl + self.cm2, -self.cgl, -self.cm2],
            [-self.cm1, -self.cgl, self.co + self.cl + self.cm1 + self.cgl, 0.0],
            [0.0, -self.cm2, 0.0, self.cx + self.cm2],
        ])
        b = np.array([-self.gm1, 0.0, 0.0, 0.0])
        return G, C, b

    def loop_gain(self) -> control.StateSpace:
        """The follower's loop gain T(s) = out / (vp - vn): C v' = -G v + b u."""
        G, C, b = self.matrices()
        Ci = np.linalg.inv(C)
        out = np.zeros((1, 4))
        out[0, NODES.index("out")] = 1.0
        return control.ss(-Ci @ G, (Ci @ b).reshape(4, 1), out, np.zeros((1, 1)))

    def inner_damping(self) -> float:
        """The architecture's estimate of the inner pair's damping,
        zeta = gm4 CL / (2 sqrt(C2 CL gm2 gmL)), which leaves out Cm2's size."""
        return self.gm4 * self.cl / (2.0 * np.sqrt(self.c2 * self.cl * self.gm2 * self.gml))

    def inner_pair_hz(self) -> float:
        """The inner pair's natural frequency, sqrt(gm2 gmL / (C2 CL)) / 2 pi."""
        return np.sqrt(self.gm2 * self.gml / (self.c2 * self.cl)) / (2 * np.pi)


def least_damped_pair(T):
    """The complex pole pair of T(s) with the least damping: (zeta, natural frequency
    in Hz), zeta = -Re(p) / |p|; (1, 0) if every pole is real."""
    pairs = [p for p in T.poles() if p.imag > 0]
    if not pairs:
        return 1.0, 0.0
    p = min(pairs, key=lambda q: -q.real / abs(q))
    return float(-p.real / abs(p)), float(abs(p) / (2 * np.pi))


@dataclass
class Margins:
    gain_db: float
    ugb_hz: float
    pm_deg: float
    gm_db: float


def margins(T, f_lo: float = 1.0, f_hi: float = 1e9, points_per_decade: int = 200) -> Margins:
    """DC gain, the last unity crossing, the phase margin there (phase unwrapped from DC),
    and the gain margin at the first -180 deg crossing above it (inf if none)."""
    f = np.logspace(np.log10(f_lo), np.log10(f_hi),
                    int(points_per_decade * np.log10(f_hi / f_lo)) + 1)
    resp = np.array([complex(T(2j * np.pi * fk)) for fk in f])
    mag = np.abs(resp)
    ph = np.unwrap(np.angle(resp))
    if np.real(resp[0]) < 0:
        raise ValueError("loop gain is negative at DC: not negative feedback")
    above = np.nonzero(mag >= 1.0)[0]
    if above.size == 0 or above[-1] == f.size - 1:
        raise ValueError("loop gain has no unity crossing inside the sweep")
    i = above[-1]
    lf = np.log10(f)
    t = (0.0 - np.log10(mag[i])) / (np.log10(mag[i + 1]) - np.log10(mag[i]))
    ugb = 10 ** (lf[i] + t * (lf[i + 1] - lf[i]))
    ph_u = ph[i] + t * (ph[i + 1] - ph[i])
    pm = 180.0 + np.degrees(ph_u)
    gm = np.inf
    cross = np.nonzero((np.degrees(ph[:-1]) > -180) & (np.degrees(ph[1:]) <= -180))[0]
    for k in cross:
        if f[k] > ugb:
            gm = -20 * np.log10(mag[k])
            break
    return Margins(gain_db=float(20 * np.log10(mag[0])), ugb_hz=float(ugb),
                   pm_deg=float(pm), gm_db=float(gm))


def follower_step(T, t_end: float = 5e-6, n: int = 2001):
    """The closed-loop follower out / vp = T / (1 + T) for a unit step: (t, y)."""
    closed = control.feedback(T, 1)
    t = np.linspace(0.0, t_end, n)
    resp = control.step_response(closed, T=t)
    return resp.time, np.asarray(resp.outputs).ravel()
