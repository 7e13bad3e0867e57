"""The model's block decks: the follower's operating point, each stage as a two-port, the DFC branch, the trim codes, the seeds and the noise."""
from dataclasses import dataclass

# Every deck opens with the corner's models and the blocks as signoff hands them
# over ($SIGNOFF_HEADER, $SIGNOFF_NETLIST); the level above the leaves and the
# kit's logic cells come from the project and the kit.
HEAD = """* {title}
.include {header}
.include {netlist}
.include {root}/circuits/jindamp_core.sp
.include {root}/build/pex/jindamp_core_split.spice
.include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
Vdd   vdd 0 {{vdd}}
Ibias vdd ibias 5u
Rbias vdd ibias 10meg
Ven   en 0 {{vdd}}
"""

# The follower of the loop bench: 10 kOhm || CL to 0.3 V, cal low, the code
# from six sources (100000 at mid-scale).
FOLLOWER = """Vcm   cm 0 0.3
Vin   inp cm dc 0 ac 1
Vcal  cal 0 0
{codes}XDUT  vdd 0 inp out out ibias en {hl} cal t5 t4 t3 t2 t1 t0 comp {core}
RL    out cm 10k
CL    out cm {cl}
"""

# Where the follower rests: the levels at which the two-ports are measured.
NODES = {"v1": "v(v1)", "d1": "v(xdut.d1)", "v2": "v(xdut.v2)", "out": "v(out)",
         "x": "v(xdut.xdfc_x)"}

# The follower is the extracted core (its copy with v1 as a port), whose devices
# are one flat list; for the noise, whose contributions are told apart by block,
# it is the core's instance list over the extracted blocks, without the wiring
# between them.
EXTRACTED_CORE = "v1 v1 jindamp_core_split"
BLOCKS_CORE = "jindamp_core"

# Bias lines for a block alone: the bias block itself, as in the core.
BIAS = "XBIAS vdd 0 ibias en {hl} nb pb1 pbo pbx pbd xb enb jindamp_bias\n"

# Small-signal frequencies: conductances and transconductances well below every
# pole (1 kHz), capacitances where the susceptance is far above them (1 MHz).
F_LO = 1e3
F_HI = 1e6


@dataclass(frozen=True)
class Mode:
    """The core's hl pin and the follower's load: hl tied to vss in the normal mode,
    driven to vdd by its own source in the heavy-load mode."""
    hl: bool = False
    cl: float = 100e-12
    cl_spice: str = "100p"
    step_end: float = 5e-6     # length of the model's follower step

    @property
    def hl_node(self) -> str:
        return "hl" if self.hl else "0"

    def head(self, title: str, paths: dict) -> str:
        text = HEAD.format(title=title, **paths)
        return (text + "Vhl   hl 0 {vdd}\n") if self.hl else text

    def follower(self, core: str = EXTRACTED_CORE) -> str:
        return FOLLOWER.format(codes=code_sources(32), hl=self.hl_node, cl=self.cl_spice,
                               core=core)

    def bias(self) -> str:
        return BIAS.format(hl=self.hl_node)


NORMAL = Mode()
HEAVY_LOAD = Mode(hl=True, cl=1e-9, cl_spice="1n", step_end=50e-6)


def code_sources(code: int, vdd_expr: str = "{vdd}") -> str:
    return "".join(f"Vt{k}   t{k} 0 {vdd_expr if code >> k & 1 else 0}\n"
                   for k in range(5, -1, -1))


def _control(body: str) -> str:
    return ".control\nset num_threads=1\n" + body + ".endc\n.end\n"


def _echo(name: str, expr: str) -> str:
    return f"let {name} = {expr}\necho \"{name} = $&{name}\"\n"


def op_deck(paths: dict, mode: Mode = NORMAL) -> str:
    """Follower at mid-scale: the levels of its nodes."""
    body = "op\n" + "".join(_echo(f"op_{n}", e) for n, e in NODES.items())
    return (mode.head("model: follower operating point", paths)
            + mode.follower() + _control(body))


def seed_deck(paths: dict, mode: Mode = NORMAL) -> str:
    """Follower at mid-scale with mismatch (the header carries the seed): the raw offset."""
    body = "op\n" + _echo("raw", "v(out) - v(inp)")
    return (mode.head("model: raw offset of one mismatch seed", paths)
            + mode.follower() + _control(body))


def noise_deck(paths: dict, mode: Mode = NORMAL) -> str:
    """Follower's .noise at 100 kHz, one summary point: every device's contribution to out."""
    body = ("noise v(out) vin lin 1 100k 100k 1\n"
            "print all\n")
    return (mode.head("model: device noise contributions of the follower", paths)
            + mode.follower(BLOCKS_CORE) + _control(body))


def _twoport(title: str, paths: dict, mode: Mode, circuit: str, drives: list, reads: list,
             tail: str = "") -> str:
    """AC runs, one for each driven source (ac 1 on it alone); each run prints the
    currents into the circuit from every holding source at F_LO and F_HI.

    A current into the circuit at node n from source Vn is -i(Vn) (ngspice's
    i(V) flows into the + terminal), so each printed value is one Y-parameter.
    """
    body = ""
    for drv in drives:
        body += f"alter {drv} acmag = 1\n"
        for tag, f in (("lo", F_LO), ("hi", F_HI)):
            body += f"ac lin 1 {f:g} {f:g}\n"
            for rd in reads:
                y = f"y_{rd[1:]}_{drv[1:]}_{tag}"
                body += _echo(y + "_re", f"real(-i({rd}))")
                body += _echo(y + "_im", f"imag(-i({rd}))")
        body += f"alter {drv} acmag = 0\n"
    return mode.head(title, paths) + mode.bias() + circuit + _control("op\n" + body + tail)


def stage1_deck(paths: dict, lv: dict, mode: Mode = NORMAL) -> str:
    """First stage with the trim DAC at mid-scale: gm1 and the admittance at v1."""
    circuit = (f"Vcal  cal 0 0\nVcalb calb 0 {{vdd}}\n{code_sources(32)}"
               f"Vp    inp 0 dc 0.3 ac 0\nVn    inn 0 0.3\n"
               f"Vv1   v1 0 dc {lv['v1']:.6f} ac 0\n"
               "XS1   vdd 0 inp inn cal calb pb1 v1 d1 jindamp_stage1\n"
               "XDAC  vdd 0 pbd t5 t4 t3 t2 t1 t0 cal d1 v1 jindamp_trimdac\n")
    codes = ""
    for code in range(64):
        codes += "".join(f"alter vt{k} dc = {lv['vdd'] if code >> k & 1 else 0}\n"
                         for k in range(6))
        codes += "op\n" + _echo(f"i_code_{code}", "-i(vv1)")
    return _twoport("model: first stage and trim DAC as a two-port, and the trim codes",
                    paths, mode, circuit, ["vp", "vv1"], ["vp", "vv1"], tail=codes)


def stage2_deck(paths: dict, lv: dict, mode: Mode = NORMAL) -> str:
    """Second stage from v1 to v2: gm2, its input capacitance and the admittance at v2."""
    circuit = (f"Vv1   v1 0 dc {lv['v1']:.6f} ac 0\nVv2   v2 0 dc {lv['v2']:.6f} ac 0\n"
               "XS2   vdd 0 v1 nb en enb v2 jindamp_stage2\n")
    return _twoport("model: second stage as a two-port", paths, mode, circuit,
                    ["vv1", "vv2"], ["vv1", "vv2"])


def out_deck(paths: dict, lv: dict, mode: Mode = NORMAL) -> str:
    """Output stage with Cm1 and S1 closed: gmL, ML's gate, the output admittance, Cm1."""
    circuit = ("Vcal  cal 0 0\nVcalb calb 0 {vdd}\n"
               f"Vv1   v1 0 dc {lv['v1']:.6f} ac 0\nVv2   v2 0 dc {lv['v2']:.6f} ac 0\n"
               f"Vo    out 0 dc {lv['out']:.6f} ac 0\n"
               "XOUT  vdd 0 v2 v1 pbo out cal calb jindamp_out\n")
    return _twoport("model: output stage and Cm1 as a three-port", paths, mode, circuit,
                    ["vv1", "vv2", "vo"], ["vv1", "vv2", "vo"])


def dfc_deck(paths: dict, lv: dict, mode: Mode = NORMAL) -> str:
    """DFC block driven at v2: gm4 = gm9 from a copy of M9 at its operating point, and X's answer."""
    body = ("op\n" + _echo("gm4", "@n.xm9r.nsg13_lv_nmos[gm]")
            + "alter vv2 acmag = 1\n")
    for tag, f in (("lo", F_LO), ("hi", F_HI)):
        body += f"ac lin 1 {f:g} {f:g}\n"
        body += _echo(f"vx_{tag}_re", "real(v(xdfc.x))") + _echo(f"vx_{tag}_im", "imag(v(xdfc.x))")
        body += _echo(f"yin_{tag}_re", "real(-i(vv2))") + _echo(f"yin_{tag}_im", "imag(-i(vv2))")
    circuit = ("Vcal  cal 0 0\nVcalb calb 0 {vdd}\n"
               f"Vv2   v2 0 dc {lv['v2']:.6f} ac 0\n"
               "XDFC  vdd 0 v2 pbx xb cal calb jindamp_dfc\n"
               "* M9 renumbers when extracted: its gm is read from a copy held at its\n"
               "* nodes, which loads neither v2 nor X\n"
               "Bv2r  v2r 0 v = v(v2)\nBxr   xr 0 v = v(xdfc.x)\n"
               "XM9R  xr v2r 0 0 sg13_lv_nmos w=1.14u l=0.13u mm_ok=0\n")
    return (mode.head("model: DFC block driven at v2", paths) + mode.bias() + circuit
            + _control(body))
