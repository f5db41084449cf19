import math
import re
import subprocess

import pytest

from birsa import design, montecarlo, netlist, sizing
from birsa.cli import main
from birsa.design_error import DesignError
from conftest import CIRCUIT, ROOT


def test_statistics_of_known_samples():
    mean, sigma = montecarlo.statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == 2.5
    assert sigma == pytest.approx(math.sqrt(5 / 3))


@pytest.mark.parametrize("values", [[], [1.0]])
def test_too_few_samples_fail(values):
    with pytest.raises(DesignError, match="at least two samples"):
        montecarlo.statistics(values)


@pytest.mark.parametrize("words, message", [
    (["--samples", "1"], "at least two samples"),
    (["--corner", "tt_027C_1v80"], "unknown corner"),
    (["--design", "tests/cases/missing.toml"], "not found"),
])
def test_bad_runs_fail_cleanly(capsys, words, message):
    settings = {"--corner": "tt_025C_3v30", "--samples": "2", "--first-seed": "1001"}
    settings.update(dict(zip(words[::2], words[1::2])))
    status = main(["montecarlo", "sa_cross"] + [word for pair in settings.items() for word in pair])
    assert status != 0
    assert message in capsys.readouterr().err


def test_a_sample_equals_signoffs_sample_of_the_same_seed():
    # Both decks hold the same model section and instance order, so seed 2
    # draws the same mismatch; a wrong section or seed would move the offset.
    result = subprocess.run(["signoff", "sim", "signoff/sa_cross.toml", "offset", "--schematic",
                             "--corner", "tt_025C_3v30", "--samples", "2"],
                            cwd=ROOT, capture_output=True, text=True)
    # two samples miss the offset rows' 3 sigma, so only the sample's own figure is read
    log = ROOT / "build" / "signoff" / "sa_cross.sim.offset" / "spec" / "offset" / "tt_025C_3v30_sample_2" / "run.log"
    assert log.exists(), result.stdout + result.stderr
    theirs = float(re.search(r"^offset_mv = (\S+)$", log.read_text(), re.M).group(1))
    devices = design.load(ROOT / "design" / "sa_cross.toml", netlist.roles("sa_cross", CIRCUIT))
    cells = sizing.cells_text(devices, circuit=CIRCUIT)
    ours = montecarlo.offset_samples(cells, sizing.Settings(0.3e-12, 0.5, 3.0), "tt_025C_3v30", "100p", [2])
    assert ours == [theirs]


def test_an_extracted_netlist_must_hold_the_cell(tmp_path):
    with pytest.raises(DesignError, match="not found"):
        montecarlo.extracted_cells(tmp_path / "none.spice")
    other = tmp_path / "other.spice"
    other.write_text(".subckt sa_mirror BL BLB SAE DOUT VDD VSS\n.ends\n")
    with pytest.raises(DesignError, match="no subcircuit sa_cross"):
        montecarlo.extracted_cells(other)
    cut = tmp_path / "cut.spice"
    cut.write_text(".subckt sa_cross BL BLB SAE DOUT VDD VSS\nC1 BL VSS 1f\n")
    with pytest.raises(DesignError, match="no .ends"):
        montecarlo.extracted_cells(cut)
    whole = tmp_path / "whole.spice"
    whole.write_text(cut.read_text() + ".ends\n")
    assert montecarlo.extracted_cells(whole) == whole.read_text()


def test_a_wiring_file_and_an_extracted_netlist_are_not_taken_together(capsys):
    status = main(["montecarlo", "sa_cross", "--corner", "tt_025C_3v30", "--samples", "2", "--first-seed", "1",
                   "--wiring", "design/sa_cross.wiring.toml", "--netlist", "build/extracted/sa_cross.spice"])
    assert status != 0
    assert "takes no wiring file" in capsys.readouterr().err
