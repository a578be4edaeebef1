import math

import pytest

from sizing import ldo

NETLIST = """.subckt ldo_error_amp vin gnd vref fb tail gate vout
XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM1 mirror fb tail gnd sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
"""


def figures(changes=None):
    base = {
        "vout_high_speed": 1.2, "vout_low_power": 1.2, "pm_hs_light": 60, "pm_hs_full": 70, "pm_lp_none": 80,
        "pm_lp_half": 85, "fu_hs_mhz": 0.8, "psrr_db": 40, "tail_ua": 25, "tail_volts": 0.35,
        "pair_headroom": 0.2, "pair_area_um2": 20, "load_area_um2": 40,
    }
    table = {corner: dict(base) for corner in ldo.LdoProblem().corners}
    for (corner, name), value in (changes or {}).items():
        table[corner][name] = value
    return table


def terms(problem, table):
    objectives, constraints = problem.score(table)
    return {name: perf for name, perf, *_ in objectives}, dict(constraints)


def test_resize_sets_only_the_named_device():
    text = ldo.resize(NETLIST, "XM1", width=12.5, length=0.6, fingers=2)
    assert "XM1 mirror fb tail gnd sky130_fd_pr__nfet_01v8_lvt L=0.6 W=12.5 nf=2 ad=" in text
    assert "XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4" in text
    assert "W/nf * 0.29" in text


def test_resize_refuses_a_missing_device():
    with pytest.raises(ValueError, match="no device XM9"):
        ldo.resize(NETLIST, "XM9", width=1)


def test_model_lines_swap_the_passive_corner():
    typical = ldo.model_lines("ss", "typical")
    high = ldo.model_lines("ss", "high")
    assert any("parameters_res_nom.spice" in line for line in typical)
    assert any("parameters_res_high.spice" in line for line in high)
    assert any("res_high__cap_high.spice" in line for line in high)
    assert not any("res_nom" in line for line in high)


def test_model_lines_refuse_an_unknown_process():
    with pytest.raises(ValueError, match="no section nokit"):
        ldo.model_lines("nokit", "typical")


@pytest.mark.parametrize("first, second", [(50.0, 40.0), (40.0, 50.0)])
def test_score_takes_the_worst_margin_in_either_order(first, second):
    problem = ldo.LdoProblem()
    perf, _ = terms(problem, figures({("tt", "pm_hs_light"): first, ("ff_hot", "pm_hs_full"): second}))
    assert perf["pm_high_speed"] == 40.0


@pytest.mark.parametrize("low, high", [(1.17, 1.21), (1.21, 1.17)])
def test_score_takes_the_largest_output_error_in_either_order(low, high):
    problem = ldo.LdoProblem()
    perf, _ = terms(problem, figures({("ss_cold", "vout_high_speed"): low, ("ff_hot", "vout_low_power"): high}))
    assert math.isclose(perf["output_error"], 0.03)


def test_headroom_constraint_sign():
    problem = ldo.LdoProblem()
    _, met = terms(problem, figures({("ss_cold", "pair_headroom"): 0.15}))
    _, missed = terms(problem, figures({("ss_cold", "pair_headroom"): 0.05}))
    assert met["pair_headroom"] < 0 < missed["pair_headroom"]
    assert math.isclose(missed["pair_headroom"], 0.5)


MIRROR = "\n".join(
    [".subckt ldo_mode_mirror gnd iref tail mode",
     "XM1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 mult=1 m=1",
     "XM3 tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=216 nf=27 mult=1 m=1",
     "XM4 leg mode gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 mult=1 m=1"]
    + [f"{device} a{index} iref b{index} gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 mult=1 m=1"
       for index, device in enumerate(ldo.LOW_POWER_STACK)]
    + [".ends"])


def test_mirror_sizes_count_units_of_the_diode():
    genes = {**ldo.HAND_SIZES, "high_speed_units": 19, "mirror_length": 1.5}
    amplifier = "\n".join(f"XM{index} a b c d sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2" for index in range(1, 5))
    mirror = ldo.sized_cells(genes, {"ldo_error_amp": amplifier, "ldo_mode_mirror": MIRROR})["ldo_mode_mirror"]
    assert "XM3 tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1.5 W=152 nf=19 " in mirror
    assert "XM1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 L=1.5 W=8 nf=1 " in mirror
    for device in ldo.LOW_POWER_STACK:
        assert f"{device} " in mirror and f"L=1.5 W=8 nf=1" in mirror.split(f"{device} ")[1].split("\n")[0]
    assert "XM4 leg mode gnd gnd sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2" in mirror
