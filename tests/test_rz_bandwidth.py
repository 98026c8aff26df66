import numpy as np
import pytest

from measure import bandwidth, rz
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

FREQUENCY = np.logspace(-3, 2, 26)
CORNERS = np.logspace(3, 9, 241)


def admittance(resistance, capacitance=0.0):
    return 1 / resistance + 2j * np.pi * FREQUENCY * capacitance


def ac_files(folder, rows):
    """One file a Z voltage; each row is (own, leaf, super-cascode side, base) in Ohm."""
    paths = []
    for index, (own, leaf, side, base) in enumerate(rows):
        paths.append(str(write_table(folder / f"z{index}.dat", {
            "frequency": FREQUENCY,
            "iz": admittance(own, 1e-12),
            "iz_leaf": admittance(leaf, 1e-12),
            "iz_supercascode": admittance(side, 0.2e-12),
            "izbase": admittance(base)})))
    return paths


def dc_file(folder, ix, iz, ix_leaf, iz_leaf, ix_base=100e-6, iz_base=103e-6):
    return str(write_table(folder / "dc.dat", {
        "vdd": [1.8], "ix": [ix], "iz": [iz], "ix_leaf": [ix_leaf], "iz_leaf": [iz_leaf],
        "ix_base": [ix_base], "iz_base": [iz_base]}))


def test_rz_known_resistors(tmp_path, capsys):
    paths = ac_files(tmp_path, [(80e6, 81e6, 2e9, 4e6), (50e6, 52e6, 1e9, 5e6), (90e6, 70e6, 3e9, 2e6)])
    rz.main(paths + ["--baseline", "--leaf"])
    printed = printed_figures(capsys)
    assert printed["rz_mohm"] == pytest.approx(50.0, rel=1e-6)
    assert printed["rz_leaf_mohm"] == pytest.approx(52.0, rel=1e-6)
    assert printed["rz_supercascode_leaf_mohm"] == pytest.approx(1000.0, rel=1e-6)
    assert printed["rz_base_mohm"] == pytest.approx(2.0, rel=1e-6)
    assert printed["ratio"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("rows", [
    [(50e6, 50e6, 1e9, 5e6), (90e6, 90e6, 3e9, 2e6)],
    [(90e6, 90e6, 3e9, 2e6), (50e6, 50e6, 1e9, 5e6)]])
def test_rz_least_in_either_order(tmp_path, capsys, rows):
    rz.main(ac_files(tmp_path, rows) + ["--leaf"])
    printed = printed_figures(capsys)
    assert printed["rz_mohm"] == pytest.approx(50.0, rel=1e-6)
    assert printed["rz_supercascode_leaf_mohm"] == pytest.approx(1000.0, rel=1e-6)


def test_rz_takes_the_real_part_at_the_lowest_frequency():
    current = 1 / 5e6 + 2j * np.pi * FREQUENCY * 1e-12 + 1e-6 * (FREQUENCY / FREQUENCY[-1]) ** 2
    assert rz.resistance(FREQUENCY[::-1], current[::-1]) == pytest.approx(5e6, rel=1e-3)


def test_rz_zero_current_fails():
    with pytest.raises(MeasureError):
        rz.resistance(FREQUENCY, np.zeros(len(FREQUENCY), complex))


def test_rz_bare_capacitor_fails():
    with pytest.raises(MeasureError):
        rz.resistance(FREQUENCY, 2j * np.pi * FREQUENCY * 1e-12)


def test_rz_negative_conductance_fails():
    with pytest.raises(MeasureError):
        rz.resistance(FREQUENCY, -admittance(5e6))


def test_rz_capacitive_at_the_lowest_frequency_fails():
    with pytest.raises(MeasureError):
        rz.resistance(FREQUENCY, admittance(1e15, 1e-12))


def test_rz_missing_supercascode_vector_fails(tmp_path):
    path = write_table(tmp_path / "z.dat", {"frequency": FREQUENCY, "iz": admittance(5e6), "iz_leaf": admittance(5e6)})
    with pytest.raises(MeasureError):
        rz.main([str(path), "--leaf"])


def test_copy_known_errors(tmp_path, capsys):
    paths = ac_files(tmp_path, [(80e6, 80e6, 2e9, 4e6)])
    rz.main(paths + ["--baseline", "--leaf", "--dc", dc_file(tmp_path, 100e-6, 100.3e-6, 100e-6, 99.8e-6)])
    printed = printed_figures(capsys)
    assert printed["copy_pct"] == pytest.approx(0.3, rel=1e-4)
    assert printed["copy_sawlume_pct"] == pytest.approx(0.3, rel=1e-4)
    assert printed["copy_leaf_pct"] == pytest.approx(0.2, rel=1e-4)
    assert printed["copy_base_pct"] == pytest.approx(3.0, rel=1e-4)


@pytest.mark.parametrize("currents", [(100.7e-6, 100.1e-6), (100.1e-6, 99.3e-6)])
def test_copy_worst_in_either_order(tmp_path, capsys, currents):
    rz.main(ac_files(tmp_path, [(80e6, 80e6, 2e9, 4e6)]) + ["--leaf", "--dc", dc_file(tmp_path, 100e-6, currents[0], 100e-6, currents[1])])
    assert printed_figures(capsys)["copy_pct"] == pytest.approx(0.7, rel=1e-4)


def test_copy_of_ibz_alone_fails_the_limit(tmp_path, capsys):
    # mc off: z carries ibz alone, pushed out of the conveyor
    rz.main(ac_files(tmp_path, [(158e6, 158e6, 2e10, 4e6)]) + ["--leaf", "--dc", dc_file(tmp_path, 100e-6, -19.9e-6, 100e-6, -19.9e-6)])
    assert printed_figures(capsys)["copy_pct"] == pytest.approx(119.9, rel=1e-4)


def test_copy_without_input_current_fails(tmp_path):
    with pytest.raises(MeasureError):
        rz.main(ac_files(tmp_path, [(80e6, 80e6, 2e9, 4e6)]) + ["--leaf", "--dc", dc_file(tmp_path, 0.0, 1e-6, 100e-6, 100e-6)])


def test_copy_missing_column_fails(tmp_path):
    path = write_table(tmp_path / "dc.dat", {"vdd": [1.8], "ix": [100e-6], "iz": [100e-6]})
    with pytest.raises(MeasureError):
        rz.main(ac_files(tmp_path, [(80e6, 80e6, 2e9, 4e6)]) + ["--leaf", "--dc", str(path)])


@pytest.mark.parametrize("pole", [7e6, 20e6])
def test_single_pole_bandwidth(pole):
    gain = 0.995 / (1 + 1j * CORNERS / pole)
    assert bandwidth.corner(CORNERS, gain) == pytest.approx(pole, rel=0.01)


def test_peaking_does_not_hide_the_corner():
    s = 1j * CORNERS / 10e6
    gain = 1 / (1 + s + s ** 2)
    assert bandwidth.corner(CORNERS, gain) == pytest.approx(12.7e6, rel=0.02)


def test_flat_gain_fails():
    with pytest.raises(MeasureError):
        bandwidth.corner(CORNERS, np.ones(len(CORNERS), complex))


def test_cli_bandwidth_and_gain(tmp_path, capsys):
    path = write_table(tmp_path / "bw.dat", {"frequency": CORNERS, "gain": 0.995 / (1 + 1j * CORNERS / 11e6)})
    bandwidth.main([str(path)])
    printed = printed_figures(capsys)
    assert printed["bw_mhz"] == pytest.approx(11.0, rel=0.01)
    assert printed["gain_dc"] == pytest.approx(0.995, rel=1e-6)


@pytest.mark.parametrize("scale", [0.5, -1.0, 1.02])
def test_cli_gain_away_from_one_fails(tmp_path, scale):
    path = write_table(tmp_path / "bw.dat", {"frequency": CORNERS, "gain": scale / (1 + 1j * CORNERS / 11e6)})
    with pytest.raises(MeasureError):
        bandwidth.main([str(path)])


def test_cli_bandwidth_missing_vector_fails(tmp_path):
    path = write_table(tmp_path / "bw.dat", {"frequency": CORNERS, "other": 1 / (1 + 1j * CORNERS / 11e6)})
    with pytest.raises(MeasureError):
        bandwidth.main([str(path)])
