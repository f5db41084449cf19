import math
import tomllib

import pytest

from birsa import kit, mismatch
from birsa.cli import main
from birsa.design_error import DesignError
from conftest import CASES, ROOT

REFERENCE = {"n": math.sqrt(2) * 8.2, "p": math.sqrt(2) * 12.0}


def synthetic(a, scale=None, noise=()):
    """Points of every deck whose sigma is a[device] x scale / sqrt(W L),
    scale[(device, corner)] defaulting to 1, times 1 + noise[i] in turn."""
    scale = scale or {}
    points = []
    for i, deck in enumerate(mismatch.decks()):
        wobble = 1 + noise[i % len(noise)] if noise else 1
        sigma = a[deck.device] * scale.get((deck.device, deck.corner), 1) * wobble / math.sqrt(deck.area)
        points.append(mismatch.Point(deck.device, deck.corner, deck.w, deck.l, deck.seed, deck.pairs,
                                     round(sigma, 3), 0.0, 1.3, 0.02))
    return points


def write(tmp_path, points):
    path = tmp_path / "mismatch.toml"
    path.write_text(mismatch.render(points))
    return path


def test_the_card_values_are_the_kits():
    assert kit.MISMATCH_CARD_MV_UM == {"sky130_fd_pr__nfet_g5v0d10v5": 8.2, "sky130_fd_pr__pfet_g5v0d10v5": 12.0}
    assert mismatch.reference("n") == pytest.approx(11.597, abs=1e-3)
    assert mismatch.reference("p") == pytest.approx(16.971, abs=1e-3)


def test_the_decks_cover_the_plan():
    decks = mismatch.decks()
    assert len(decks) == 2 * 3 * 8
    for device in "np":
        mine = [deck for deck in decks if deck.device == device]
        assert {deck.corner for deck in mine} == {"tt_025C_3v30", "ss_125C_2v97", "ss_n40C_2v97"}
        for length in (0.5, 1.0):
            areas = sorted({round(deck.area, 4) for deck in mine if deck.l == length})
            assert len(areas) >= 4 and areas[-1] == 8.0
        areas = [deck.area for deck in mine]
        assert min(areas) == pytest.approx(0.21) and max(areas) == 8.0
    for deck in decks:
        assert deck.w >= 0.42 and deck.l >= 0.5
        assert kit.snap(deck.w) == deck.w and kit.snap(deck.l) == deck.l
        assert deck.pairs == 100


def test_every_deck_has_its_own_fixed_seed():
    seeds = [deck.seed for deck in mismatch.decks()]
    assert len(set(seeds)) == len(seeds)
    assert seeds == [deck.seed for deck in mismatch.decks()]
    assert len({deck.name for deck in mismatch.decks()}) == len(seeds)


@pytest.mark.parametrize("device", ["n", "p"])
def test_the_deck_holds_diode_pairs_fed_the_same_current_a_square(device):
    wide = mismatch.body(mismatch.Deck(device, "tt_025C_3v30", 4.0, 0.5, 1, pairs=3))
    narrow = mismatch.body(mismatch.Deck(device, "tt_025C_3v30", 1.0, 1.0, 1, pairs=3))
    model = mismatch.TYPES[device]
    square = 1e6 * mismatch.CURRENT_PER_SQUARE[device]
    assert f"{8 * square:.6g}u" in wide and f"{square:.6g}u" in narrow
    rail = "vdd vdd" if device == "p" else "0 0"
    for k in range(3):
        for side in "ab":
            assert f"X{side}{k} g{side}{k} g{side}{k} {rail} {model} W=4 L=0.5" in wide
        assert f"print d{k}" in wide
    assert "print d3" not in wide
    assert ("Vdd vdd 0 {vdd}" in wide) == (device == "p")
    figures = mismatch.run(mismatch.Deck(device, "tt_025C_3v30", 4.0, 0.5, 9, pairs=3)).figures
    assert figures == ("d0", "d1", "d2", "vgs", "gdsgm")


def test_a_point_is_the_sample_sigma_and_mean_in_mv():
    deck = mismatch.Deck("n", "tt_025C_3v30", 1.0, 1.0, 1, pairs=4)
    figures = {"d0": 0.010, "d1": -0.010, "d2": 0.020, "d3": 0.0, "vgs": 1.2345, "gdsgm": 0.01234}
    point = mismatch.point(deck, figures)
    assert point.mean_mv == 5.0
    assert point.sigma_mv == pytest.approx(math.sqrt((25 + 225 + 225 + 25) / 3), abs=1e-3)
    assert point.vgs_v == 1.234 and point.gds_gm == 0.012


def test_the_fit_through_the_origin_finds_a_known_coefficient():
    found = mismatch.fits(synthetic({"n": 11.0, "p": 17.0}))
    for device, a in (("n", 11.0), ("p", 17.0)):
        for fitted in found[device].values():
            assert fitted.a == pytest.approx(a, rel=1e-4)
            assert fitted.rms_residual < 1e-3
        assert found[device]["all"].points == 24 and found[device]["tt_025C_3v30"].points == 8


def test_the_fit_of_scattered_sigmas_states_its_residual():
    # each geometry 7 % above the line at one seed and 7 % below at another
    points = [mismatch.Point("n", "tt_025C_3v30", w, l, seed, 100, 11.0 * (1 + wobble) / math.sqrt(w * l), 0.0, 1.3, 0.02)
              for seed, (w, l) in enumerate([(1.0, 1.0), (4.0, 1.0)]) for wobble in (0.07, -0.07)]
    fitted = mismatch.fit(points)
    assert fitted.a == pytest.approx(11.0, rel=1e-9)
    assert fitted.rms_residual == pytest.approx(0.07, rel=1e-9)
    assert fitted.points == 4
    # the sampling error of one sigma of 100 pairs, and the error of A it gives:
    # x2 = 1, 1, 1/4, 1/4, so sqrt(2 + 2 / 16) / 2.5 of it
    assert mismatch.sampling_error(100) == pytest.approx(0.0711, abs=1e-4)
    assert fitted.error == pytest.approx(mismatch.sampling_error(100) * math.sqrt(2.125) / 2.5, rel=1e-9)


def test_the_file_is_generated_toml_that_reads_back(tmp_path):
    points = synthetic({"n": 11.0, "p": 17.0}, noise=(0.05, -0.03, 0.01))
    path = write(tmp_path, points)
    text = path.read_text()
    assert text.splitlines()[0].startswith("# Generated by 'birsa mismatch'. Do not edit")
    assert text == mismatch.render(points)
    data = tomllib.loads(text)
    assert len(data["point"]) == 48
    first = data["point"][0]
    assert set(first) == {"device", "corner", "w_um", "l_um", "area_um2", "seed", "pairs", "sigma_mv", "mean_mv",
                          "vgs_v", "gds_gm"}
    assert data["n"]["card_mv_um"] == 8.2 and data["p"]["card_pair_mv_um"] == 16.971
    found = mismatch.fits(points)
    read = mismatch.coefficients(path)
    assert set(read) == {"n", "p"}
    for device in "np":
        assert set(read[device]) == {"all", "tt_025C_3v30", "ss_125C_2v97", "ss_n40C_2v97"}
        for key, a in read[device].items():
            assert a == round(found[device][key].a, 3)


def test_a_coefficient_of_the_card_passes(tmp_path):
    report = mismatch.check(write(tmp_path, synthetic(REFERENCE)))
    assert "within 15 %" in report
    assert "nMOS  ss_125C_2v97     11.60   11.60    +0.0 %" in report


@pytest.mark.parametrize("device", ["n", "p"])
@pytest.mark.parametrize("scale", [1.149, 0.851])
def test_a_coefficient_just_inside_15_percent_passes(tmp_path, device, scale):
    mismatch.check(write(tmp_path, synthetic(REFERENCE, {(device, "ss_125C_2v97"): scale})))


@pytest.mark.parametrize("device", ["n", "p"])
@pytest.mark.parametrize("scale, shown", [(1.151, "+15.1 %"), (0.849, "-15.1 %")])
def test_a_coefficient_just_past_15_percent_fails(tmp_path, device, scale, shown):
    path = write(tmp_path, synthetic(REFERENCE, {(device, "ss_125C_2v97"): scale}))
    with pytest.raises(DesignError) as error:
        mismatch.check(path)
    message = str(error.value)
    card = {"n": "8.2 = 11.60", "p": "12 = 16.97"}[device]
    assert f"the {device}MOS pair's coefficient at ss_125C_2v97 is" in message
    assert shown in message and f"sqrt(2) x {card} mV um" in message
    assert "tt_025C_3v30" not in message and "over all corners" not in message


def test_the_overall_coefficient_is_checked_too(tmp_path):
    path = write(tmp_path, synthetic(REFERENCE, {("p", corner): 1.2 for corner in mismatch.CORNERS}))
    with pytest.raises(DesignError, match=r"the pMOS pair's coefficient over all corners is 20\.3\d mV um, \+20\.0 %"):
        mismatch.check(path)


@pytest.mark.parametrize("case, message", [
    ("mismatch_absent.toml", "not found"),
    ("mismatch_garbled.toml", "is not valid TOML"),
    ("mismatch_no_pmos.toml", r"has no \[p\] table"),
    ("mismatch_text_coefficient.toml", "p.ss_125C_2v97.a_mv_um = 'seventeen' is not a positive number"),
])
def test_a_missing_or_garbled_file_fails(case, message):
    with pytest.raises(DesignError, match=message):
        mismatch.coefficients(CASES / case)
    with pytest.raises(DesignError, match=message):
        mismatch.check(CASES / case)


def test_the_check_command_fails_on_a_missing_file(capsys):
    assert main(["check", "mismatch", "--mismatch", str(CASES / "mismatch_absent.toml")]) == 1
    assert "mismatch_absent.toml not found" in capsys.readouterr().err


def test_the_committed_file_passes_its_check(capsys):
    assert main(["check", "mismatch", "--mismatch", str(ROOT / "design" / "mismatch.toml")]) == 0
    assert "within 15 %" in capsys.readouterr().out
