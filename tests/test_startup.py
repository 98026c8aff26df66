import numpy as np
import pytest

from measure import startup
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

RAMP = 10e-6
TAU = 1e-6


def power_up(tau=TAU, end=40e-6, offset_mv=1.5, step=5e-9):
    time = np.arange(0, end, step)
    supply = np.minimum(time / RAMP, 1.0) * 1.8
    lit = time >= RAMP
    ix = np.where(lit, 10e-6 + (1.8 - 0.45) / 10e6, 0.0)
    iz = np.where(lit, ix * (1 - 0.1 * np.exp(-(time - RAMP) / tau)), 0.0)
    vz = 1.0 - 520 * iz
    return {"time": time, "v(vdd)": supply, "ix": ix, "iz": iz, "vx": np.full_like(time, 0.45),
            "vz": vz, "vout": vz + offset_mv * 1e-3}


def test_known_settling(tmp_path, capsys):
    path = write_table(tmp_path / "s.dat", power_up())
    startup.main([str(path)])
    printed = printed_figures(capsys)
    assert printed["settle_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.01)
    assert printed["out_z_mv"] == pytest.approx(1.5, rel=1e-3)


def test_slower_loop_reads_longer():
    fast = startup.judge(power_up(tau=0.5e-6), 0.01, 1e-6)["settle_us"]
    slow = startup.judge(power_up(tau=2e-6), 0.01, 1e-6)["settle_us"]
    assert slow == pytest.approx(4 * fast, rel=0.02)


def test_unsettled_run_gives_no_settling():
    figures = startup.judge(power_up(tau=100e-6), 0.01, 1e-6)
    assert "settle_us" not in figures
    assert figures["settle_own_us"] > 10


def test_copy_error_beyond_the_tolerance_still_settles_to_its_own_level(tmp_path, capsys):
    table = power_up()
    table["iz"] = table["iz"] * 1.02
    startup.main([str(write_table(tmp_path / "s.dat", table))])
    printed = printed_figures(capsys)
    assert "settle_us" not in printed
    assert printed["settle_own_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.01)


def test_own_settling_of_a_slower_loop_reads_longer():
    fast = startup.judge(power_up(tau=0.5e-6), 0.01, 1e-6)["settle_own_us"]
    slow = startup.judge(power_up(tau=2e-6), 0.01, 1e-6)["settle_own_us"]
    assert slow == pytest.approx(4 * fast, rel=0.05)


def test_suffix_names_the_second_run(tmp_path, capsys):
    startup.main([str(write_table(tmp_path / "s.dat", power_up())), "--suffix", "_late"])
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["settle_own_late_us", "settle_late_us", "out_z_late_mv", "ripple_late_pct", "out_z_ripple_late_mv",
                     "vx_peak_late_v"]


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


def oscillating(iz_share, out_mv):
    table = power_up(step=2.5e-9)
    wave = np.where(table["time"] >= 20e-6, np.cos(2 * np.pi * 20e6 * table["time"]), 0.0)
    table["iz"] = table["iz"] * (1 + iz_share * wave)
    table["vout"] = table["vz"] + 1e-3 * out_mv * wave
    return table


def test_ripple_is_not_averaged_away(tmp_path, capsys):
    # the review's case: out swinging 200 mv about z at 20 mhz
    startup.main([str(write_table(tmp_path / "s.dat", oscillating(0.008, 100.0)))])
    printed = printed_figures(capsys)
    assert printed["ripple_pct"] == pytest.approx(1.6, rel=1e-3)
    assert printed["out_z_ripple_mv"] == pytest.approx(200.0, rel=1e-3)
    assert printed["out_z_mv"] < 0.1


def test_iz_oscillating_past_the_tolerance_fails():
    with pytest.raises(MeasureError):
        startup.judge(oscillating(0.3, 0.0), 0.01, 1e-6)


def test_quiet_end_reads_no_ripple():
    figures = startup.judge(power_up(), 0.01, 1e-6)
    assert figures["ripple_pct"] < 1e-6
    assert figures["out_z_ripple_mv"] < 1e-6


@pytest.mark.parametrize("scale", [0.98, 1.02, 0.5])
def test_ix_off_the_lit_current_fails(scale):
    table = power_up()
    table["ix"] = table["ix"] * scale
    table["iz"] = table["iz"] * scale
    with pytest.raises(MeasureError):
        startup.judge(table, 0.01, 1e-6)


def test_ix_without_the_shunt_share_fails():
    table = power_up()
    table["ix"] = np.where(table["time"] >= RAMP, 10e-6, 0.0)
    table["iz"] = table["ix"].copy()
    with pytest.raises(MeasureError):
        startup.judge(table, 0.01, 1e-6)


def test_lit_current_follows_x():
    # a dim photodiode, so that the shunt's share is far above the tolerance
    table = power_up()
    table["ix"] = np.where(table["time"] >= RAMP, 0.5e-6 + (1.8 - 0.45) / 10e6, 0.0)
    table["iz"] = table["ix"].copy()
    assert startup.judge(table, 0.01, 1e-6, photocurrent=0.5e-6)["settle_us"] == 0.0
    table["vx"] = np.full_like(table["time"], 0.8)
    with pytest.raises(MeasureError):
        startup.judge(table, 0.01, 1e-6, photocurrent=0.5e-6)
