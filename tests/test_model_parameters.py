import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import model_parameters
from model_parameters import ParameterError

CASES = ROOT / "tests" / "cases"


def run_folder(tmp_path):
    shutil.copytree(CASES / "model", tmp_path / "run" / "spec" / "model")
    return tmp_path / "run"


def parameter_cells(text, name):
    block = text.split(f"   * - ``{name}``")[1].split("   * - ")[0]
    return [cell.strip() for cell in block.split("\n     -")[1:]]


def test_each_corner_lands_in_its_own_column(tmp_path):
    text = model_parameters.table(run_folder(tmp_path))
    assert parameter_cells(text, "rx10")[2:] == ["33.7", "26.6", "50.4"]
    assert parameter_cells(text, "gain")[2:] == ["0.9997", "0.9998", "0.9995"]


def test_units_are_scaled(tmp_path):
    text = model_parameters.table(run_folder(tmp_path))
    assert parameter_cells(text, "vos")[1:] == ["mV", "-4", "-4", "-4"]
    assert parameter_cells(text, "fn10")[1:3] == ["MHz", "14.15"]
    assert parameter_cells(text, "ioff")[1:3] == ["nA", "3.8"]


def test_a_missing_card_fails(tmp_path):
    run = run_folder(tmp_path)
    (run / "spec" / "model" / "ss" / "model_card.spice").unlink()
    with pytest.raises(ParameterError):
        model_parameters.table(run)


@pytest.mark.parametrize("broken", ["gain=0.9997", "gain=x", "gain"])
def test_a_garbled_card_fails(tmp_path, broken):
    run = run_folder(tmp_path)
    card = run / "spec" / "model" / "ff" / "model_card.spice"
    text = card.read_text().replace("gain=0.9995", "" if broken == "gain=0.9997" else broken)
    card.write_text(text)
    with pytest.raises(ParameterError):
        model_parameters.table(run)
