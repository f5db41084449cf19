from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace

import pytest

from birsa import mismatch, spice
from birsa.design_error import DesignError
from conftest import CASES, ROOT

LIMITS = ROOT / "signoff" / "sa_cross.limits.toml"
WHERE = "build/birsa/probe/run.sp"

# A few devices: a resistor into a diode-connected nMOS
TINY = """V1 a 0 1
R1 a b 1k
X1 b b 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
X2 c c 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1
I2 0 c 1u
.control
op
let vb = v(b)
{extra}
print vb
.endc
"""

REAL = {
    "lacks_a_figure": spice.Run("lacks_a_figure", TINY.format(extra=""), "tt_025C_3v30", 1, ("vb", "vc")),
    "error_line": spice.Run("error_line", TINY.format(extra="let vc = v(nonode)\nprint vc"), "tt_025C_3v30", 1,
                            ("vb", "vc")),
    "mismatch_n": mismatch.run(mismatch.Deck("n", "ss_125C_2v97", 0.42, 0.5, 11, pairs=3)),
    "mismatch_p": mismatch.run(mismatch.Deck("p", "tt_025C_3v30", 1.0, 1.0, 12, pairs=3)),
}


@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The real runs of this module, at once, since each spends most of its
    5 s loading the models: {name: (figures or the DesignError, deck path)}."""
    root = tmp_path_factory.mktemp("spice")

    def attempt(run):
        try:
            return spice.simulate(run, LIMITS, root)
        except DesignError as error:
            return error

    with ThreadPoolExecutor(max_workers=len(REAL)) as pool:
        results = list(pool.map(attempt, REAL.values()))
    return {name: (result, root / run.name / "run.sp") for (name, run), result in zip(REAL.items(), results)}


def test_figures_are_read_from_name_value_lines():
    text = "Doing analysis at TEMP = 25.000000\nvb = 9.976844e-01\n  d0 = -1.64464e-02\nvgs = 1.2\n"
    assert spice.read_figures(text, ("vb", "d0"), WHERE) == {"vb": 0.9976844, "d0": -0.0164464}


@pytest.mark.parametrize("text, message", [
    ("vb = 1.0\n", f"{WHERE}: no figure vc"),
    ("vb = 1.0\nvc = failed\n", f"{WHERE}: vc = failed can't be read as a number"),
    ("vb = 1.0\nvc = abc\n", f"{WHERE}: vc = abc can't be read as a number"),
    ("vb = 1.0\nvc = nan\n", f"{WHERE}: vc = nan is not a finite number"),
    ("vb = 1.0\nvc = 2.0\nvc = 3.0\n", f"{WHERE}: vc is printed twice"),
    ("vb = 1.0\nError: RHS \"v(nonode)\" invalid\nvc = 2.0\n", f"{WHERE}: ngspice error: Error: RHS"),
    ("vb = 1.0\nvc = 2.0\ndoAnalyses: TRAN:  Timestep too small; time = 1e-9\n", f"{WHERE}: ngspice error: "),
])
def test_a_log_without_every_figure_as_a_number_fails(text, message):
    with pytest.raises(DesignError) as error:
        spice.read_figures(text, ("vb", "vc"), WHERE)
    assert str(error.value).startswith(message)


def test_an_unknown_corner_fails_naming_the_deck(tmp_path):
    run = spice.Run("probe", TINY.format(extra=""), "tt_027C_1v80", 1, ("vb",))
    with pytest.raises(DesignError, match=f"{tmp_path / 'probe' / 'run.sp'}: unknown corner tt_027C_1v80"):
        spice.simulate(run, LIMITS, tmp_path)
    assert not (tmp_path / "probe").exists()


def test_the_deck_holds_the_mismatch_section_the_seed_and_the_corner():
    library = CASES / "spice_library.lib"
    corner = spice.corners(LIMITS)["ss_n40C_2v97"]
    run = spice.Run("probe", "R1 a 0 1k\n", "ss_n40C_2v97", 1234, ("x",), mismatch=True)
    text = spice.deck(run, corner, library)
    assert text.splitlines()[1:7] == [f"* section ss_mm of {library}", ".param MC_MM_SWITCH=1",
                                      f".include {CASES / 'continuous' / 'models_fet.spice'}",
                                      ".option seed=1234", ".temp -40", ".param vdd=2.97"]
    assert text.endswith("R1 a 0 1k\n.end\n")
    nominal = spice.deck(replace(run, mismatch=False), corner, library)
    assert ".param MC_MM_SWITCH=0" in nominal and "MC_MM_SWITCH=1" not in nominal


def test_a_library_without_the_section_fails():
    corner = spice.corners(LIMITS)["ff_125C_3v63"]
    run = spice.Run("probe", "R1 a 0 1k\n", "ff_125C_3v63", 1, ("x",))
    with pytest.raises(DesignError, match="has no complete section ff"):
        spice.deck(run, corner, CASES / "spice_library.lib")


def test_a_real_run_that_lacks_a_figure_fails_naming_the_deck(real):
    error, path = real["lacks_a_figure"]
    assert isinstance(error, DesignError)
    assert str(error) == f"{path}: no figure vc"
    assert (path.parent / "run.log").read_text().count("vb = ") == 1


def test_a_real_run_with_an_ngspice_error_fails_naming_the_deck(real):
    error, path = real["error_line"]
    assert isinstance(error, DesignError)
    assert str(error).startswith(f"{path}: ngspice error: Error:")


@pytest.mark.parametrize("name", ["mismatch_n", "mismatch_p"])
def test_a_real_mismatch_deck_gives_its_figures(real, name):
    figures, path = real[name]
    assert not isinstance(figures, Exception), figures
    assert set(figures) == {"d0", "d1", "d2", "vgs", "gdsgm"}
    # three pairs of 0.42 / 0.5 or 1 / 1 at 11.6 or 17 mV um: each difference within 0.2 V
    assert all(abs(figures[f"d{k}"]) < 0.2 for k in range(3))
    assert len({figures[f"d{k}"] for k in range(3)}) == 3
    # near the input pair's operating point: 1.1 to 1.6 V, gds / gm a few percent
    assert 1.1 < figures["vgs"] < 1.6
    assert 0 < figures["gdsgm"] < 0.1
    assert "_mm" in path.read_text().splitlines()[1]
