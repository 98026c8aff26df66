import numpy as np
import pytest

from measure import startup
from measure.table import MeasureError
from tests.helpers import write_table

RAMP = 10e-6
TAU = 1e-6


def power_up(tau=TAU, end=40e-6, offset_mv=1.5):
    time = np.arange(0, end, 5e-9)
    supply = np.minimum(time / RAMP, 1.0) * 1.8
    lit = time >= RAMP
    ix = np.where(lit, 10.13e-6, 0.0)
    iz = np.where(lit, ix * (1 - 0.1 * np.exp(-(time - RAMP) / tau)), 0.0)
    vz = 1.0 - 520 * iz
    return {"time": time, "v(vdd)": supply, "ix": ix, "iz": iz, "vx": np.full_like(time, 0.45),
            "vz": vz, "vout": vz + offset_mv * 1e-3}


def test_known_settling(tmp_path, capsys):
    path = write_table(tmp_path / "s.dat", power_up())
    startup.main([str(path)])
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed["settle_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.01)
    assert printed["out_z_mv"] == pytest.approx(1.5, rel=1e-3)


def test_slower_loop_reads_longer():
    fast = startup.judge(power_up(tau=0.5e-6), 0.01, 1e-6)["settle_us"]
    slow = startup.judge(power_up(tau=2e-6), 0.01, 1e-6)["settle_us"]
    assert slow == pytest.approx(4 * fast, rel=0.02)


def test_unsettled_run_fails():
    with pytest.raises(MeasureError):
        startup.judge(power_up(tau=100e-6), 0.01, 1e-6)


def test_suffix_names_the_second_run(tmp_path, capsys):
    startup.main([str(write_table(tmp_path / "s.dat", power_up())), "--suffix", "_late"])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["settle_late_us", "out_z_late_mv", "vx_peak_late_v"]


def test_missing_supply_fails():
    table = power_up()
    del table["v(vdd)"]
    with pytest.raises(MeasureError):
        startup.judge(table, 0.01, 1e-6)


def test_noisy_input_current_does_not_move_the_settling():
    table = power_up()
    noise = np.random.default_rng(7).normal(0.0, 0.02, len(table["time"]))
    table["ix"] = table["ix"] * (1 + np.where(table["time"] >= RAMP, noise, 0.0))
    assert startup.judge(table, 0.01, 1e-6)["settle_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.35)


def test_x_peak_counts_only_after_the_ramp():
    table = power_up()
    table["vx"] = table["vx"].copy()
    table["vx"][np.searchsorted(table["time"], 5e-6)] = 1.5
    table["vx"][np.searchsorted(table["time"], 12e-6)] = 0.7
    assert startup.judge(table, 0.01, 1e-6)["vx_peak_v"] == pytest.approx(0.7)
