import shutil

import numpy as np
import pytest

from measure import modelfit
from measure.table import MeasureError, read
from records import model_record
from tests.helpers import write_table

EDGE = 100e-9
TAU = 40e-9
START = 2e-6
END = 5e-6


def first_order(before, after, tau=TAU, step=1e-9):
    """A 100 ns ramp of the photocurrent at START and Iz as a single pole's
    exact response to it."""
    time = np.arange(0, END, step)
    since = np.clip(time - START, 0, None)
    iph = before + (after - before) * np.clip(since / EDGE, 0, 1)
    ramp = before + (after - before) / EDGE * (since - tau * (1 - np.exp(-since / tau)))
    tail = after - (after - before) * tau / EDGE * (np.exp(EDGE / tau) - 1) * np.exp(-since / tau)
    iz = np.where(since <= EDGE, ramp, tail)
    return {"time": time, "iph": iph, "ix": iph, "iz": iz}


def known_settling(before, after, tau=TAU, tolerance=0.01):
    return tau * np.log(abs(after - before) * tau / EDGE * (np.exp(EDGE / tau) - 1) / (tolerance * abs(after)))


@pytest.mark.parametrize("before, after", [(10e-6, 50e-6), (500e-6, 10e-6)])
def test_single_pole_settles_at_its_known_time(before, after):
    (found,) = model_record.step_response(first_order(before, after))
    assert (found["from"], found["to"]) == pytest.approx((before, after), rel=1e-9)
    assert found["settle_s"] == pytest.approx(known_settling(before, after), abs=1e-9)
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def bumped(before, after, share, at=START + 300e-9, width=30e-9):
    """Iz following the photocurrent, with a bump beyond the final value of a
    known share of the step once the edge is over."""
    table = first_order(before, after)
    table["iz"] = table["iph"] + np.sign(after - before) * share * abs(after - before) * np.exp(
        -(((table["time"] - at) / width) ** 2))
    return table


@pytest.mark.parametrize("before, after", [(10e-6, 500e-6), (500e-6, 10e-6)])
def test_overshoot_in_either_direction(before, after):
    (found,) = model_record.step_response(bumped(before, after, 0.05))
    assert found["overshoot_pct"] == pytest.approx(5.0, rel=1e-3)


def test_undershoot_is_not_overshoot():
    (found,) = model_record.step_response(bumped(10e-6, 500e-6, -0.05))
    assert found["overshoot_pct"] == pytest.approx(0.0, abs=1e-6)


def test_unsettled_step_fails():
    with pytest.raises(MeasureError):
        model_record.step_response(first_order(10e-6, 500e-6, tau=2e-6))


def test_flat_iz_fails():
    table = first_order(10e-6, 500e-6)
    table["iz"] = np.full_like(table["time"], 500e-6)
    with pytest.raises(MeasureError):
        model_record.step_response(table)


def test_steps_other_than_the_stimulus_fail():
    found = model_record.step_response(first_order(10e-6, 50e-6))
    with pytest.raises(MeasureError):
        model_record.check_steps(found)


def test_garbled_step_table_fails(tmp_path):
    path = write_table(tmp_path / "steps.dat", first_order(10e-6, 50e-6))
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read(path)
    table = first_order(10e-6, 50e-6)
    del table["iz"]
    with pytest.raises(MeasureError):
        model_record.step_response(table)


def sweep(errors):
    """The transfer table with Iz/Ix - 1 planted as {(Z, index of the current): error}."""
    iph = model_record.LOW * (model_record.HIGH / model_record.LOW) ** np.linspace(0, 1, model_record.CURRENTS)
    table = {name: [] for name in ("iph", "ix", "iz", "vz", "z")}
    for voltage in model_record.Z_VOLTAGES:
        ix = iph + 0.13e-6
        error = np.full(len(iph), 1e-5)
        for (at, index), value in errors.items():
            if at == voltage:
                error[index] = value
        table["iph"].append(iph)
        table["ix"].append(ix)
        table["iz"].append(ix * (1 + error))
        table["vz"].append(np.full(len(iph), voltage))
        table["z"].append(np.full(len(iph), voltage + 2e-6))
    return {name: np.concatenate(parts) for name, parts in table.items()}


@pytest.mark.parametrize("low, high", [(0.70, 1.00), (1.00, 0.70)])
def test_transfer_worst_in_either_order(low, high):
    found = model_record.transfer(sweep({(low, 20): 5e-4, (high, 150): -8e-4}))
    assert found["worst_pct"] == pytest.approx(0.08, rel=1e-6)
    assert found["worst_z"] == high
    assert found["worst_iph"] == pytest.approx(10e-6 * 50 ** (150 / 199), rel=1e-9)
    assert found["by_z"][low]["worst_pct"] == pytest.approx(0.05, rel=1e-6)
    assert found["by_z"][high]["signed_pct"] == pytest.approx(-0.08, rel=1e-6)
    assert found["by_z"][0.85]["worst_pct"] == pytest.approx(1e-3, rel=1e-6)


def test_transfer_with_a_point_missing_fails():
    table = {name: values[1:] for name, values in sweep({}).items()}
    with pytest.raises(MeasureError):
        model_record.transfer(table)


def test_transfer_with_z_off_its_voltage_fails():
    table = sweep({})
    table["z"] = table["z"] + 5e-3
    with pytest.raises(MeasureError):
        model_record.transfer(table)


def test_transfer_with_a_column_missing_fails():
    table = sweep({})
    del table["vz"]
    with pytest.raises(MeasureError):
        model_record.transfer(table)


PARAMETERS = {"vos": -4.02e-3, "rx10": 33.7, "rx500": 6.21, "iy": -1.9e-8, "gain": 0.99975, "ioff": 3.8e-9,
              "rz10": 108e6, "rz500": 55.4e6, "fn10": 14.2e6, "q10": 0.401, "fn500": 37.7e6, "q500": 0.604,
              "idd": 2.42e-4, "rbias": 37.5e3}


def test_model_card_as_the_model_bench_writes_it(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text(modelfit.card(PARAMETERS))
    assert model_record.model_card(path) == pytest.approx(PARAMETERS, rel=1e-9)


@pytest.mark.parametrize("change", [("q500=", "q500=x"), ("rbias=", "rbias "), (" idd=", " idd=1 idd="),
                                    ("sawlume_fit", "other_fit")])
def test_garbled_model_card_fails(tmp_path, change):
    path = tmp_path / "model_card.spice"
    path.write_text(modelfit.card(PARAMETERS).replace(*change))
    with pytest.raises(MeasureError):
        model_record.model_card(path)


def test_model_card_with_a_parameter_missing_or_a_line_more_fails(tmp_path):
    path = tmp_path / "model_card.spice"
    path.write_text(modelfit.card(PARAMETERS).replace(" q10=0.401", ""))
    with pytest.raises(MeasureError):
        model_record.model_card(path)
    path.write_text(modelfit.card(PARAMETERS) + ".param extra=1\n")
    with pytest.raises(MeasureError):
        model_record.model_card(path)
    with pytest.raises(MeasureError):
        model_record.model_card(tmp_path / "absent.spice")


def test_corner_conditions(tmp_path):
    path = tmp_path / "header.spice"
    text = ("* ss\n.include /kit/rescap/res_high__cap_high.spice\n"
            ".include /kit/rescap/res_high__cap_high__lin.spice\n.temp -40\n.param vdd=1.62\n")
    path.write_text(text)
    assert model_record.corner_conditions(path) == {"vdd": 1.62, "temp": -40.0, "res": "high", "cap": "high"}
    path.write_text(text.replace(".temp -40\n", ""))
    with pytest.raises(MeasureError):
        model_record.corner_conditions(path)


@pytest.mark.parametrize("line", ["doAnalyses: TRAN:  Timestep too small; time = 1.1e-11",
                                  "Error: no such vector vzm#branch", "Warning: singular matrix:  check node z",
                                  "tran simulation(s) aborted"])
def test_log_with_trouble_fails(line):
    with pytest.raises(MeasureError):
        model_record.check_log(f"Circuit: sawlume model\n{line}\nNote: Simulation executed from .control section\n",
                               "steps")


def test_quiet_log_passes():
    model_record.check_log("Circuit: sawlume model\nNote: Compatibility modes selected: hs a\n", "steps")


def test_stimulus_chains_the_steps():
    pwl, stop = model_record.stimulus()
    values = [float(word) for word in pwl.split()]
    times, currents = values[0::2], values[1::2]
    assert np.all(np.diff(times) >= 0)
    assert stop == pytest.approx(times[-1])
    levels = [currents[0]] + currents[2::2]
    assert levels == pytest.approx([10e-6, 50e-6, 200e-6, 500e-6, 10e-6, 500e-6])


def test_ngspice_error_with_exit_code_zero_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = tmp_path / "bad.sp"
    deck.write_text("bad vector\nr1 a 0 1k\nv1 a 0 dc 1\n.control\nop\nlet x = absent + 1\n.endc\n.end\n")
    with pytest.raises(MeasureError):
        model_record.simulate(deck)
    assert (tmp_path / "bad.log").is_file()
