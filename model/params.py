"""The model's parameters from the block decks' Y-parameters (model/decks.py), node by node."""
import math

from .decks import F_HI, F_LO
from .loop import Params


class ParamError(ValueError):
    """A block deck's answer cannot give a parameter (missing, or of the wrong sign)."""


def _y(figs: dict, name: str, tag: str) -> complex:
    try:
        return complex(figs[f"{name}_{tag}_re"], figs[f"{name}_{tag}_im"])
    except KeyError as exc:
        raise ParamError(f"missing figure {exc.args[0]}") from None


def g_of(figs, name):
    """Conductance: the real part at F_LO."""
    return _y(figs, name, "lo").real


def c_of(figs, name):
    """Capacitance: the susceptance at F_HI over omega."""
    return _y(figs, name, "hi").imag / (2 * math.pi * F_HI)


def _positive(**values):
    for k, v in values.items():
        if not (v > 0 and math.isfinite(v)):
            raise ParamError(f"{k} = {v:g}: expected a positive number")


def from_blocks(s1: dict, s2: dict, so: dict, dfc: dict, rl=10e3, cl=100e-12) -> Params:
    """s1: first stage with the DAC (drives vp, vv1); s2: second stage (vv1, vv2);
    so: output stage with Cm1 (vv1, vv2, vo); dfc: the DFC block driven at v2.

    y_A_B is the current into the block at port A for 1 V at port B, the others held.
    """
    gm1 = g_of(s1, "y_v1_p")              # inp up: the stage draws current out of v1
    gm2 = -g_of(s2, "y_v2_v1")            # v1 up: the stage pushes current into v2
    gml = g_of(so, "y_o_v2")              # v2 up: ML draws current out of out
    cm1 = -c_of(so, "y_v1_o")             # Miller capacitor between v1 and out
    cgl = -c_of(so, "y_v2_o")             # ML's gate to drain
    g1 = g_of(s1, "y_v1_v1") + g_of(s2, "y_v1_v1") + g_of(so, "y_v1_v1")
    c1 = c_of(s1, "y_v1_v1") + c_of(s2, "y_v1_v1") + c_of(so, "y_v1_v1") - cm1
    g2 = g_of(s2, "y_v2_v2") + g_of(so, "y_v2_v2")
    c2 = c_of(s2, "y_v2_v2") + c_of(so, "y_v2_v2") - cgl
    go = g_of(so, "y_o_o")
    co = c_of(so, "y_o_o") - cm1 - cgl
    _positive(gm1=gm1, gm2=gm2, gml=gml, cm1=cm1, g1=g1, c1=c1, g2=g2, c2=c2, go=go, co=co)
    gm4, gx, cx, cm2 = dfc_branch(dfc)
    # the DFC's gate side at v2 (M9's gate, the switches) is small beside c2 and
    # enters through Cm2's current; it is not added twice
    return Params(gm1=gm1, g1=g1, c1=c1, gm2=gm2, g2=g2, c2=c2, gml=gml, go=go, co=co,
                  cgl=max(cgl, 0.0), cm1=cm1, gm4=gm4, gx=gx, cx=cx, cm2=cm2, rl=rl, cl=cl)


def dfc_branch(dfc: dict):
    """gm4, gx, cx and cm2 from X's answer to 1 V at v2 (the node equation of X):

        (gx + s cx) x + s cm2 (x - 1) = -gm4         so at F_LO, x = -gm4 / gx
        current in at v2:  i = s cm2 (1 - x)         so cm2 = i / (s (1 - x)) at F_HI
        then               cx = Im((s cm2 (1 - x) - gm4) / x - gx) / omega
    """
    try:
        gm4 = dfc["gm4"]
    except KeyError:
        raise ParamError("missing figure gm4") from None
    x_lo, x_hi = _y(dfc, "vx", "lo"), _y(dfc, "vx", "hi")
    i_hi = _y(dfc, "yin", "hi")
    s_hi = 2j * math.pi * F_HI
    _positive(gm4=gm4)
    gx = -gm4 / x_lo.real
    cm2 = (i_hi / (s_hi * (1 - x_hi))).real
    cx = (((s_hi * cm2 * (1 - x_hi) - gm4) / x_hi - gx) / s_hi).real
    _positive(gx=gx, cm2=cm2)
    return gm4, gx, max(cx, 0.0), cm2


def dac_correction_mv(currents: list, gm1: float) -> list:
    """Input-referred correction of each code against mid-scale, in mV:
    the change of the first stage's current into v1 over gm1 (code 32 is zero)."""
    if len(currents) != 64:
        raise ParamError(f"{len(currents)} trim codes read, 64 expected")
    return [1e3 * (i - currents[32]) / gm1 for i in currents]
