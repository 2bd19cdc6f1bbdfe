import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
DRAWER = ROOT / "tests" / "cases" / "rules_layouts.py"
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]


def klayout_python():
    """This interpreter if it has the klayout module, else $PYTHON_EXE; never a skip."""
    if importlib.util.find_spec("klayout") is not None:
        return sys.executable
    other = os.environ.get("PYTHON_EXE")
    if not other:
        pytest.fail("no klayout module here and PYTHON_EXE is not set")
    try:
        probe = subprocess.run([other, "-c", "import klayout.db"], capture_output=True, text=True)
    except OSError as error:
        pytest.fail(f"PYTHON_EXE={other} does not run: {error}")
    if probe.returncode:
        pytest.fail(f"{other} has no klayout module: {probe.stderr.strip()}")
    return other


@pytest.fixture(scope="module")
def python():
    return klayout_python()


@pytest.fixture(scope="module")
def cases(python, tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    drawn = subprocess.run([python, str(DRAWER), str(folder)], capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stderr
    return folder


def run(python, *args, env=None):
    result = subprocess.run([python, str(SCRIPT), *map(str, args)], capture_output=True, text=True, env=env)
    return result.returncode, result.stdout + result.stderr


def counts(output):
    found = dict(re.findall(r"^(\S+): (\d+) violations", output, re.M))
    return {rule: int(found[rule]) for rule in found if rule != "rules"}


def test_clean_layout_passes(python, cases):
    code, output = run(python, cases / "clean.gds")
    assert code == 0, output
    assert counts(output) == {rule: 0 for rule in RULES}
    assert output.rstrip().endswith("rules: clean")


@pytest.mark.parametrize("rule", RULES)
def test_one_violation_is_caught_alone(python, cases, rule):
    code, output = run(python, cases / f"{rule}.gds")
    assert code == 1, output
    expected = {name: int(name == rule) for name in RULES}
    assert counts(output) == expected, output
    assert "rules: 1 violations" in output


def test_every_rule_once(python, cases):
    code, output = run(python, cases / "every_rule.gds", "--top", "rules_case")
    assert code == 1
    assert counts(output) == {rule: 1 for rule in RULES}, output


def test_places_are_printed(python, cases):
    _, output = run(python, cases / "M3.e.gds")
    lines = output.splitlines()
    line = lines[next(i for i, text in enumerate(lines) if text.startswith("M3.e:")) + 1]
    assert re.search(r"at \(100\.000, 60\.440\) to \(101\.100, 60\.670\) space 0\.230 um, run 1\.100 um", line), line

    _, output = run(python, cases / "LU.b.gds")
    assert re.search(r"N\+ at \(20\.975, -1\.000\) to \(21\.200, -0\.500\) is more than 20 um", output), output


@pytest.mark.parametrize("case, rule, place", [
    ("facing_lines", "M2.e", r"at \(160\.000, 40\.500\) to \(163\.000, 40\.720\) space 0\.220 um, run 3\.000 um"),
    ("notch", "M1.e", r"at \(160\.500, 20\.000\) to \(160\.700, 23\.000\) space 0\.200 um, run 3\.000 um"),
])
def test_wide_metal_facing_wide_metal_is_caught_once(python, cases, case, rule, place):
    code, output = run(python, cases / f"{case}.gds")
    assert code == 1, output
    assert counts(output) == {name: int(name == rule) for name in RULES}, output
    assert re.search(place, output), output


def test_tie_without_contact_does_not_count(python, cases):
    code, output = run(python, cases / "tie_without_contact.gds")
    assert code == 1
    assert counts(output)["LU.b"] == 1


def test_missing_file_fails(python, tmp_path):
    code, output = run(python, tmp_path / "absent.gds")
    assert code != 0 and "no GDS" in output


def test_missing_top_cell_fails(python, cases):
    code, output = run(python, cases / "clean.gds", "--top", "nothere")
    assert code != 0 and "no cell nothere" in output


def test_two_top_cells_need_a_name(python, cases):
    code, output = run(python, cases / "two_tops.gds")
    assert code != 0 and "2 top cells" in output
    code, _ = run(python, cases / "two_tops.gds", "--top", "rules_case")
    assert code == 0


@pytest.mark.parametrize("case, layer", [("no_activ", "Activ"), ("no_metal1", "Metal1")])
def test_missing_layer_fails(python, cases, case, layer):
    code, output = run(python, cases / f"{case}.gds")
    assert code != 0 and f"nothing on {layer}" in output


def test_layers_not_drawn_are_named(python, cases):
    code, output = run(python, cases / "metal1_only.gds")
    assert code == 0, output
    assert counts(output) == {"LU.b": 0, "M1.e": 0, "M1.f": 0}
    for rule, layer in (("M2.e", "Metal2"), ("M5.f", "Metal5"), ("TM2.bR", "TopMetal2")):
        assert f"{rule}: not measured, no {layer} drawn" in output


def test_no_nplus_fails(python, cases):
    code, output = run(python, cases / "no_nplus.gds")
    assert code != 0 and "no N+" in output


def test_missing_kit_fails(python, cases, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    code, output = run(python, cases / "clean.gds", env=env)
    assert code != 0 and "no layer properties" in output


def test_without_klayout_here_the_kit_python_is_used(monkeypatch):
    monkeypatch.setattr(importlib.util, "find_spec", lambda name: None)
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    if subprocess.run([sys.executable, "-c", "import klayout.db"]).returncode == 0:
        assert klayout_python() == sys.executable
    else:
        with pytest.raises(pytest.fail.Exception):
            klayout_python()


@pytest.mark.parametrize("setting", [None, "/nonexistent/python3", "false"])
def test_without_any_klayout_python_the_tests_fail(monkeypatch, setting):
    monkeypatch.setattr(importlib.util, "find_spec", lambda name: None)
    if setting is None:
        monkeypatch.delenv("PYTHON_EXE", raising=False)
    else:
        monkeypatch.setenv("PYTHON_EXE", setting)
    with pytest.raises(pytest.fail.Exception):
        klayout_python()
