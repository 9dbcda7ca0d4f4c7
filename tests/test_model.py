# ============================================================================
# test_model.py    measurements and model equations
# ============================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.measure import MeasureError, cmrr_db, error_pct, gain, offset, worst, worst_distance  # noqa: E402
from model.ngspice import Corner, SimulationError  # noqa: E402
from model.tinyshunt_model import TinyshuntModel, successive_approximation  # noqa: E402


# ----------------------------------------------------------------------------
# measurements
# ----------------------------------------------------------------------------
VIN = np.linspace(-0.04, 0.04, 9)


def test_gain_known_answer():
    assert gain(VIN, 0.9 + 10 * VIN) == pytest.approx(10, rel=1e-9)


def test_swapped_inputs_flip_gain():
    assert gain(-VIN, 0.9 + 10 * VIN) == pytest.approx(-10, rel=1e-9)


@pytest.mark.parametrize("known", [1.2e-3, -0.7e-3])
def test_offset_sign(known):
    assert offset(VIN, 0.9 + 10 * (VIN + known), 0.9) == pytest.approx(known, rel=1e-9)


def test_cmrr_known_answer():
    vcm = np.linspace(0.7, 1.1, 17)
    slope = 10 / 10 ** (80 / 20)
    vout = 0.9 + slope * (vcm - 0.9) + 0.02 * slope * (vcm - 0.9) ** 2
    worst_slope = slope * (1 + 0.02 * (vcm[-1] + vcm[-2] - 1.8))
    assert cmrr_db(vcm, vout, 10) == pytest.approx(20 * np.log10(10 / worst_slope), abs=1e-6)
    assert cmrr_db(vcm, vout, 10) == pytest.approx(80, abs=0.1)


def test_cmrr_flat_sweep_fails():
    vcm = np.linspace(0.7, 1.1, 5)
    with pytest.raises(MeasureError):
        cmrr_db(vcm, np.full(5, 0.9), 10)


@pytest.mark.parametrize("values", [{"ss_hot": 9.81, "ff_cold": 9.93}, {"ff_cold": 9.93, "ss_hot": 9.81}])
def test_worst_low(values):
    assert worst(values) == ("ss_hot", 9.81)
    assert worst(values, low_is_worse=False) == ("ff_cold", 9.93)


@pytest.mark.parametrize("values", [{"tt": 10.02, "ss_cold": 9.95}, {"ss_cold": 9.95, "tt": 10.02}])
def test_worst_distance(values):
    assert worst_distance(values, 10.0) == ("ss_cold", 9.95)


def test_error_pct():
    assert error_pct(10.1, 10.0) == pytest.approx(1.0, rel=1e-9)
    assert error_pct(9.9, 10.0) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("arguments", [([0.1], [1.0]), ([0, np.nan], [0, 1]), ([0, 1, 2], [0, 1])])
def test_bad_vectors_fail(arguments):
    with pytest.raises(MeasureError):
        gain(*arguments)


def test_empty_pick_fails():
    with pytest.raises(MeasureError):
        worst({})


# ----------------------------------------------------------------------------
# model equations on ideal blocks
# ----------------------------------------------------------------------------
RX, RL, RFEED, CLOAD, UNIT = 2e3, 10e3, 10.0, 2e-12, 0.6e-6


def ideal_parameters(pole=None):
    frequency = 100 * 10 ** (np.arange(141) / 20)
    ones = np.ones(frequency.size, dtype=complex)
    follower = ones if pole is None else 1 / (1 + 1j * frequency / pole)
    p = {"frequency": frequency, "rx": RX, "rl": RL,
         "y_load": 1 / (RL + RFEED) + 2j * np.pi * frequency * CLOAD * 0,
         "r_on_p": 0.0, "r_on_n": 0.0,
         "a_p": ones, "a_n": ones, "y_sub_p": ones * 3e-4, "y_sub_n": ones * 3e-4, "y_out": ones * 0,
         "i_out_quiet": 0.0, "sub_supply_out": ones * 1e-9, "sub_supply_zp": ones * 0, "sub_supply_zn": ones * 0,
         "sub_noise_frequency": frequency, "sub_noise": frequency * 0,
         "vx_dm": follower, "iz_p_dm": follower / RX, "iz_n_dm": -follower / RX,
         "vx_cm": ones * 0, "iz_p_cm": ones * 1e-9, "iz_n_cm": ones * 0,
         "y_fd_p": ones * 0, "y_fd_n": ones * 0, "fd_supply_p": ones * 0, "fd_supply_n": ones * 0,
         "iz_p_quiet": 1e-9, "iz_n_quiet": 0.0,
         "fd_noise_frequency": frequency, "fd_noise": frequency * 0 + 10e-9,
         "y_dac_p": ones * 0, "y_dac_n": ones * 0,
         "dac_zero_supply_p": ones * 0, "dac_zero_supply_n": ones * 0,
         "dac_full_supply_p": ones * 0, "dac_full_supply_n": ones * 0}
    for side in "pn":
        p[f"dac_zero_{side}"] = 0.0
    for weight in (1, 2, 4, 8, 16):
        p[f"dac_w{weight}_p"] = weight * UNIT
        p[f"dac_w{weight}_n"] = 0.0
        p[f"dac_minus_w{weight}_p"] = 0.0
        p[f"dac_minus_w{weight}_n"] = weight * UNIT
    p.update(dac_half_p=UNIT / 2, dac_half_n=0.0,
             dac_minus_half_p=0.0, dac_minus_half_n=UNIT / 2, dac_full_p=31.5 * UNIT, dac_full_n=0.0,
             dac_minus_full_p=0.0, dac_minus_full_n=31.5 * UNIT)
    return p


def test_ideal_gain():
    model = TinyshuntModel(ideal_parameters())
    assert abs(model.gain()[0]) == pytest.approx(2 * (RL + RFEED) / RX, rel=1e-9)


def test_conveyor_admittance_divides_z_current():
    # A conveyor Z port of a third of the subtractor's input admittance keeps
    # a quarter of every Z current from the subtractor.
    p = ideal_parameters()
    p["y_fd_p"] = p["y_sub_p"] / 3
    p["y_fd_n"] = p["y_sub_n"] / 3
    model = TinyshuntModel(p)
    assert abs(model.gain()[0]) == pytest.approx(0.75 * 2 * (RL + RFEED) / RX, rel=1e-9)
    assert model.offset() == pytest.approx(1e-9 * RX / 2, rel=1e-9)


def test_ideal_lsb_and_half_step():
    model = TinyshuntModel(ideal_parameters())
    assert model.lsb() == pytest.approx(UNIT * RX / 2, rel=1e-9)
    assert model.half_step() == pytest.approx(UNIT * RX / 4, rel=1e-9)
    assert model.trim_offset(31) == pytest.approx(31 * UNIT * RX / 2, rel=1e-9)
    assert model.trim_offset(31, negative=True) == pytest.approx(-31 * UNIT * RX / 2, rel=1e-9)


def test_offset_sign_from_z_current():
    model = TinyshuntModel(ideal_parameters())
    assert model.offset() == pytest.approx(1e-9 * RX / 2, rel=1e-9)


def test_ideal_cmrr():
    model = TinyshuntModel(ideal_parameters())
    expected = 20 * np.log10((2 * (RL + RFEED) / RX) / (1e-9 * (RL + RFEED)))
    assert model.cmrr_db() == pytest.approx(expected, abs=1e-6)


def test_bandwidth_of_one_pole():
    model = TinyshuntModel(ideal_parameters(pole=4e6))
    assert model.bandwidth() == pytest.approx(4e6, rel=0.01)


@pytest.mark.parametrize("raw, negative", [(5.0e-3, True), (-5.0e-3, False)])
def test_search_code_and_sign(raw, negative):
    lsb = 0.6e-3

    def residual(magnitude, side, half):
        shift = (magnitude + half / 2) * lsb
        return raw - shift if side else raw + shift

    magnitude, side = successive_approximation(residual, lambda value: value > 0)
    assert (magnitude, side) == (8, negative)
    assert abs(residual(magnitude, side, 1)) == pytest.approx(0.1e-3, abs=1e-12)


# ----------------------------------------------------------------------------
# bench environment
# ----------------------------------------------------------------------------
def test_corner_needs_environment():
    with pytest.raises(SimulationError):
        Corner({"SIGNOFF_CORNER": "tt"})


def test_corner_needs_files(tmp_path):
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path),
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "0.9", "SIGNOFF_IBIAS": "1e-5"}
    with pytest.raises(SimulationError):
        Corner(environment)
