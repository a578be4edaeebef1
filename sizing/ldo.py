import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .genetic import Gene

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ldo_bias", "ldo_enable_clamp", "ldo_mode_mirror", "ldo_error_amp", "ldo_pass", "ldo_current_limit"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


CORNERS = [
    Corner("tt", "tt", 27, 1.8, "typical"),
    Corner("ss_cold", "ss", -40, 1.6, "high"),
    Corner("ff_hot", "ff", 85, 1.95, "low"),
    Corner("ff_hot_low", "ff", 85, 1.6, "high"),
    Corner("ss_cold_low_res", "ss", -40, 1.6, "low"),
    Corner("ss_hot", "ss", 85, 1.6, "high"),
]

GENES = [
    Gene("pair_width", 4, 80, step=0.5, log=True),
    Gene("pair_length", 0.5, 2.0, step=0.05),
    Gene("load_width", 10, 160, step=0.5, log=True),
    Gene("load_length", 0.5, 3.0, step=0.05),
    Gene("high_speed_units", 15, 35, step=1),
    Gene("mirror_length", 1.0, 4.0, step=0.1),
]

# The mode mirror counts equal units of one 8 um finger: the diode is one, the high-speed leg is a gene's
# count of them in parallel, and the low-power leg is eight in series, XM2 on top.
MIRROR_UNIT_WIDTH = 8
LOW_POWER_STACK = ["XM2", "XM5", "XM6", "XM7", "XM8", "XM9", "XM10", "XM11"]

# the hand sizes that the first schematic carried
HAND_SIZES = {
    "pair_width": 20,
    "pair_length": 1.0,
    "load_width": 40,
    "load_length": 1.0,
    "high_speed_units": 25,
    "mirror_length": 2.0,
}

FIGURES = [
    "vout_high_speed", "vout_low_power", "pm_hs_light", "pm_hs_full", "pm_lp_none", "pm_lp_half",
    "fu_hs_mhz", "psrr_db", "tail_ua", "tail_volts", "pair_headroom", "pair_area_um2", "load_area_um2",
]


def model_lines(process, passives):
    """The kit's model cards for one corner, with the passive corner swapped in as the kit's sections allow."""
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined"
    text = (folder / "sky130.lib.spice").read_text()
    section = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if section is None:
        raise ValueError(f"sky130.lib.spice has no section {process}")
    lines = []
    for line in section[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {folder / words[1].strip(chr(34))}")
        elif line.startswith(".param "):
            lines.append(line)
    if passives != "typical":
        swapped = [line.replace("res_nom", f"res_{passives}").replace("cap_nom", f"cap_{passives}")
                   .replace("res_typical__cap_typical", f"res_{passives}__cap_{passives}") for line in lines]
        if swapped == lines:
            raise ValueError(f"section {process} names no passive corner to swap")
        lines = swapped
    return lines


def resize(netlist, device, width=None, length=None, fingers=None):
    """Set W, L and nf of one device line of an xschem netlist."""
    pattern = re.compile(rf"^{device} .*$", re.M)
    line = pattern.search(netlist)
    if line is None:
        raise ValueError(f"no device {device} in the netlist")
    text = line[0]
    for key, value in (("W", width), ("L", length), ("nf", fingers)):
        if value is not None:
            text, count = re.subn(rf" {key}=\S+", f" {key}={value:g}", text)
            if count != 1:
                raise ValueError(f"device {device} has {count} {key}= fields")
    return netlist[:line.start()] + text + netlist[line.end():]


def sized_cells(genes, netlists):
    """The six leaf netlists with the amplifier and mode mirror sized from the genes."""
    fingers = lambda width: max(1, math.ceil(width / 10))
    amplifier = netlists["ldo_error_amp"]
    for device in ("XM1", "XM2"):
        amplifier = resize(amplifier, device, genes["pair_width"], genes["pair_length"], fingers(genes["pair_width"]))
    for device in ("XM3", "XM4"):
        amplifier = resize(amplifier, device, genes["load_width"], genes["load_length"], fingers(genes["load_width"]))
    mirror = netlists["ldo_mode_mirror"]
    for device in ("XM1", *LOW_POWER_STACK):
        mirror = resize(mirror, device, length=genes["mirror_length"])
    units = int(genes["high_speed_units"])
    mirror = resize(mirror, "XM3", MIRROR_UNIT_WIDTH * units, genes["mirror_length"], units)
    return {**netlists, "ldo_error_amp": amplifier, "ldo_mode_mirror": mirror}


def margin(name, start):
    """Lines that read the phase margin pm_NAME and crossover fu_NAME of the loop broken at fb."""
    return f"""ac dec 20 {start} 100meg
let gain_db = db(-v(divider) / v(amplifier_input))
let phase_deg = 180 / pi * cph(-v(divider) / v(amplifier_input))
meas ac fu_{name} when gain_db=0 fall=last
meas ac phase_{name} find phase_deg at=fu_{name}
let pm_{name} = 180 + phase_{name}
print pm_{name}"""


def corner_deck(corner, cells, top, areas):
    """One deck that runs every analysis of both modes at a corner after a single model set-up."""
    probe = "@m.xdut.xmirror.xm{}.msky130_fd_pr__nfet_01v8[id]"
    high, low = probe.format(3), probe.format(2)
    lines = [f"sizing deck at {corner.name}", *model_lines(corner.process, corner.passives),
             f".temp {corner.temp}", f".param vdd={corner.vdd}", *cells, top, f"""
vsupply supply 0 dc {{vdd}} ac 0
rsupply supply vin 0.2
vreference reference 0 0.9
rreference reference vref 10k
ven en_drive 0 dc {{vdd}}
ren en_drive en 1k
vmode mode_drive 0 dc {{vdd}}
rmode mode_drive mode 1k
xcout vout 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=550 m=550
vload load_setting 0 dc 2
bload vout 0 i = 1m * v(load_setting) * tanh(v(vout) / 0.02)
xdut vin 0 vref en mode vout divider amplifier_input gate ldo_regulator
lbreak divider amplifier_input 1e9
cinject amplifier_input probe 1
vprobe probe 0 dc 0 ac 1
.csparam supply_volts = {{vdd}}

.control
echo pair_area_um2 = {areas[0]:g}
echo load_area_um2 = {areas[1]:g}
save v(vout) v(vin) v(divider) v(amplifier_input) v(xdut.tail) v(gate) v(xdut.xamp.mirror) {high} {low}

* high speed at 2 mA: operating point
op
let vout_high_speed = v(vout)
let tail_ua = 1e6 * ({high} + {low})
let tail_volts = v(xdut.tail)
let first_headroom = v(xdut.xamp.mirror) - v(xdut.tail)
let second_headroom = v(gate) - v(xdut.tail)
let pair_headroom = (first_headroom + second_headroom - abs(first_headroom - second_headroom)) / 2
print vout_high_speed tail_ua tail_volts pair_headroom

* loop gain at 2 mA
{margin("hs_full", 100)}
let fu_hs_mhz = fu_hs_full / 1e6
print fu_hs_mhz

* loop gain at 0.5 mA
alter vload dc = 0.5
{margin("hs_light", 100)}

* psrr at 2 mA with the loop closed
alter vload dc = 2
alter lbreak = 1n
alter cinject = 1f
alter vprobe ac = 0
alter vsupply ac = 1
ac dec 20 1k 100k
let rejection = -db(v(vout) / v(vin))
meas ac psrr_db find rejection at=10k

* low power: operating point at no load, loop gain at 0 and 0.5 mA
alter lbreak = 1e9
alter cinject = 1
alter vprobe ac = 1
alter vsupply ac = 0
alter vmode dc = 0
alter vload dc = 0
op
let vout_low_power = v(vout)
print vout_low_power
{margin("lp_none", 10)}
alter vload dc = 0.5
{margin("lp_half", 10)}
echo end_of_figures = 1
.endc
.end
"""]
    return "\n".join(lines)


@dataclass
class LdoProblem:
    """The error amplifier and mode mirror, sized in the whole loop at six corners in both modes."""

    netlists: dict = field(default_factory=dict)
    top: str = ""
    extra: list = field(default_factory=list)
    corners: list = field(default_factory=lambda: [corner.name for corner in CORNERS])
    rho: float = 10.0
    cmax: float = 500.0

    @classmethod
    def from_build(cls, build=ROOT / "build/xschem", extra=()):
        netlists = {cell: (Path(build) / f"{cell}.spice").read_text() for cell in CELLS}
        extra = [Path(path).read_text() for path in extra]
        return cls(netlists=netlists, top=(ROOT / "spice/ldo.spice").read_text(), extra=extra)

    def deck(self, corner, genes):
        cells = sized_cells(genes, self.netlists)
        body = [*self.extra, *(cells[cell] for cell in CELLS if cell in cells)]
        areas = (genes["pair_width"] * genes["pair_length"], genes["load_width"] * genes["load_length"])
        return corner_deck(next(item for item in CORNERS if item.name == corner), body, self.top, areas)

    def expected(self, corner):
        return FIGURES

    def score(self, figures):
        worst = lambda name, pick=min: pick(figures[corner][name] for corner in self.corners)
        errors = [abs(figures[corner][name] - 1.2) for corner in self.corners
                  for name in ("vout_high_speed", "vout_low_power")]
        objectives = [
            ("pm_high_speed", min(worst("pm_hs_light"), worst("pm_hs_full")), 50, "min", 3.0),
            ("pm_low_power", min(worst("pm_lp_none"), worst("pm_lp_half")), 50, "min", 3.0),
            ("psrr", worst("psrr_db"), 36, "min", 4.0),
            ("fu_slow_hot", figures["ss_hot"]["fu_hs_mhz"], 0.6, "min", 2.0),
            ("output_error", max(errors), 0.02, "max", 1.0),
            ("tail_typical", figures["tt"]["tail_ua"], 30, "max", 1.0),
            ("pair_area", figures["tt"]["pair_area_um2"], 20, "min", 1.0),
            ("load_area", figures["tt"]["load_area_um2"], 40, "min", 1.0),
        ]
        constraints = [
            ("pair_headroom", (0.1 - worst("pair_headroom")) / 0.1),
            ("tail_node", (0.25 - worst("tail_volts")) / 0.25),
            ("tail_low", (20 - figures["tt"]["tail_ua"]) / 20),
            ("tail_high", (figures["tt"]["tail_ua"] - 30) / 30),
        ]
        return objectives, constraints
