import math

import pytest

from sizing import cost, ldo

NETLIST = """.subckt ldo_error_amp vin gnd vref fb tail gate vout
XM3 mirror mirror vin vin sky130_fd_pr__pfet_01v8 L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XM1 mirror fb tail gnd sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
.ends
"""


def figures(changes=None):
    base = {
        "vout_high_speed": 1.2, "vout_low_power": 1.2, "pm_hs_light": 60, "pm_hs_half": 65, "pm_hs_full": 70,
        "pm_lp_none": 80, "pm_lp_half": 85, "fu_hs_mhz": 0.8, "psrr_db": 40, "tail_ua": 25, "tail_volts": 0.35,
        "pair_headroom": 0.2, "pair_area_um2": 20, "load_area_um2": 40,
    }
    table = {corner: dict(base) for corner in ldo.LdoProblem().corners}
    for corner in table:
        table[corner].update({name: 3.5 if name.startswith("wake") else 3.0 for name in ldo.wake_figures(corner)})
    table[ldo.LEAKAGE_CORNER].update(leak_ua=0.3)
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
    perf, _ = terms(problem, figures({("tt", "pm_hs_half"): first, ("ff_hot", "pm_hs_full"): second}))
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


def test_light_load_margin_is_scored_apart_from_full_load():
    problem = ldo.LdoProblem()
    perf, _ = terms(problem, figures({("ss_hot", "pm_hs_light"): 41.0}))
    assert perf["pm_hs_light"] == 41.0
    assert perf["pm_high_speed"] == 65.0


def test_leakage_constraint_sign_and_scale():
    problem = ldo.LdoProblem()
    _, met = terms(problem, figures({(ldo.LEAKAGE_CORNER, "leak_ua"): 0.25}))
    _, missed = terms(problem, figures({(ldo.LEAKAGE_CORNER, "leak_ua"): 1.0}))
    assert math.isclose(met["leakage"], -0.5)
    assert math.isclose(missed["leakage"], 1.0)


def test_wake_is_a_figure_where_smaller_is_better():
    problem = ldo.LdoProblem()
    objectives, _ = problem.score(figures({("ss_cold", "wake_us"): 4.5}))
    wake = next(term for term in objectives if term[0] == "wake")
    assert wake[1:4] == (4.5, 4.0, "max")
    faster = cost.total(*problem.score(figures({("ss_cold", "wake_us"): 3.8})), problem.rho)
    slower = cost.total(*problem.score(figures({("ss_cold", "wake_us"): 4.5})), problem.rho)
    assert slower > faster


WAKE_PAIRS = [("tt", "wake_us"), ("ss_cold", "wake_us"), ("ff_hot", "wake_us"), ("ss_cold", "wake_high_supply_us")]


@pytest.mark.parametrize("slow", WAKE_PAIRS)
@pytest.mark.parametrize("order", [(4.6, 4.2), (4.2, 4.6)])
def test_wake_is_the_worst_of_the_four_pairings_in_either_order(slow, order):
    # the slow pairing at one value and another pairing at the other: the larger is scored either way
    other = WAKE_PAIRS[(WAKE_PAIRS.index(slow) + 1) % len(WAKE_PAIRS)]
    perf, _ = terms(ldo.LdoProblem(), figures({slow: order[0], other: order[1]}))
    assert perf["wake"] == max(order)


INRUSH_PAIRS = [(corner, name.replace("wake", "inrush").replace("_us", "_ma")) for corner, name in WAKE_PAIRS]


@pytest.mark.parametrize("high", INRUSH_PAIRS)
@pytest.mark.parametrize("order", [(5.5, 4.5), (4.5, 5.5)])
def test_inrush_is_the_worst_of_the_four_pairings_in_either_order(high, order):
    other = INRUSH_PAIRS[(INRUSH_PAIRS.index(high) + 1) % len(INRUSH_PAIRS)]
    _, constraints = terms(ldo.LdoProblem(), figures({high: order[0], other: order[1]}))
    assert math.isclose(constraints["inrush"], (max(order) - 5) / 5)


@pytest.mark.parametrize("pair", INRUSH_PAIRS)
def test_inrush_over_its_bound_costs_and_under_it_does_not(pair):
    # 6 mA against the 5 mA bound at one pairing is g = +0.2; 2.5 mA at all four is g = -0.5
    problem = ldo.LdoProblem()
    base = cost.total(*problem.score(figures()), problem.rho)
    over = figures({pair: 6.0})
    assert math.isclose(terms(problem, over)[1]["inrush"], 0.2)
    assert cost.total(*problem.score(over), problem.rho) - base > 1.5

    under = figures({item: 2.5 for item in INRUSH_PAIRS})
    assert math.isclose(terms(problem, under)[1]["inrush"], -0.5)
    assert cost.total(*problem.score(under), problem.rho) <= base


def test_only_their_corners_expect_the_wake_and_leakage_figures():
    problem = ldo.LdoProblem()
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert {"wake_us", "inrush_ma"} <= set(problem.expected(corner))
    assert {"wake_high_supply_us", "inrush_high_supply_ma"} <= set(problem.expected("ss_cold"))
    assert "wake_high_supply_us" not in problem.expected("tt")
    for corner in ("ss_hot", "ss_cold_low_res"):
        assert not any(name.startswith(("wake", "inrush")) for name in problem.expected(corner))
    assert "leak_ua" in problem.expected(ldo.LEAKAGE_CORNER)
    assert "leak_ua" not in problem.expected("ss_cold")


def test_score_without_a_wake_corner_fails():
    problem = ldo.LdoProblem(corners=["ss_hot"])
    with pytest.raises(ValueError, match="wake"):
        problem.score({"ss_hot": figures()["ss_hot"]})


def line(device, nodes, model, width, length, fingers):
    return f"{device} {nodes} sky130_fd_pr__{model} L={length:g} W={width:g} nf={fingers} mult=1 m=1"


CELLS = {
    "ldo_error_amp": "\n".join([".subckt ldo_error_amp vin gnd vref fb tail gate vout",
                                *(line(f"XM{index}", "a b c d", "nfet_01v8_lvt", 20, 1, 2) for index in range(1, 5)),
                                "XC1 gate vout sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=12 m=12", ".ends"]),
    "ldo_mode_mirror": "\n".join([".subckt ldo_mode_mirror gnd iref tail mode",
                                  line("XM1", "iref iref gnd gnd", "nfet_01v8", 8, 1, 1),
                                  line("XM3", "tail iref leg gnd", "nfet_01v8", 24, 1, 3), ".ends"]),
    "ldo_pass": "\n".join([".subckt ldo_pass vin gnd gate vout fb",
                           line("XM1", "vout gate vin vin", "pfet_01v8", 3000, 0.18, 400), ".ends"]),
    "ldo_tail_copy": "\n".join([".subckt ldo_tail_copy vin gnd icopy gate vout tail level",
                                line("XM1", "sense_drain gate vin vin", "pfet_01v8", 30, 0.18, 4), ".ends"]),
    "ldo_current_limit": "\n".join([".subckt ldo_current_limit vin gnd gate ilim vout",
                                    line("XM1", "drain gate vin vin", "pfet_01v8", 27.3, 0.18, 2),
                                    line("XM24", "probe_drain gate vin vin", "pfet_01v8", 7.5, 0.18, 1), ".ends"]),
}


def sized(**changes):
    return ldo.sized_cells({**ldo.HAND_SIZES, **changes}, CELLS)


def test_floor_counts_units_of_the_diode():
    mirror = sized(floor_units=4)["ldo_mode_mirror"]
    assert "XM3 tail iref leg gnd sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 " in mirror
    assert "XM1 iref iref gnd gnd sky130_fd_pr__nfet_01v8 L=1 W=8 nf=1 " in mirror


def test_pass_device_has_four_fingers_a_step_of_the_copy_ratio():
    cells = sized(copy_ratio=80, pass_width=3200, pass_length=0.25)
    assert "XM1 vout gate vin vin sky130_fd_pr__pfet_01v8 L=0.25 W=3200 nf=320 " in cells["ldo_pass"]
    assert "XM1 sense_drain gate vin vin sky130_fd_pr__pfet_01v8 L=0.25 W=40 nf=4 " in cells["ldo_tail_copy"]


def test_limiter_sense_keeps_its_ratio_to_the_pass_device():
    limiter = sized(pass_width=6000, pass_length=0.3)["ldo_current_limit"]
    assert "XM1 drain gate vin vin sky130_fd_pr__pfet_01v8 L=0.3 W=54.6 nf=2 " in limiter


def test_limiter_probe_is_one_pass_finger():
    limiter = sized(copy_ratio=80, pass_width=3200, pass_length=0.25)["ldo_current_limit"]
    assert "XM24 probe_drain gate vin vin sky130_fd_pr__pfet_01v8 L=0.25 W=10 nf=1 " in limiter


def test_miller_capacitor_takes_the_unit_count():
    amplifier = sized(cc_units=17)["ldo_error_amp"]
    assert "XC1 gate vout sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=17 m=17" in amplifier


def test_feedforward_capacitor_only_when_chosen():
    assert "XCff" not in sized(cff_units=0)["ldo_pass"]
    chosen = sized(cff_units=5)["ldo_pass"]
    assert "XCff vout fb sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=5 m=5\n.ends" in chosen
    assert chosen.count("XCff") == 1


def test_capacitor_with_no_units_is_dropped():
    text = ldo.set_capacitor_units(CELLS["ldo_error_amp"], "XC1", 0)
    assert "XC1" not in text and text.endswith(".ends")


def test_device_size_refuses_a_missing_device_or_field():
    with pytest.raises(ValueError, match="no device XM7"):
        ldo.device_size(CELLS["ldo_pass"], "XM7")
    with pytest.raises(ValueError, match="has no nf="):
        ldo.device_size("XM1 a b c d model L=1 W=2", "XM1")
