import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .genetic import Gene

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["ldo_bias", "ldo_enable_clamp", "ldo_mode_mirror", "ldo_tail_copy", "ldo_error_amp", "ldo_pass",
         "ldo_gate_boost", "ldo_current_limit"]


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    passives: str


# The five corners that bind: tt for the typical figures and the wake-up; ss_cold for PSRR, the wake-up and
# the headroom; ff_hot for the light-load margin, the wake-up and the pass device's leakage;
# ss_cold_low_res for the margin at the crossing where the flat bias current is highest; ss_hot for PSRR at
# the hot end, where the pair's gm/Id is lowest. ff at 85 C and 1.6 V with res high differs from ss_hot only
# in process now that the copy sets the tail at full load, so it is not run.
CORNERS = [
    Corner("tt", "tt", 27, 1.8, "typical"),
    Corner("ss_cold", "ss", -40, 1.6, "high"),
    Corner("ff_hot", "ff", 85, 1.95, "low"),
    Corner("ss_cold_low_res", "ss", -40, 1.6, "low"),
    Corner("ss_hot", "ss", 85, 1.6, "high"),
]
LEAKAGE_CORNER = "ff_hot"

# The wake-up and its inrush are scored at the worst of four pairings: tt, ss_cold and ff_hot at their own
# supply, and ss at -40 C and 1.95 V with res and cap high, the cold pairing with the highest supply. That
# pairing differs from ss_cold in its supply alone, so it is a second wake-up in ss_cold's deck and needs no
# model set-up of its own. Each entry is the supply (None for the corner's own) and the figures' suffix.
WAKE_RUNS = {
    "tt": [(None, "")],
    "ss_cold": [(None, ""), (1.95, "_high_supply")],
    "ff_hot": [(None, "")],
}

# the window of a regulated output, as the wake bench holds it
REGULATED = (1.15, 1.25)

# Bounds set by the specification or by physics: the pass device's length from 0.18 um (its leakage at
# 85 C), at least one unit of the floor, and Cff from none. The rest were widened wherever a chosen gene
# landed on them.
GENES = [
    Gene("pair_width", 4, 160, step=0.5, log=True),
    Gene("pair_length", 0.5, 3.0, step=0.05),
    Gene("load_width", 10, 320, step=0.5, log=True),
    Gene("load_length", 0.5, 3.0, step=0.05),
    Gene("floor_units", 1, 8, step=1),
    Gene("copy_ratio", 50, 200, step=1),
    Gene("pass_width", 1500, 6000, step=10, log=True),
    Gene("pass_length", 0.18, 0.5, step=0.01),
    Gene("cc_units", 6, 24, step=1),
    Gene("cff_units", 0, 15, step=1),
]

# The mode mirror counts equal units of one 8 um finger: the diode is one, the high-speed leg is the floor's
# count of them in parallel, and the low-power leg is eight in series.
MIRROR_UNIT_WIDTH = 8

# The pass device has four fingers for each step of the copy's ratio, so that the copy's sense device is four
# fingers of the same width and length. The limiter's sense device keeps its ratio to the pass device, and
# its probe stays one finger of the pass device.
SENSE_FINGERS = 4
CFF_UNIT_SIDE = 10
LIMITER_SENSE = "XM1"
LIMITER_PROBE = "XM24"

# the sizes of the schematics before this run
HAND_SIZES = {
    "pair_width": 73.5,
    "pair_length": 1.55,
    "load_width": 160,
    "load_length": 1.15,
    "floor_units": 3,
    "copy_ratio": 100,
    "pass_width": 3000,
    "pass_length": 0.18,
    "cc_units": 12,
    "cff_units": 0,
}

FIGURES = [
    "vout_high_speed", "vout_low_power", "pm_hs_light", "pm_hs_half", "pm_hs_full", "pm_lp_none", "pm_lp_half",
    "fu_hs_mhz", "psrr_db", "tail_ua", "tail_volts", "pair_headroom", "pair_area_um2", "load_area_um2",
]
LEAKAGE_FIGURES = ["leak_ua"]


def wake_figures(corner):
    """Names of the wake-up and inrush figures that the deck of a corner prints."""
    return [name for _, suffix in WAKE_RUNS.get(corner, []) for name in (f"wake{suffix}_us", f"inrush{suffix}_ma")]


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


def device_size(netlist, device):
    """W, L and nf of one device line of a netlist."""
    line = re.search(rf"^{device} .*$", netlist, re.M)
    if line is None:
        raise ValueError(f"no device {device} in the netlist")
    size = {}
    for key in ("W", "L", "nf"):
        field = re.search(rf" {key}=(\S+)", line[0])
        if field is None:
            raise ValueError(f"device {device} has no {key}=")
        size[key] = float(field[1])
    return size


def set_capacitor_units(netlist, device, units):
    """Set the MF of a MIM capacitor line, or drop the line for no units."""
    line = re.search(rf"^{device} .*$\n", netlist, re.M)
    if line is None:
        raise ValueError(f"no device {device} in the netlist")
    if units == 0:
        return netlist[:line.start()] + netlist[line.end():]
    text, count = re.subn(r" MF=\S+ m=\S+", f" MF={units:d} m={units:d}", line[0])
    if count != 1:
        raise ValueError(f"capacitor {device} has no MF= and m= pair")
    return netlist[:line.start()] + text + netlist[line.end():]


def feedforward_line(units):
    """Cff across the divider's upper unit, from vout to fb, in square MIM units."""
    side = CFF_UNIT_SIDE
    return f"XCff vout fb sky130_fd_pr__cap_mim_m3_1 W={side} L={side} MF={units:d} m={units:d}"


def sized_cells(genes, netlists):
    """The leaf netlists with the amplifier, mode mirror, pass device, copy and limiter sized from the genes."""
    fingers = lambda width: max(1, math.ceil(width / 10))
    amplifier = netlists["ldo_error_amp"]
    for device in ("XM1", "XM2"):
        amplifier = resize(amplifier, device, genes["pair_width"], genes["pair_length"], fingers(genes["pair_width"]))
    for device in ("XM3", "XM4"):
        amplifier = resize(amplifier, device, genes["load_width"], genes["load_length"], fingers(genes["load_width"]))
    amplifier = set_capacitor_units(amplifier, "XC1", int(genes["cc_units"]))

    units = int(genes["floor_units"])
    mirror = resize(netlists["ldo_mode_mirror"], "XM3", MIRROR_UNIT_WIDTH * units, None, units)

    ratio = int(genes["copy_ratio"])
    pass_fingers = SENSE_FINGERS * ratio
    finger_width = genes["pass_width"] / pass_fingers
    length = genes["pass_length"]
    passing = netlists["ldo_pass"]
    old_pass = device_size(passing, "XM1")
    passing = resize(passing, "XM1", genes["pass_width"], length, pass_fingers)
    passing = re.sub(r"^XCff .*\n", "", passing, flags=re.M)
    if int(genes["cff_units"]) > 0:
        passing = passing.replace("\n.ends", "\n" + feedforward_line(int(genes["cff_units"])) + "\n.ends", 1)
    copy = resize(netlists["ldo_tail_copy"], "XM1", SENSE_FINGERS * finger_width, length, SENSE_FINGERS)

    limiter = netlists["ldo_current_limit"]
    sense = device_size(limiter, LIMITER_SENSE)
    limiter = resize(limiter, LIMITER_SENSE, sense["W"] * genes["pass_width"] / old_pass["W"], length)
    limiter = resize(limiter, LIMITER_PROBE, finger_width, length, 1)
    return {**netlists, "ldo_error_amp": amplifier, "ldo_mode_mirror": mirror, "ldo_pass": passing,
            "ldo_tail_copy": copy, "ldo_current_limit": limiter}


def margin(name, start):
    """Lines that read the phase margin pm_NAME and crossover fu_NAME by Tian's double injection at fb."""
    return f"""alter vinject acmag = 1
alter iinject acmag = 0
ac dec 20 {start} 100meg
let voltage_one = v(amplifier_input)
let current_one = i(vinject)
set first = $curplot
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 {start} 100meg
let loop_gain = -1 / (1 - 1 / (2 * ({{$first}}.current_one * v(amplifier_input) - {{$first}}.voltage_one * i(vinject)) + {{$first}}.voltage_one + i(vinject)))
let gain_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
meas ac fu_{name} when gain_db=0 fall=last
meas ac phase_{name} find phase_deg at=fu_{name}
let pm_{name} = 180 + phase_{name}
print pm_{name}
alter iinject acmag = 0"""


def psrr_lines():
    """Lines that read psrr_db, the rejection from vin to vout at 10 kHz, positive where vout moves less."""
    return """alter vsupply acmag = 1
ac dec 20 1k 100k
let rejection = -db(v(vout) / v(vin))
meas ac psrr_db find rejection at=10k
alter vsupply acmag = 0"""


def wake_lines(vdd, suffix=""):
    """Lines that read the high-speed wake-up into 600 ohm from en at 1.5 us as the wake bench does, and
    print wake{suffix}_us and inrush{suffix}_ma, or a no_figure line where the output does not regulate."""
    wake, inrush = f"wake{suffix}_us", f"inrush{suffix}_ma"
    low, high = REGULATED
    return f"""alter @vsupply[pwl] = [ 0 0 1u {vdd} ]
alter @ven[pwl] = [ 0 0 1.5u 0 1.51u {vdd} ]
alter vmode dc = {vdd}
alter vload dc = 0
alter rresistive = 600
tran 10n 12u

* the last crossing into 2 % of the settled output, an overshoot's fall back into the band included
meas tran en_rise when v(en)={vdd / 2:g} rise=1
meas tran final avg v(vout) from=11u to=12u
let band_low = 0.98 * final
let band_high = 1.02 * final
meas tran entered when v(vout)=band_low rise=last
meas tran peak max v(vout) from=en_rise to=12u
if peak > band_high
  meas tran left_high when v(vout)=band_high fall=last
  let settled = (left_high + entered + abs(left_high - entered)) / 2
else
  let settled = entered
end
let {wake} = 1e6 * (settled - en_rise)

* inrush: peak supply current after en, load included
meas tran supply_peak min i(vsupply) from=en_rise to=12u
let {inrush} = -1000 * supply_peak
print {inrush}

* An output that never starts settles somewhere too, so the wake time is printed only when the settled
* output regulates and was reached after en; otherwise the no_figure line fails the individual.
if final > {low} & final < {high} & {wake} > 0
  print {wake}
else
  echo no_figure {wake}: settled output $&final V and wake $&{wake} us
end
alter rresistive = 1e12"""


def corner_deck(corner, cells, top, areas):
    """One deck that runs every analysis of both modes at a corner after a single model set-up."""
    leakage = corner.name == LEAKAGE_CORNER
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
rresistive vout held 1e12
vheld held 0 dc 0
xdut vin 0 vref en mode vout divider amplifier_input gate amplifier_tail tail ldo_regulator
vinject amplifier_input divider dc 0 ac 0
iinject 0 amplifier_input dc 0 ac 0
vtail amplifier_tail tail 0
.csparam supply_volts = {{vdd}}

.control
echo pair_area_um2 = {areas[0]:g}
echo load_area_um2 = {areas[1]:g}
save v(vout) v(vin) v(divider) v(amplifier_input) v(amplifier_tail) v(gate) v(xdut.xamp.mirror) v(en)
+ i(vinject) i(vtail) i(vsupply) @m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8[id]

* high speed at 2 mA: operating point
op
let vout_high_speed = v(vout)
let tail_ua = 1e6 * i(vtail)
let tail_volts = v(amplifier_tail)
let first_headroom = v(xdut.xamp.mirror) - v(amplifier_tail)
let second_headroom = v(gate) - v(amplifier_tail)
let pair_headroom = (first_headroom + second_headroom - abs(first_headroom - second_headroom)) / 2
print vout_high_speed tail_ua tail_volts pair_headroom

* loop gain at 2 mA
{margin("hs_full", 100)}
let fu_hs_mhz = fu_hs_full / 1e6
print fu_hs_mhz

* psrr at 2 mA with the loop closed
{psrr_lines()}

* loop gain at 0.5 and 0.1 mA
alter vload dc = 0.5
{margin("hs_half", 100)}
alter vload dc = 0.1
{margin("hs_light", 100)}

* low power: operating point at no load, loop gain at 0 and 0.5 mA
alter vmode dc = 0
alter vload dc = 0
op
let vout_low_power = v(vout)
print vout_low_power
{margin("lp_none", 10)}
alter vload dc = 0.5
{margin("lp_half", 10)}
""" + ("""
* pass device's leakage with en low and the output held at 0 V
alter ven dc = 0
alter rresistive = 1
op
let leak_ua = 1e6 * abs(@m.xdut.xpass.xm1.msky130_fd_pr__pfet_01v8[id])
print leak_ua
alter rresistive = 1e12
""" if leakage else "") + "".join(f"""
* Wake-up at {supply or corner.vdd:g} V. It comes after every operating point, because the ramps that it
* sets would be taken at time zero by an operating point that falls back to a transient one.
{wake_lines(supply or corner.vdd, suffix)}
""" for supply, suffix in WAKE_RUNS.get(corner.name, [])) + """echo end_of_figures = 1
.endc
.end
"""]
    return "\n".join(lines)


@dataclass
class LdoProblem:
    """The amplifier, mode mirror, tail copy, pass device and compensation, sized in the whole loop at five
    corners in both modes."""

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
        return [*FIGURES, *wake_figures(corner), *(LEAKAGE_FIGURES if corner == LEAKAGE_CORNER else [])]

    def score(self, figures):
        worst = lambda name, pick=min: pick(figures[corner][name] for corner in self.corners)
        wake_pairs = [(corner, suffix) for corner in self.corners for _, suffix in WAKE_RUNS.get(corner, [])]
        if not wake_pairs:
            raise ValueError(f"no corner of {self.corners} scores the wake-up")
        wake = max(figures[corner][f"wake{suffix}_us"] for corner, suffix in wake_pairs)
        inrush = max(figures[corner][f"inrush{suffix}_ma"] for corner, suffix in wake_pairs)
        errors = [abs(figures[corner][name] - 1.2) for corner in self.corners
                  for name in ("vout_high_speed", "vout_low_power")]
        objectives = [
            ("pm_high_speed", min(worst("pm_hs_half"), worst("pm_hs_full")), 55, "min", 3.0),
            ("pm_hs_light", worst("pm_hs_light"), 50, "min", 3.0),
            ("pm_low_power", min(worst("pm_lp_none"), worst("pm_lp_half")), 55, "min", 2.0),
            ("psrr", worst("psrr_db"), 37, "min", 4.0),
            ("wake", wake, 4.0, "max", 2.0),
            ("output_error", max(errors), 0.02, "max", 1.0),
            ("pair_area", figures["tt"]["pair_area_um2"], 20, "min", 1.0),
            ("load_area", figures["tt"]["load_area_um2"], 40, "min", 1.0),
        ]
        constraints = [
            ("pair_headroom", (0.1 - worst("pair_headroom")) / 0.1),
            ("tail_node", (0.25 - worst("tail_volts")) / 0.25),
            ("tail_full_load", (worst("tail_ua", max) - 30) / 30),
            ("inrush", (inrush - 5) / 5),
            ("leakage", (figures[LEAKAGE_CORNER]["leak_ua"] - 0.5) / 0.5),
        ]
        return objectives, constraints
