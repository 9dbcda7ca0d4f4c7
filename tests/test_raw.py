# ============================================================================
# test_raw.py    raw files that ngspice writes, whole and damaged
# ============================================================================
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.blocks import admittance  # noqa: E402
from model.raw import RawError, read_plot, read_raw  # noqa: E402

DECK      = os.path.join(ROOT, "tests", "cases", "raw_cases.sp")
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15


def response(frequency):
    return 0.5 / (1 + 2j * np.pi * frequency * 500 * 1e-9)


def cut_line(blob, lines):
    end = len(blob.rstrip(b"\n"))
    for _ in range(lines):
        end = blob.rfind(b"\n", 0, end)
    return blob[:end + 1]


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw_cases")
    shutil.copy(DECK, folder)
    try:
        result = subprocess.run(["ngspice", "-b", "raw_cases.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=60)
    except FileNotFoundError:
        pytest.fail("ngspice is not installed, so no raw case can be written")
    assert result.returncode == 0, result.stdout + result.stderr

    # damaged copies of what ngspice wrote
    def damage(source, name, change):
        blob = (folder / source).read_bytes()
        (folder / name).write_bytes(change(blob))

    damage("ac_binary.raw", "empty.raw", lambda blob: b"")
    damage("ac_binary.raw", "header_only.raw", lambda blob: blob[:blob.index(b"Binary:\n") + 8])
    damage("ac_binary.raw", "binary_mid_value.raw", lambda blob: blob[:-12])
    damage("ac_binary.raw", "binary_one_point.raw", lambda blob: blob[:-32])
    damage("noise_binary.raw", "noise_short.raw", lambda blob: blob[:-8])
    damage("op_binary.raw", "op_short.raw", lambda blob: blob[:-4])
    damage("ac_ascii.raw", "ascii_mid_line.raw", lambda blob: blob[:-24])
    damage("ac_ascii.raw", "ascii_last_line.raw", lambda blob: cut_line(blob, 1))
    damage("op_ascii.raw", "ascii_garbled.raw", lambda blob: blob.replace(b"5.000000000000000e-01", b"5.0000000000x0000e-01"))
    return folder


# ----------------------------------------------------------------------------
# known content
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["op_binary.raw", "op_ascii.raw"])
def test_operating_point(cases, name):
    plot = read_plot(str(cases / name))
    assert not plot.complex
    assert plot["v(out)"][0] == pytest.approx(0.5, rel=1e-9)
    assert plot["I(V1)"][0] == pytest.approx(-0.5e-3, rel=1e-9)


@pytest.mark.parametrize("name", ["ac_binary.raw", "ac_ascii.raw"])
def test_ac_response(cases, name):
    plot = read_plot(str(cases / name))
    assert plot.complex
    frequency = np.real(plot.scale)
    assert frequency.size == 41
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(10e6)
    assert np.allclose(plot["v(out)"], response(frequency), rtol=1e-9, atol=0)


def test_admittance_of_a_held_node(cases):
    plots = {"ac_held.raw": read_raw(str(cases / "ac_held.raw"))}
    frequency = np.real(plots["ac_held.raw"][0].scale)
    expected = 1e-6 + 2j * np.pi * frequency * 1e-12
    assert np.allclose(admittance(plots, "ac_held.raw", "v2"), expected, rtol=1e-9, atol=0)


def test_noise_density(cases):
    plot = read_plot(str(cases / "noise_binary.raw"))
    expected = np.sqrt(4 * BOLTZMANN * KELVIN * 500) / 0.5
    assert np.allclose(plot["inoise_spectrum"], expected, rtol=1e-4)
    frequency = plot.scale
    assert np.allclose(plot["onoise_spectrum"], expected * np.abs(response(frequency)), rtol=1e-4)


# ----------------------------------------------------------------------------
# damaged and missing files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["empty.raw", "header_only.raw", "binary_mid_value.raw", "binary_one_point.raw",
                                  "noise_short.raw", "op_short.raw", "ascii_mid_line.raw",
                                  "ascii_last_line.raw", "ascii_garbled.raw", "missing.raw"])
def test_bad_raw_fails(cases, name):
    with pytest.raises(RawError):
        read_raw(str(cases / name))


def test_unknown_vector_fails(cases):
    with pytest.raises(RawError):
        read_plot(str(cases / "op_ascii.raw"))["v(b)"]
