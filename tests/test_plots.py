import importlib.util
from pathlib import Path

import numpy as np
import pytest

from arasnap.margins import SQRT2, butterfly_uv, noise_margins

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# doc/plots.py imports matplotlib only when it draws, so its records and geometry load without it
spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VDD = 1.0
U = np.linspace(-VDD / SQRT2, VDD / SQRT2, 1415)


def inverter(threshold, gain=1e4):
    return lambda x: float(np.clip(VDD / 2 - gain * (x - threshold), 0.0, VDD))


# run folder names

def test_run_point_of_a_corner_with_its_own_point():
    assert plots.run_point("ff_1p32V_85C_temp_-40") == ("ff_1p32V_85C", "ff", 1.32, -40.0, None)
    assert plots.run_point("ss_1p08V_m40C") == ("ss_1p08V_m40C", "ss", 1.08, -40.0, None)


def test_run_point_of_an_at_point_and_sample():
    assert plots.run_point("ff_1p32V_85C_temp_85.0_vdd_1.08_sample_12") == (
        "ff_1p32V_85C", "ff", 1.08, 85.0, 12)
    assert plots.run_point("sf_1p08V_m40C_temp_85_vdd_1.08") == ("sf_1p08V_m40C", "sf", 1.08, 85.0, None)


@pytest.mark.parametrize("name", ["nokit_1p08V_m40C", "tt_1p20V_27C_sample_", "tt_1p20V", "",
                                  "tt_1p20V_27C_temp_hot"])
def test_run_point_rejects_other_names(name):
    with pytest.raises(plots.RecordError):
        plots.run_point(name)


# figures in logs

LOG = """dl_sae              =  1.077774e+00
bl_low              =  1.028103e+00 at=  3.500000e-08
read_ok = 1
dv_sae_mv = 178.961
read_access_ns = 3.91305
"""


def test_figure_reads_each_printed_value():
    assert plots.figure(LOG, "dv_sae_mv") == pytest.approx(178.961)
    assert plots.figure(LOG, "read_access_ns") == pytest.approx(3.91305)
    assert plots.figure(LOG, "dl_sae") == pytest.approx(1.077774)


def test_figure_does_not_take_a_longer_name():
    with pytest.raises(plots.RecordError):
        plots.figure("read_access_ns_max = 4.0\n", "read_access_ns")


@pytest.mark.parametrize("text", ["", "read_access_ns = \n", "read_access_ns = fast\n",
                                  "read_access_ns = nan\n",
                                  "read_access_ns = 3.9\nread_access_ns = 4.1\n",
                                  "bl_low = 1.0 at= 3e-08\n"])
def test_figure_missing_or_garbled_fails(text):
    name = "bl_low" if text.startswith("bl_low") else "read_access_ns"
    with pytest.raises(plots.RecordError):
        plots.figure(text, name)


def test_collect_reads_every_run(tmp_path):
    for name, value in (("sf_1p08V_m40C_temp_-40_vdd_1.08", 173.44), ("ff_1p32V_85C_temp_85", 294.25)):
        folder = tmp_path / "spec" / "read" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"dv_sae_mv = {value}\n")
    runs = plots.collect(tmp_path, "read", ["dv_sae_mv"])
    found = {(run.process, run.vdd, run.temp): run.figures["dv_sae_mv"] for run in runs}
    assert found == {("sf", 1.08, -40.0): 173.44, ("ff", 1.32, 85.0): 294.25}


def test_collect_fails_on_a_run_without_its_figure(tmp_path):
    folder = tmp_path / "spec" / "offset" / "tt_1p20V_27C_sample_1"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset search did not bracket\n")
    with pytest.raises(plots.RecordError):
        plots.collect(tmp_path, "offset", ["offset_mv"])


def test_collect_fails_without_runs(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.collect(tmp_path, "offset", ["offset_mv"])


# the model's failure-rate table

def test_failure_records_load():
    rows = plots.load_failure_records(CASES / "failure_records.csv")
    assert [(row["corner"], row["vdd"], row["temp"]) for row in rows][:2] == [
        ("sf_1p08V_m40C", 1.08, -40.0), ("sf_1p08V_m40C", 1.2, -40.0)]
    assert rows[0]["fail_per_bit"] == pytest.approx(3e-9)
    assert rows[0]["dv_model_mv"] == pytest.approx(150.0)


@pytest.mark.parametrize("text", [
    "",
    "corner,vdd,temp,fail_per_bit\nsf_1p08V_m40C,1.08,-40,1e-9\n",
    "corner,vdd,temp,fail_per_bit,dv_model_mv\n",
    "corner,vdd,temp,fail_per_bit,dv_model_mv\nsf_1p08V_m40C,1.08,-40,often,150\n",
    "corner,vdd,temp,fail_per_bit,dv_model_mv\nsf_1p08V_m40C,1.08,-40,2,150\n",
    "corner,vdd,temp,fail_per_bit,dv_model_mv\nsf_1p08V_m40C,1.08,-40,1e-9\n",
])
def test_failure_records_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "records.csv"
    path.write_text(text)
    with pytest.raises(plots.RecordError):
        plots.load_failure_records(path)


# squares drawn on the butterfly

def test_squares_sit_in_their_lobes():
    # lobe 1 spans x in [0, 0.4] and y in [0.45, 1]; lobe 2 x in [0.4, 1] and y in [0, 0.45]
    v_a, v_b = butterfly_uv(U, inverter(0.40), inverter(0.45))
    butterfly = noise_margins(U, v_a, v_b)

    (x1, y1), side1 = plots.square(U, v_a, v_b, butterfly.lobe1_u)
    assert side1 == pytest.approx(0.40, abs=2e-3)
    assert x1 == pytest.approx(0.0, abs=2e-3)
    assert y1 >= 0.45 - 2e-3 and y1 + side1 <= VDD + 2e-3

    (x2, y2), side2 = plots.square(U, v_a, v_b, butterfly.lobe2_u)
    assert side2 == pytest.approx(0.45, abs=2e-3)
    assert y2 == pytest.approx(0.0, abs=2e-3)
    assert x2 >= 0.40 - 2e-3 and x2 + side2 <= VDD + 2e-3


def test_square_corners_lie_on_both_curves():
    inverter_a, inverter_b = inverter(0.42, gain=3.0), inverter(0.55, gain=5.0)
    v_a, v_b = butterfly_uv(U, inverter_a, inverter_b)
    butterfly = noise_margins(U, v_a, v_b)
    (x, y), side = plots.square(U, v_a, v_b, butterfly.lobe1_u)
    assert side == pytest.approx(butterfly.lobe1, abs=1e-6)
    # lobe 1: curve A's corner at the upper right, curve B's at the lower left
    assert y + side == pytest.approx(inverter_a(x + side), abs=1e-6)
    assert x == pytest.approx(inverter_b(y), abs=1e-6)


def test_plane_turns_back_the_rotation():
    x, y = plots.plane(np.array([0.1]), np.array([0.5]))
    assert x[0] == pytest.approx(0.6 / SQRT2)
    assert y[0] == pytest.approx(0.4 / SQRT2)
