import math
import os
import pathlib

import pytest

from records import sensitivity
from records.sensitivity import SensitivityError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "sensitivity"
ROOT = CASES.parents[2]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
PATHS = {"m1": f"xa.xm1.m{NFET}", "m2": f"xa.xm2.m{NFET}", "m3": f"xm3.m{PFET}"}


def case(name):
    return (CASES / name).read_text()


def known_budget(log):
    reference, shifts = sensitivity.read_shifts(log)
    found = sensitivity.devices([case("cells.spice")], "top")
    constants = sensitivity.matching_constants(case("kit_global.spice"))
    sigmas = {path: sensitivity.threshold_sigma(device.model, device.width, device.length, case("kit_fet.spice"),
                                                constants)
              for path, device in found.items()}
    return reference, sigmas, sensitivity.budget(shifts, found, sigmas)


def test_known_budget():
    reference, sigmas, (rows, total) = known_budget(case("run.log"))
    assert reference == pytest.approx(0.0168243)
    # 5 mV um over 5 um and 10 um, times the model's length factor 1.5 and 0.75; 8 mV um over 4 um
    assert sigmas[PATHS["m1"]] == pytest.approx(1.5e-3, rel=1e-9)
    assert sigmas[PATHS["m2"]] == pytest.approx(0.375e-3, rel=1e-9)
    assert sigmas[PATHS["m3"]] == pytest.approx(2.0e-3, rel=1e-9)
    assert [row[0] for row in rows] == [PATHS["m1"], PATHS["m2"], PATHS["m3"]]
    assert [row[4] for row in rows] == pytest.approx([3.0, 1.5, 1.0], rel=1e-9)
    assert rows[1][3] == pytest.approx(-4.0)
    assert total == pytest.approx(3.5, rel=1e-9)


@pytest.mark.parametrize("first, second", [("2.0", "-4.0"), ("-4.0", "2.0")])
def test_largest_first_in_either_order(first, second):
    log = case("run.log").replace("xm1.msky130_fd_pr__nfet_01v8 2.0", "xm1.msky130_fd_pr__nfet_01v8 FIRST")
    log = log.replace("xm2.msky130_fd_pr__nfet_01v8 -4.0", "xm2.msky130_fd_pr__nfet_01v8 SECOND")
    log = log.replace("FIRST", first).replace("SECOND", second)
    lines = log.splitlines()
    _, _, (rows, total) = known_budget("\n".join(lines))
    _, _, (reversed_rows, reversed_total) = known_budget("\n".join(reversed(lines)))
    assert [row[0] for row in rows] == [row[0] for row in reversed_rows]
    assert total == pytest.approx(reversed_total)
    largest = PATHS["m1"] if abs(float(first)) * 1.5 > abs(float(second)) * 0.375 else PATHS["m2"]
    assert rows[0][0] == largest
    assert total == pytest.approx(math.hypot(math.hypot(float(first) * 1.5, float(second) * 0.375), 1.0))


def test_table_lists_every_device_and_the_total():
    reference, _, (rows, total) = known_budget(case("run.log"))
    text = sensitivity.table(rows, total, reference, ["make", "sensitivity"], [pathlib.Path("kit.spice")])
    body = [line for line in text.splitlines() if line.startswith(("pair", "top", "total"))]
    assert [line.split()[1] for line in body[:3]] == ["M1", "M2", "M3"]
    assert body[0].split()[-1] == f"{100 * 9 / 12.25:.3g}"
    assert body[-1].split()[:2] == ["total", "3.5"]


@pytest.mark.parametrize("change, message", [
    ("shift xm3.msky130_fd_pr__pfet_01v8 abc", "unparsed value"),
    ("shift xm3.msky130_fd_pr__pfet_01v8 nan", "non-finite"),
    ("shift xm3.msky130_fd_pr__pfet_01v8", "unparsed line"),
    ("Error: no such vector", "ngspice reported"),
])
def test_garbled_log_fails(change, message):
    log = case("run.log").replace("shift xm3.msky130_fd_pr__pfet_01v8 5E-01", change)
    with pytest.raises(SensitivityError, match=message):
        sensitivity.read_shifts(log)


def test_log_without_reference_fails():
    with pytest.raises(SensitivityError, match="no err_pct"):
        sensitivity.read_shifts(case("run.log").replace("err_pct = 0.0168243", ""))


def test_device_shifted_twice_fails():
    with pytest.raises(SensitivityError, match="twice"):
        sensitivity.read_shifts(case("run.log") + "shift xm3.msky130_fd_pr__pfet_01v8 0.5\n")


def test_device_missing_from_the_bench_fails():
    log = case("run.log").replace("shift xm3.msky130_fd_pr__pfet_01v8 5E-01", "")
    with pytest.raises(SensitivityError, match="not shifted"):
        known_budget(log)


def test_device_missing_from_the_netlists_fails():
    log = case("run.log") + "shift xa.xm9.msky130_fd_pr__nfet_01v8 1.0\n"
    with pytest.raises(SensitivityError, match="not in the netlists"):
        known_budget(log)


def test_missing_matching_constant_fails():
    constants = sensitivity.matching_constants(case("kit_global.spice"))
    del constants[PFET]
    with pytest.raises(SensitivityError, match="no matching constant"):
        sensitivity.threshold_sigma(PFET, 8, 2, case("kit_fet.spice"), constants)


def test_missing_model_fails():
    with pytest.raises(SensitivityError, match="0 definitions"):
        sensitivity.threshold_expressions(case("kit_fet.spice"), "sky130_fd_pr__nfet_01v8_lvt")


def test_kit_sigma_of_the_matched_devices():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; it must name the folder that holds sky130A")
    kit = pathlib.Path(root, sensitivity.KIT_MODELS)
    fet, constants = (kit / "models_fet.spice").read_text(), (kit / "models_global.spice").read_text()
    constants = sensitivity.matching_constants(constants)
    # 3.356 mV um over 20 um times the kit's width and length factor for nfet_01v8; 5.856 mV um over 29.4 um
    assert sensitivity.threshold_sigma(NFET, 80, 5, fet, constants) == pytest.approx(0.16308e-3, rel=1e-4)
    assert sensitivity.threshold_sigma(PFET, 144, 6, fet, constants) == pytest.approx(0.19923e-3, rel=1e-4)


def test_project_netlists_list_the_matched_pair():
    texts = [(ROOT / "cells" / name).read_text() for name in sensitivity.CELLS]
    found = sensitivity.devices(texts, "sawlume")
    ms = found[f"xcore.xfvf.xms.m{NFET}"]
    mz = found[f"xcore.xzout.xmz.m{NFET}"]
    assert (ms.cell, ms.name, ms.width, ms.length) == ("ccii_fvf", "MS", 80.0, 5.0)
    assert (mz.width, mz.length) == (ms.width, ms.length)
    assert all(path.startswith(("xcore.", "xbuf.")) for path in found)
