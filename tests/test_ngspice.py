import json
import math
import shutil
from pathlib import Path

import pytest

from sizing import cost, evaluate, genetic, ngspice, record

CASES = Path(__file__).parent / "cases" / "ngspice"
GOOD = ["vout", "iin", "vmax"]


def log(name):
    return (CASES / f"{name}.log").read_text()


def test_good_log():
    figures = ngspice.read_figures(log("good"), 0, GOOD)
    assert figures == {"vout": 1.2, "iin": 6e-4, "vmax": 1.2}


def test_names_keep_the_callers_spelling():
    assert ngspice.read_figures(log("good"), 0, ["Vout"]) == {"Vout": 1.2}


def test_failed_stepping_rescued_by_the_transient_operating_point():
    assert ngspice.read_figures(log("stepping_rescued"), 0, ["vbase"]) == {"vbase": 8.275862}


@pytest.mark.parametrize(
    "name, returncode, message",
    [
        ("garbled", 0, "garbled"),
        ("nan", 0, "not finite"),
        ("infinite", 0, "not finite"),
        ("truncated", 0, "truncated"),
        ("missing", 0, "missing"),
        ("duplicate", 0, "twice"),
        ("empty", 0, "nothing"),
        ("exit", 1, "code 1"),
        ("good", 1, "code 1"),
        ("good", -9, "code -9"),
    ],
)
def test_bad_output_raises(name, returncode, message):
    expected = ["vout"] if name in ("exit", "infinite") else GOOD
    with pytest.raises(ngspice.OutputError, match=message):
        ngspice.read_figures(log(name), returncode, expected)


@pytest.mark.parametrize(
    "line",
    [
        "vout = ",
        "vout = 1.2 volts",
        "vout = 1.200000e+00, 3.000000e-01",
        "vout = 1_2",
        "vout = 0x1p0",
        "vout = -inf",
        "vout = 1e999",
    ],
)
def test_garbled_line_raises(line):
    text = f"{line}\nend_of_figures = 1.000000e+00\n"
    with pytest.raises(ngspice.OutputError):
        ngspice.read_figures(text, 0, ["vout"])


def test_figure_after_the_end_marker_raises():
    text = "end_of_figures = 1.000000e+00\nvout = 1.200000e+00\n"
    with pytest.raises(ngspice.OutputError, match="after the end marker"):
        ngspice.read_figures(text, 0, ["vout"])


def test_end_marker_must_be_one():
    with pytest.raises(ngspice.OutputError, match="end marker"):
        ngspice.read_figures("vout = 1\nend_of_figures = 0\n", 0, ["vout"])


@pytest.mark.parametrize(
    "name, returncode, reason",
    [
        ("nonconvergence", 1, "doAnalyses: TRAN:  Timestep too small"),
        ("nonconvergence", 0, "doAnalyses: TRAN:  Timestep too small"),
        ("operating_point", 1, "Warning: Dynamic gmin stepping failed"),
        ("measure_failed", 0, "Error: measure  tcross  when(WHEN) : out of interval"),
    ],
)
def test_explicit_failure_raises_simulation_failed(name, returncode, reason):
    with pytest.raises(ngspice.SimulationFailed) as failed:
        ngspice.read_figures(log(name), returncode, ["vmax"])
    assert failed.value.reason.startswith(reason)


def test_failure_messages():
    assert ngspice.failure("meas tran tdelay when v(out)=0.6 failed!\n") is not None
    assert ngspice.failure("doAnalyses: iteration limit reached\n") is not None
    assert ngspice.failure("Warning: source stepping failed\nNote: Transient op finished successfully\n") is None
    assert ngspice.failure("Circuit: timestep too small checks\nvout = 1\n") is None


# real ngspice from here on

DIVIDER = """\
divider at {corner}
v1 in 0 pwl(0 0 1u {vdd})
r1 in out {r1}k
r2 out 0 2k
.control
tran 10n 1u
meas tran vout find v(out) at=1u
meas tran trise when v(out)=0.5 rise=1
meas tran iin_raw find i(v1) at=1u
let iin = -iin_raw
print iin
let end_of_figures = 1
print end_of_figures
.endc
.end
"""


class Divider:
    corners = ("low", "high")
    supplies = {"low": 1.6, "high": 1.95}
    rho = 10.0
    cmax = 100.0

    def __init__(self, extra_figure=None):
        self.extra_figure = extra_figure

    def deck(self, corner, genes):
        return DIVIDER.format(corner=corner, vdd=self.supplies[corner], r1=genes["r1"])

    def expected(self, corner):
        names = ["vout", "trise", "iin"]
        return names + [self.extra_figure] if self.extra_figure else names

    def score(self, figures):
        objectives = [
            ("vout_low", figures["low"]["vout"], 1.0, "min", 2.0),
            ("iin_high", figures["high"]["iin"], 1e-3, "max", 1.0),
        ]
        constraints = [("vout_high", figures["high"]["vout"] - 1.4)]
        return objectives, constraints


def divided(vdd, r1):
    return vdd * 2.0 / (2.0 + r1)


def ngspice_found():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_run_end_to_end(tmp_path):
    ngspice_found()
    deck = Divider().deck("low", {"r1": 1.0})
    returncode, text = ngspice.run(deck, tmp_path)
    assert returncode == 0
    assert (tmp_path / ".spiceinit").read_text() == ngspice.SPICEINIT
    assert (tmp_path / "deck.sp").read_text() == deck
    assert (tmp_path / "deck.log").read_text() == text
    figures = ngspice.read_figures(text, returncode, ["vout", "trise", "iin"])
    assert figures["vout"] == pytest.approx(divided(1.6, 1.0), rel=1e-6)
    assert figures["iin"] == pytest.approx(1.6 / 3e3, rel=1e-6, abs=0)
    assert figures["trise"] == pytest.approx(0.5 / divided(1.6, 1.0) * 1e-6, rel=1e-3, abs=0)


def test_evaluator_with_two_workers(tmp_path):
    ngspice_found()
    individuals = [{"r1": 1.0}, {"r1": 10.0}, {"r1": 0.5}, {"r1": 2.0}]
    problem = Divider()
    with evaluate.Evaluator(problem, 2, tmp_path / "parallel") as evaluator:
        results = evaluator(individuals)

    # results in input order, the same as one folder in this process gives
    assert [result.genes for result in results] == individuals
    for genes, result in zip(individuals, results):
        alone = evaluate.simulate(problem, genes, tmp_path / "alone")
        assert result.figures == alone.figures
        assert result.fitness == alone.fitness

    # r1 of 10k leaves 0.27 V at the low corner, so the 0.5 V crossing is never found
    failed = results[1]
    assert failed.fitness == 0.0 and failed.cost == math.inf
    assert failed.failure.corner == "low"
    assert "measure" in failed.failure.reason and "trise" in failed.failure.reason
    assert evaluator.failures == [failed.failure]
    assert evaluator.evaluations == 4
    assert evaluator.ngspice_runs == 7

    good = results[0]
    assert good.figures["low"]["vout"] == pytest.approx(divided(1.6, 1.0), rel=1e-6)
    assert good.figures["high"]["vout"] == pytest.approx(divided(1.95, 1.0), rel=1e-6)
    assert good.figures["high"]["iin"] == pytest.approx(1.95 / 3e3, rel=1e-6, abs=0)
    expected_cost = (
        cost.objective(good.figures["low"]["vout"], 1.0, "min", 2.0)
        + cost.objective(good.figures["high"]["iin"], 1e-3, "max", 1.0)
        + cost.penalty([("vout_high", good.figures["high"]["vout"] - 1.4)], 10.0)
    )
    assert good.cost == pytest.approx(expected_cost, rel=1e-12)
    assert good.fitness == pytest.approx(100.0 - expected_cost, rel=1e-12)

    folders = {path.name for path in (tmp_path / "parallel").iterdir()}
    assert folders and folders <= {"worker-1", "worker-2"}


def test_evaluator_stops_on_bad_output(tmp_path):
    ngspice_found()
    with evaluate.Evaluator(Divider(extra_figure="gain"), 2, tmp_path) as evaluator:
        with pytest.raises(ngspice.OutputError, match="gain"):
            evaluator([{"r1": 1.0}, {"r1": 2.0}])


def test_sizing_run_and_record(tmp_path):
    ngspice_found()
    genes = [genetic.Gene("r1", 0.5, 4.0, step=0.05)]
    with evaluate.Evaluator(Divider(), 2, tmp_path / "work") as evaluator:
        history = genetic.run(genes, evaluator, population=4, generations=2, seed=1)
    json_path, markdown_path = record.write(tmp_path / "record", history, evaluator, wall_time=1.25)

    content = json.loads(json_path.read_text())
    assert content["seed"] == 1 and content["population"] == 4 and content["generations"] == 2
    assert content["workers"] == 2 and content["wall_time_s"] == 1.2
    assert content["evaluations"] == history.evaluations == evaluator.evaluations
    assert content["ngspice_runs"] == evaluator.ngspice_runs
    assert content["failed_simulations"] == []
    assert content["best_genes"] == history.best_genes
    assert len(content["history"]) == 2
    best = content["best"]
    assert set(best["figures"]) == {"low", "high"}
    assert best["fitness"] == history.best_fitness
    assert [term["name"] for term in best["objectives"]] == ["vout_low", "iin_high"]
    assert best["constraints"][0]["name"] == "vout_high"
    summary = markdown_path.read_text()
    assert "| r1 |" in summary and "| vout_low |" in summary and "| vout_high |" in summary
