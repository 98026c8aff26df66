import pathlib
import shutil
import subprocess

import pytest

from measure import modelfit

ROOT = pathlib.Path(__file__).resolve().parents[1]
CARD = ("vos=-4e-3 rx10=33 rx500=6 iy=-20e-9 gain=1.01 ioff=2e-9 rz10=100e6 rz500=50e6 "
        "fn10=10e6 q10=0.4 fn500=40e6 q500=0.6 idd=250e-6 rbias=37.5e3")

SOURCES = """.model fit sawlume_ccii {card}
.control
pre_osdi {osdi}
.endc
vdd vdd 0 1.8
vbias ibias 0 0.75
vy y 0 0.45
vz z 0 0.85
n1 vdd 0 ibias x y z fit
"""

DECK = """model on ideal sources
""" + SOURCES + """iin 0 x dc 100u ac 1
.control
set num_threads=1
op
let iz = -i(vz)
let vxy = v(x) - v(y)
echo "$&iz $&vxy $&i(vy) $&i(vdd) $&i(vbias)" > dc.txt
alter iin dc = 10u
alter vz dc = 0.95
op
let iz = -i(vz)
echo "$&iz" > rz.txt
alter vz dc = 0.85
ac lin 1 10meg 10meg
let h = mag(i(vz))
echo "$&h" > ac10.txt
alter iin dc = 500u
ac lin 1 40meg 40meg
let h = mag(i(vz))
echo "$&h" > ac500.txt
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    path = tmp_path_factory.mktemp("osdi") / "sawlume.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "sawlume.va"), "-o", str(path)], check=True,
                   capture_output=True, timeout=120)
    return path


@pytest.fixture(scope="module")
def results(tmp_path_factory, osdi):
    work = tmp_path_factory.mktemp("model")
    (work / "known.sp").write_text(DECK.format(card=CARD, osdi=osdi))
    run = subprocess.run(["ngspice", "-b", "known.sp"], cwd=work, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in (run.stdout + run.stderr).lower(), run.stdout + run.stderr
    return {name: [float(word) for word in (work / f"{name}.txt").read_text().split()]
            for name in ("dc", "rz", "ac10", "ac500")}


def test_z_copies_gain_times_ix_plus_offset(results):
    assert results["dc"][0] == pytest.approx(1.01 * 100e-6 + 2e-9, rel=1e-5)


def test_x_follows_y_through_the_fitted_rx(results):
    expected = -4e-3 + modelfit.x_rise(100e-6, 33.0, 6.0)
    assert results["dc"][1] == pytest.approx(expected, abs=2e-6)


def test_pins_draw_their_currents(results):
    _, _, y_source, supply, bias = results["dc"]
    assert y_source == pytest.approx(20e-9, rel=1e-3)
    assert supply == pytest.approx(-250e-6, rel=1e-4)
    assert bias == pytest.approx(-0.75 / 37.5e3, rel=1e-4)


def test_z_conductance_at_10_ua(results):
    assert results["rz"][0] == pytest.approx(1.01 * 10e-6 + 2e-9 + 0.1 / 100e6, rel=1e-5)


@pytest.mark.parametrize("name, quality", [("ac10", 0.4), ("ac500", 0.6)])
def test_gain_at_the_natural_frequency_is_q(results, name, quality):
    assert results[name][0] == pytest.approx(1.01 * quality, rel=5e-3)


STEP = """model on a photocurrent step
""" + SOURCES + """cjunction vdd x 2p
iph vdd x pulse(10u 500u 1u 100n 100n 2u 10u)
.control
set num_threads=1
tran 1n 5u
let iz = -i(vz)
meas tran before find iz at=0.99u
meas tran after find iz at=2.9u
meas tran fallen find iz at=4.9u
echo "$&before $&after $&fallen" > step.txt
.endc
.end
"""


def test_step_runs_and_settles(tmp_path, osdi):
    (tmp_path / "step.sp").write_text(STEP.format(card=CARD, osdi=osdi))
    run = subprocess.run(["ngspice", "-b", "step.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    before, after, fallen = (float(word) for word in (tmp_path / "step.txt").read_text().split())
    assert before == pytest.approx(1.01 * 10e-6 + 2e-9, rel=1e-4)
    assert after == pytest.approx(1.01 * 500e-6 + 2e-9, rel=1e-4)
    assert fallen == pytest.approx(1.01 * 10e-6 + 2e-9, rel=1e-4)
