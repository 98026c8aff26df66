import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import loopgain, rz
from measure.table import MeasureError, read
from tests.helpers import printed_figures

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_deck(name, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    work = folder / "tests" / "cases"
    work.mkdir(parents=True)
    shutil.copytree(CASES.parents[1] / "benches", folder / "benches")
    shutil.copy(CASES / name, work / name)
    result = subprocess.run(["ngspice", "-b", name], cwd=work, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return work


def known_margin():
    """T = 1000 * 10/11 / ((1 + s/1k)(1 + s/2M)), unity crossing by bisection."""
    gain, first, second = 1000 * 10 / 11, 1e3, 2e6
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = np.sqrt(low * high)
        magnitude = gain / np.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second))


def test_rz_on_known_resistances(tmp_path, capsys):
    work = run_deck("rz_known.sp", tmp_path)
    rz.main([str(work / "rz_known.dat"), "--baseline", "--leaf"])
    printed = printed_figures(capsys)
    assert printed["rz_mohm"] == pytest.approx(4.7, rel=1e-3)
    assert printed["rz_leaf_mohm"] == pytest.approx(50 / 11, rel=1e-3)
    assert printed["rz_supercascode_leaf_mohm"] == pytest.approx(50.0, rel=1e-3)
    assert printed["rz_base_mohm"] == pytest.approx(0.1, rel=1e-3)
    assert printed["ratio"] == pytest.approx(47.0, rel=1e-3)


@pytest.mark.parametrize("name", ["rz_capacitor.dat", "rz_negative.dat"])
def test_rz_refuses_a_capacitor_and_a_negative_resistance(tmp_path, name):
    work = run_deck("rz_known.sp", tmp_path)
    with pytest.raises(MeasureError):
        rz.main([str(work / name)])


def test_double_injection_on_a_known_loop(tmp_path, capsys):
    work = run_deck("loop_known.sp", tmp_path)
    files = sorted(str(path) for path in work.glob("loop_*.dat"))
    loopgain.main(files + ["--expect", "6"])
    printed = printed_figures(capsys)
    ugf, margin = known_margin()
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert printed["ugf_mhz"] == pytest.approx(ugf * 1e-6, rel=0.01)


def test_double_injection_with_the_source_reversed_fails(tmp_path):
    work = run_deck("loop_reversed.sp", tmp_path)
    files = sorted(str(path) for path in work.glob("loop_*.dat"))
    assert len(files) == 6
    with pytest.raises(MeasureError):
        loopgain.main(files + ["--expect", "6"])


def test_conjugated_loop_gain_of_the_known_loop_fails(tmp_path):
    work = run_deck("loop_known.sp", tmp_path)
    table = read(work / "loop_10e-6.dat")
    with pytest.raises(MeasureError):
        loopgain.margin(table["frequency"].real, np.conj(table["t"]))
