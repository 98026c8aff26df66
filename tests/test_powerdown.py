import pathlib
import subprocess
import sys

import numpy as np
import pytest

from measure import powerdown
from measure.table import MeasureError
from tests.helpers import printed_figures, write_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
SUPPLY = 1.8
SHUNT = 10e6
TAU = 0.5e-6


def ramp(time, start, length, before, after):
    share = np.clip((time - start) / length, 0.0, 1.0)
    return before + (after - before) * share


def powered_down(edge=1e-9, end=30e-6, idd=40e-9, ibias=5e-9, step=5e-9):
    time = np.arange(0, end + step / 2, step)
    down = time >= 2e-6 + edge
    vx = np.where(down, 0.044, 0.45)
    shunt = (SUPPLY - vx) / SHUNT
    iph = np.full_like(time, 500e-6)
    ix = iph + shunt
    return {
        "time": time, "supply": np.full_like(time, SUPPLY), "en": ramp(time, 2e-6, edge, SUPPLY, 0.0),
        "iph": iph, "shunt": shunt, "ix": ix, "iz": np.where(down, 0.0, ix), "vx": vx,
        "idd": np.where(down, idd, 320e-6), "ibias": np.where(down, ibias, 20e-6),
    }


def left_open(idd=60e-9):
    table = powered_down(edge=1e-6, idd=idd)
    table["hold"] = ramp(table["time"], 2e-6, 1e-9, 1.0, 0.0)
    table["en"] = np.where(table["time"] < 2e-6, SUPPLY, 0.0)
    return table


def run_fall(tmp_path, capsys, driven, opened):
    paths = [str(write_table(tmp_path / f"driven_{index}.dat", table)) for index, table in enumerate(driven)]
    powerdown.main(["fall", *paths, "--open", str(write_table(tmp_path / "open.dat", opened))])
    return printed_figures(capsys)


def test_power_down_current_adds_both_pins_over_the_tail(tmp_path, capsys):
    table = powered_down()
    # an early spike that the last 5 us must not see
    table["idd"][np.searchsorted(table["time"], 10e-6)] = 1e-3
    printed = run_fall(tmp_path, capsys, [table], left_open())
    assert printed["pd_current_ua"] == pytest.approx(0.045, rel=1e-6)
    assert printed["en_open_current_ua"] == pytest.approx(0.065, rel=1e-6)
    assert printed["iph_ua"] == pytest.approx(500.0, rel=1e-6)
    assert printed["pd_shunt_ua"] == pytest.approx((SUPPLY - 0.044) / SHUNT * 1e6, rel=1e-6)
    assert printed["vx_open_v"] == pytest.approx(0.044)


@pytest.mark.parametrize("order", [1, -1])
def test_fall_takes_the_worst_copy_in_either_order(tmp_path, capsys, order):
    low, high = powered_down(idd=20e-9), powered_down(edge=1e-6, idd=90e-9)
    low["vx"][np.searchsorted(low["time"], 2.5e-6)] = 0.7
    high["vx"][np.searchsorted(high["time"], 2.5e-6)] = 0.6
    printed = run_fall(tmp_path, capsys, [low, high][::order], left_open())
    assert printed["pd_current_ua"] == pytest.approx(0.095, rel=1e-6)
    assert printed["vx_peak_v"] == pytest.approx(0.7)


def test_x_peak_counts_from_the_start(tmp_path, capsys):
    table = powered_down()
    table["vx"][np.searchsorted(table["time"], 1e-6)] = 0.8
    assert run_fall(tmp_path, capsys, [table], left_open())["vx_peak_v"] == pytest.approx(0.8)


def test_en_rising_instead_of_falling_fails():
    table = powered_down()
    table["en"] = SUPPLY - table["en"]
    with pytest.raises(MeasureError):
        powerdown.fall(table, 5e-6, 0.01, 30e-6)


def test_copy_off_before_the_edge_fails():
    table = powered_down()
    table["iz"] = np.where(table["time"] < 2e-6, 1.02 * table["ix"], table["iz"])
    with pytest.raises(MeasureError):
        powerdown.fall(table, 5e-6, 0.01, 30e-6)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        powerdown.fall(powered_down(end=20e-6), 5e-6, 0.01, 30e-6)


def test_en_driver_that_never_lets_go_fails():
    table = left_open()
    table["hold"] = np.ones_like(table["time"])
    with pytest.raises(MeasureError):
        powerdown.left_open(table, 5e-6, 0.01, 30e-6)


def test_missing_pin_current_fails():
    table = powered_down()
    del table["ibias"]
    with pytest.raises(MeasureError):
        powerdown.fall(table, 5e-6, 0.01, 30e-6)


def woken(photocurrent=10e-6, tau=TAU, copy=1.0, dark=False, offset_mv=0.5, step=5e-9):
    time = np.arange(0, 40e-6 + step / 2, step)
    en = ramp(time, 1e-6, 1e-9, SUPPLY, 0.0) + ramp(time, 10e-6, 1e-9, 0.0, SUPPLY)
    iph = np.full_like(time, photocurrent)
    light = 10e-6
    if dark:
        iph = ramp(time, 5e-6, 0.1e-6, photocurrent, 0.0) + ramp(time, 12e-6, 0.1e-6, 0.0, photocurrent)
        light = 12.1e-6
    vx = np.where((time >= 1e-6) & (time < 10e-6), 0.0, 0.45)
    ix = iph + (SUPPLY - vx) / SHUNT
    iz = ix.copy()
    iz[time > 1.001e-6] = 0.0
    after = time >= light
    iz[after] = copy * ix[after] * (1 - 0.1 * np.exp(-(time[after] - light) / tau))
    vz = 1.0 - 520 * iz
    return {"time": time, "supply": np.full_like(time, SUPPLY), "en": en, "iph": iph, "ix": ix, "iz": iz,
            "vx": vx, "vz": vz, "vout": vz + 1e-3 * offset_mv}


def run_wake(tmp_path, capsys, lit, dark):
    paths = [str(write_table(tmp_path / f"lit_{index}.dat", table)) for index, table in enumerate(lit)]
    powerdown.main(["wake", "--lit", *paths, "--dark", str(write_table(tmp_path / "dark.dat", dark))])
    return printed_figures(capsys)


def test_known_wake_up(tmp_path, capsys):
    printed = run_wake(tmp_path, capsys, [woken()], woken(dark=True))
    assert printed["wake_lit_us"] == pytest.approx(TAU * np.log(10) * 1e6, abs=0.01)
    assert printed["wake_dark_us"] == pytest.approx(2.1 + TAU * np.log(10) * 1e6, abs=0.01)
    assert printed["out_z_mv"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_wake_takes_the_worst_copy_in_either_order(tmp_path, capsys, order):
    fast, slow = woken(tau=0.25e-6, offset_mv=2.0), woken(photocurrent=500e-6, tau=1e-6, offset_mv=-1.0)
    fast["vx"][np.searchsorted(fast["time"], 11e-6)] = 0.65
    printed = run_wake(tmp_path, capsys, [fast, slow][::order], woken(dark=True))
    assert printed["wake_lit_us"] == pytest.approx(np.log(10), abs=0.01)
    assert printed["out_z_mv"] == pytest.approx(2.0, rel=1e-3)
    assert printed["vx_peak_v"] == pytest.approx(0.65)


def test_x_peak_counts_only_after_en_rises():
    table = woken()
    table["vx"][np.searchsorted(table["time"], 5e-6)] = 1.2
    table["vx"][np.searchsorted(table["time"], 10.5e-6)] = 0.6
    assert powerdown.wake(table, False, 1e-6, 0.01, SHUNT)["vx_peak_v"] == pytest.approx(0.6)


def test_dark_copy_settles_to_its_own_level():
    figures = powerdown.wake(woken(dark=True, copy=1.02), True, 1e-6, 0.01, SHUNT)
    assert figures["wake_us"] == pytest.approx(2.1 + TAU * np.log(10) * 1e6, abs=0.01)
    with pytest.raises(MeasureError):
        powerdown.wake(woken(copy=1.02), False, 1e-6, 0.01, SHUNT)


def test_lit_copy_given_as_the_dark_one_fails():
    with pytest.raises(MeasureError):
        powerdown.wake(woken(), True, 1e-6, 0.01, SHUNT)


def test_dark_copy_given_as_a_lit_one_fails():
    with pytest.raises(MeasureError):
        powerdown.wake(woken(dark=True), False, 1e-6, 0.01, SHUNT)


def test_en_rising_before_it_falls_fails():
    table = woken()
    table["en"] = SUPPLY - table["en"]
    with pytest.raises(MeasureError):
        powerdown.wake(table, False, 1e-6, 0.01, SHUNT)


def test_en_that_never_rises_fails():
    table = woken()
    table["en"] = np.where(table["time"] < 10e-6, table["en"], 0.0)
    with pytest.raises(MeasureError):
        powerdown.wake(table, False, 1e-6, 0.01, SHUNT)


def test_wake_still_moving_at_the_end_fails():
    with pytest.raises(MeasureError):
        powerdown.wake(woken(tau=20e-6), False, 1e-6, 0.01, SHUNT)


def absent(photocurrent=10e-6, tau=TAU, step=5e-9):
    time = np.arange(0, 40e-6 + step / 2, step)
    iref = ramp(time, 1e-6, 0.1e-6, 20e-6, 0.0) + ramp(time, 21.1e-6, 0.1e-6, 0.0, 20e-6)
    iph = np.full_like(time, photocurrent)
    off = (time >= 1.1e-6) & (time < 21.15e-6)
    vx = np.where(off, 0.002, 0.45)
    vx[np.searchsorted(time, 1.2e-6)] = 0.55
    ix = iph + (SUPPLY - vx) / SHUNT
    iz = np.where(off, 0.0, ix)
    after = time >= 21.15e-6
    iz[after] = ix[after] * (1 - 0.1 * np.exp(-(time[after] - 21.15e-6) / tau))
    vz = 1.0 - 520 * iz
    return {"time": time, "supply": np.full_like(time, SUPPLY), "iref": iref, "iph": iph, "ix": ix, "iz": iz,
            "vx": vx, "vz": vz, "vout": vz + 0.3e-3}


def test_known_return_of_the_bias(tmp_path, capsys):
    paths = [str(write_table(tmp_path / "a.dat", absent())), str(write_table(tmp_path / "b.dat", absent(500e-6, 1e-6)))]
    for order in (paths, paths[::-1]):
        powerdown.main(["bias", *order])
        printed = printed_figures(capsys)
        assert printed["settle_us"] == pytest.approx(np.log(10), abs=0.01)
        assert printed["vx_peak_v"] == pytest.approx(0.55)
        assert printed["out_z_mv"] == pytest.approx(0.3, rel=1e-3)


def test_bias_that_never_returns_fails():
    table = absent()
    table["iref"] = np.where(table["time"] < 21e-6, table["iref"], 0.0)
    with pytest.raises(MeasureError):
        powerdown.bias(table, 1e-6, 0.01, SHUNT)


def test_bias_that_rises_first_fails():
    table = absent()
    table["iref"] = 20e-6 - table["iref"]
    with pytest.raises(MeasureError):
        powerdown.bias(table, 1e-6, 0.01, SHUNT)


def test_copy_off_before_the_bias_leaves_fails():
    table = absent()
    table["iz"] = np.where(table["time"] < 1e-6, 0.98 * table["ix"], table["iz"])
    with pytest.raises(MeasureError):
        powerdown.bias(table, 1e-6, 0.01, SHUNT)


def test_ix_off_the_lit_current_fails():
    table = absent()
    table["ix"] = 2 * table["ix"]
    table["iz"] = 2 * table["iz"]
    with pytest.raises(MeasureError):
        powerdown.bias(table, 1e-6, 0.01, SHUNT)


@pytest.mark.parametrize("text", ["", " time supply\n 0 oops\n", " time en\n 0 1.8\n 1e-6 1.8\n"])
def test_garbled_file_exits_non_zero(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    opened = write_table(tmp_path / "open.dat", left_open())
    result = subprocess.run([sys.executable, "-m", "measure.powerdown", "fall", str(path), "--open", str(opened)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
