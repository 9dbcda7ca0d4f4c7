# ============================================================================
# test_calibration.py    measured spreads, calibration yield, block decks
# ============================================================================
import os
import sys
import types

import numpy as np
import pytest
from scipy.special import erf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "blocks"))

import make_mismatch  # noqa: E402
from model.ngspice import SimulationError, block_deck, mismatch_header, substitute_params  # noqa: E402
from model.tinyshunt_model import (ModelError, TinyshuntModel, calibration_yield, mismatch_spreads,  # noqa: E402
                                   relative_sigma, sigma_interval)
from test_model import RX, UNIT, ideal_parameters  # noqa: E402

LSB = UNIT * RX / 2
NONE = {"injection": 0.0, "settling": 0.0}
QUIET = {"copy_p": 0.0, "copy_n": 0.0, "subtractor_p": 0.0, "subtractor_n": 0.0, "ratio_rl_rx": 0.0,
         "offset_raw": 0.0, "comparator": 0.0, "comparator_mean": 0.0,
         "dac_scale": 0.0, "dac_w1": 0.0, "dac_w2": 0.0, "dac_w4": 0.0, "dac_w8": 0.0, "dac_w16": 0.0,
         "dac_half": 0.0}

# Exactly zero mean and unit sample sigma, so a spread built on it is known.
UNIT_NORMAL = np.linspace(-1, 1, 30)
UNIT_NORMAL = UNIT_NORMAL / np.std(UNIT_NORMAL, ddof=1)


def ten_times():
    """Ideal blocks whose gain, vref feed included, is exactly 10."""
    p = ideal_parameters()
    p["rl"] = 10e3 - 10.0
    p["y_load"] = np.full(p["frequency"].size, 1 / 10e3, dtype=complex)
    return TinyshuntModel(p)


def spreads(**changes):
    result = dict(QUIET)
    result.update(changes)
    return result


# ----------------------------------------------------------------------------
# yield against known spreads
# ----------------------------------------------------------------------------
def test_raw_offset_alone_gives_gaussian_yield():
    # With an ideal DAC every raw offset inside the range ends within half an
    # LSB, and one beyond it passes only within 1.5 mV of the last code.
    model = ten_times()
    sigma = 15e-3
    edge = 31.5 * LSB + 1.5e-3
    mean = model.offset()
    expected = 0.5 * (erf((edge - mean) / (sigma * np.sqrt(2))) + erf((edge + mean) / (sigma * np.sqrt(2))))
    result = calibration_yield(model, spreads(offset_raw=sigma), samples=10000, seed=3, bounded=NONE)
    assert expected == pytest.approx(0.826, abs=0.01)
    assert result["offset_yield"] == pytest.approx(expected, abs=0.015)
    assert result["code_range"][0] == -31 and result["code_range"][1] == 31


def test_residual_within_half_lsb_inside_the_range():
    result = calibration_yield(ten_times(), spreads(offset_raw=3e-3), samples=2000, seed=4, bounded=NONE)
    assert result["offset_worst"] <= LSB / 2 + 1e-12
    assert result["offset_yield"] == 1.0


@pytest.mark.parametrize("name, scale", [("ratio_rl_rx", 1.0), ("copy_p", 2.0), ("subtractor_n", 2.0)])
def test_gain_spread_gives_erf_yield(name, scale):
    # One Z path carries half the gain, so its own spread counts half.
    sigma = 0.02
    expected = erf(0.03 / (sigma * np.sqrt(2)))
    result = calibration_yield(ten_times(), spreads(**{name: sigma * scale}), samples=10000, seed=5, bounded=NONE)
    assert result["gain_yield"] == pytest.approx(expected, abs=0.015)
    assert result["gain_sigma"] == pytest.approx(sigma, rel=0.05)


@pytest.mark.parametrize("trip, code", [(0.0, -5), (2e-3, -4)])
def test_comparator_trip_point_moves_the_code(trip, code):
    model = ten_times()
    p = dict(model.p)
    p["iz_p_quiet"] = (3.1e-3 / (RX / 2))
    result = calibration_yield(TinyshuntModel(p), spreads(comparator_mean=trip), samples=3, seed=6, bounded=NONE)
    assert list(result["codes"]) == [code] * 3


def test_dac_weight_spread_breaks_the_half_lsb_bound():
    # The search has no redundancy, so a heavy weight 16 leaves codes that the
    # lower bits cannot reach.
    def beyond(result):
        inside = np.abs(result["codes"]) < 31
        return np.mean(np.abs(result["offsets"][inside]) > LSB / 2 + 1e-12)

    quiet = calibration_yield(ten_times(), spreads(offset_raw=8e-3), samples=4000, seed=7, bounded=NONE)
    loose = calibration_yield(ten_times(), spreads(offset_raw=8e-3, dac_w16=0.05), samples=4000, seed=7,
                              bounded=NONE)
    assert beyond(quiet) == 0
    assert beyond(loose) > 0.01


def test_full_scale_spread_keeps_residual_within_its_own_half_lsb():
    result = calibration_yield(ten_times(), spreads(offset_raw=5e-3, dac_scale=0.1), samples=4000, seed=8,
                               bounded=NONE)
    # A heavier DAC widens its own steps, so the residual outgrows the nominal
    # half LSB by the scale, and by no more than about five sigma of it.
    worst = np.max(np.abs(result["offsets"][np.abs(result["codes"]) < 31]))
    assert LSB / 2 * 1.02 < worst <= LSB / 2 * 1.5


# ----------------------------------------------------------------------------
# spreads from mismatch copies
# ----------------------------------------------------------------------------
def copies_model(offset_sigma=2e-3):
    p = ideal_parameters()
    p["mm_copy_p"] = 1 + 0.004 * UNIT_NORMAL
    p["mm_copy_n"] = 1 - 0.006 * UNIT_NORMAL
    p["mm_a_p"] = 1 + 0.003 * UNIT_NORMAL
    p["mm_a_n"] = 1 + 0.002 * UNIT_NORMAL[::-1]
    p["mm_rx"] = np.full(30, RX)
    p["mm_rl"] = 10e3 * (1 + 0.001 * UNIT_NORMAL)
    p["mm_iz_p_quiet"] = offset_sigma / (RX / 2) * UNIT_NORMAL
    p["mm_iz_n_quiet"] = np.zeros(30)
    p["mm_i_out_quiet"] = np.zeros(30)
    p["mm_dac_zero_p"] = np.zeros(30)
    p["mm_dac_zero_n"] = np.zeros(30)
    # full scale spread 3%, weight 16 alone off in its share
    scale = 1 + 0.03 * UNIT_NORMAL
    for weight in (1, 2, 4, 8):
        p[f"mm_dac_w{weight}_p"] = weight * UNIT * scale
    p["mm_dac_w16_p"] = 16 * UNIT * scale
    p["mm_dac_half_p"] = UNIT / 2 * scale * (1 + 0.02 * UNIT_NORMAL)
    p["mm_comparator"] = 0.5e-3 + 1e-3 * UNIT_NORMAL
    return TinyshuntModel(p)


def test_spreads_from_known_copies():
    result = mismatch_spreads(copies_model())
    assert result["copy_p"] == pytest.approx(0.004, rel=1e-9)
    assert result["copy_n"] == pytest.approx(0.006, rel=1e-9)
    assert result["subtractor_p"] == pytest.approx(0.003, rel=1e-9)
    assert result["subtractor_n"] == pytest.approx(0.002, rel=1e-9)
    assert result["ratio_rl_rx"] == pytest.approx(0.001, rel=1e-9)
    assert result["offset_raw"] == pytest.approx(2e-3, rel=1e-6)
    assert result["offset_raw_low"] == pytest.approx(2e-3 * 0.79641, rel=1e-4)
    assert result["offset_raw_high"] == pytest.approx(2e-3 * 1.34432, rel=1e-4)
    assert result["comparator"] == pytest.approx(1e-3, rel=1e-9)
    assert result["comparator_mean"] == pytest.approx(0.5e-3, rel=1e-9)
    assert result["dac_scale"] == pytest.approx(0.03, rel=1e-9)
    assert result["dac_w16"] == pytest.approx(0.0, abs=1e-12)
    assert result["dac_half"] == pytest.approx(0.02, rel=1e-9)


# chi-square bounds of a sigma at 95%: 16 samples, and one sample
@pytest.mark.parametrize("count, low, high", [(16, 0.73870, 1.54769)])
def test_sigma_interval_known_answer(count, low, high):
    values = np.linspace(-1, 1, count)
    values = 3e-3 * values / np.std(values, ddof=1)
    assert sigma_interval(values) == pytest.approx((3e-3 * low, 3e-3 * high), rel=1e-4)


@pytest.mark.parametrize("values", [[1e-3], [1e-3, np.nan, 2e-3]])
def test_sigma_interval_bad_input_fails(values):
    with pytest.raises(ModelError):
        sigma_interval(values)


def test_copy_offset_sign_follows_z_current():
    offsets = copies_model().copy_offsets()
    assert offsets[-1] > 0 > offsets[0]


def test_missing_copies_fail():
    model = copies_model()
    del model.p["mm_comparator"]
    with pytest.raises(ModelError):
        mismatch_spreads(model)


def test_copies_of_unequal_count_fail():
    model = copies_model()
    model.p["mm_dac_zero_n"] = np.zeros(29)
    with pytest.raises(ModelError):
        model.copy_offsets()


@pytest.mark.parametrize("values", [[1.0], [0.0, 0.0], [1.0, np.nan]])
def test_bad_spread_input_fails(values):
    with pytest.raises(ModelError):
        relative_sigma(values)


# ----------------------------------------------------------------------------
# header and deck text
# ----------------------------------------------------------------------------
HEADER = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.include models.spice\n.option seed=1 \n.temp 27\n"


def test_mismatch_header_turns_mismatch_on():
    text = mismatch_header(HEADER, 104)
    assert ".param MC_MM_SWITCH=1\n" in text and "MC_MM_SWITCH=0" not in text
    assert ".option seed=104\n" in text and "seed=1 " not in text
    assert ".param MC_PR_SWITCH=0\n" in text


@pytest.mark.parametrize("header", [HEADER.replace(".param MC_MM_SWITCH=0\n", ""),
                                    HEADER.replace(".option seed=1 \n", ""),
                                    HEADER + ".param MC_MM_SWITCH=0\n",
                                    HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")])
def test_mismatch_header_without_its_lines_fails(header):
    with pytest.raises(SimulationError):
        mismatch_header(header, 104)


def test_param_substituted_once():
    text = substitute_params(".param vz_p = 1.0443\nvzp zp 0 dc {vz_p}\n", {"vz_p": 1.21}, "deck")
    assert text.splitlines()[0] == ".param vz_p = 1.21"
    assert text.count(".param") == 1


@pytest.mark.parametrize("text", ["vzp zp 0 dc {vz_p}\n", ".param vz_p = 1\n.param vz_p = 2\n"])
def test_param_line_missing_or_doubled_fails(text):
    with pytest.raises(SimulationError):
        substitute_params(text, {"vz_p": 1.21}, "deck")


def fake_corner(tmp_path):
    return types.SimpleNamespace(root=str(tmp_path), header=str(tmp_path / "header.spice"),
                                 netlist=str(tmp_path / "cells.spice"))


def test_block_deck_keeps_title_first(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.spice").write_text("* top\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck.sp    title\n.param vz_p = 1\n.include spice/top.spice\n.end\n")
    lines = block_deck(fake_corner(tmp_path), str(deck), {"vz_p": 1.5}).splitlines()
    assert lines[0] == "* deck.sp    title"
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    assert ".param vz_p = 1.5" in lines
    assert f'.include "{tmp_path / "spice" / "top.spice"}"' in lines


@pytest.mark.parametrize("body", ["vx x 0 1\n", ".include spice/none.spice\n"])
def test_block_deck_faults_fail(tmp_path, body):
    deck = tmp_path / "deck.sp"
    deck.write_text(body if body.startswith("v") else "* title\n" + body)
    with pytest.raises(SimulationError):
        block_deck(fake_corner(tmp_path), str(deck))


# ----------------------------------------------------------------------------
# committed decks
# ----------------------------------------------------------------------------
BLOCKS = os.path.join(ROOT, "benches", "blocks")
NOMINAL = ["passives", "subtractor", "subtractor_noise", "follower", "dac", "whole_ac"]


@pytest.mark.parametrize("name", NOMINAL + list(make_mismatch.DECKS))
def test_deck_has_title_and_no_models(name):
    with open(os.path.join(BLOCKS, f"{name}.sp")) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith(f"* {name}.sp ")
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        assert word != ".lib"
        if word == ".include":
            assert line.split()[1] in ("spice/tinyshunt.spice",
                                       "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


@pytest.mark.parametrize("name", ["follower", "dac", "follower_mismatch", "dac_mismatch"])
def test_held_z_decks_carry_their_defaults(name):
    with open(os.path.join(BLOCKS, f"{name}.sp")) as handle:
        text = handle.read()
    substitute_params(text, {"vz_p": 1.1, "vz_n": 1.1}, name)


@pytest.mark.parametrize("name", list(make_mismatch.DECKS))
def test_mismatch_decks_match_their_script(name):
    with open(os.path.join(BLOCKS, f"{name}.sp")) as handle:
        assert handle.read() == make_mismatch.DECKS[name]()


@pytest.mark.parametrize("name", list(make_mismatch.DECKS))
def test_mismatch_decks_have_separate_copies(name):
    text = make_mismatch.DECKS[name]()
    instances = [line for line in text.splitlines() if line.startswith("x") and line.split()[-1].endswith("_copy")]
    assert len(instances) == make_mismatch.COPIES
    assert " m=" not in text.lower()


def test_model_bench_reads_as_many_copies_as_typed():
    from model.blocks import COPIES, RUNS
    assert COPIES == make_mismatch.COPIES
    assert COPIES * RUNS >= 30
