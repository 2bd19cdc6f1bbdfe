import re

import numpy as np
import pytest

from arasnap import rnm
from arasnap.margins import SQRT2, butterfly_uv
from arasnap.spice import BenchError

VDD = 1.0
U = np.linspace(-VDD / SQRT2, VDD / SQRT2, 1415)


def inverter(threshold, gain=1e4):
    return lambda x: float(np.clip(VDD / 2 - gain * (x - threshold), 0.0, VDD))


def butterfly(threshold_a, threshold_b):
    """Step inverters: lobe 1 is threshold_a and lobe 2 threshold_b."""
    return (U, *butterfly_uv(U, inverter(threshold_a), inverter(threshold_b)))


def printed(monkeypatch, capsys, sweeps):
    monkeypatch.setattr(rnm, "environment", lambda: {"vdd": VDD})
    monkeypatch.setattr(rnm, "cell_sweeps", sweeps)
    status = rnm.main()
    out, err = capsys.readouterr()
    return status, {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", out)}, err


@pytest.mark.parametrize("read, smaller", [((0.25, 0.18), 180.0), ((0.18, 0.25), 180.0), ((0.31, 0.22), 220.0)])
def test_rnm_prints_the_smaller_read_lobe(monkeypatch, capsys, read, smaller):
    status, figures, _ = printed(monkeypatch, capsys,
                                 lambda env, name, sweeps: {"hold": butterfly(0.40, 0.45), "read": butterfly(*read)})
    assert status == 0
    assert figures["rnm_mv"] == pytest.approx(smaller, abs=1.0)
    assert figures["rnm_lobe1_mv"] == pytest.approx(read[0] * 1e3, abs=1.0)
    assert figures["rnm_lobe2_mv"] == pytest.approx(read[1] * 1e3, abs=1.0)
    assert figures["hold_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["hold_lobe1_mv"] == pytest.approx(400.0, abs=1.0)
    assert figures["hold_lobe2_mv"] == pytest.approx(450.0, abs=1.0)


def test_rnm_sweeps_hold_and_read_bias(monkeypatch, capsys):
    asked = []

    def sweeps(env, name, biases):
        asked.extend(biases)
        return {"hold": butterfly(0.40, 0.45), "read": butterfly(0.25, 0.18)}

    printed(monkeypatch, capsys, sweeps)
    assert asked == [("hold", {"wl": 0, "bl": VDD, "blb": VDD}), ("read", {"wl": VDD, "bl": VDD, "blb": VDD})]


def test_failed_sweep_prints_no_figures(monkeypatch, capsys):
    def sweeps(env, name, biases):
        raise BenchError("rnm: ngspice exited 1")

    status, figures, err = printed(monkeypatch, capsys, sweeps)
    assert status == 1 and figures == {}
    assert "ngspice exited 1" in err


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "read.dat"
    path.write_text(" v-sweep v(q) v(qb)\n" + "\n".join(f"{x} 1 0" for x in range(12)) + "\n0.5 1\n")
    with pytest.raises(BenchError, match="no sweep"):
        rnm.read_table(path)


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert rnm.main() == 1
    assert "rnm_mv" not in capsys.readouterr().out
