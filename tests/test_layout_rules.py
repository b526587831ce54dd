"""Known answers for scripts/layout_rules.py on layouts written by tests/cases/make_rule_layouts.py."""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "layout_rules.py")
GENERATOR = os.path.join(ROOT, "tests", "cases", "make_rule_layouts.py")

ORDER = [
    "lu_b_nplus_regions", "lu_b_ties", "lu_b_worst_um", "lu_b_violations",
    "m1_wide_lines", "m1_wide_space_min_um", "m1_wide_space_violations",
    "mx_wide_lines", "mx_wide_space_min_um", "mx_wide_space_violations",
    "m_wide10_lines", "m_wide10_space_min_um", "m_wide10_space_violations",
    "tm2_wide_lines", "tm2_wide_space_min_um", "tm2_wide_space_violations",
]


@pytest.fixture(scope="session")
def python_exe():
    # A missing interpreter or klayout module fails every test here, never skips.
    path = os.environ.get("PYTHON_EXE")
    if not path:
        pytest.fail("PYTHON_EXE is not set")
    probe = subprocess.run([path, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{path} can't import klayout.db: {probe.stderr.strip()}")
    return path


@pytest.fixture(scope="session")
def folder(python_exe, tmp_path_factory):
    path = tmp_path_factory.mktemp("rule_layouts")
    subprocess.run([python_exe, GENERATOR, str(path)], check=True)
    return path


@pytest.fixture(scope="session")
def run(python_exe, folder):
    def run_script(name, *extra):
        path = os.path.join(folder, name + ".gds") if name else os.path.join(folder, "absent.gds")
        return subprocess.run([python_exe, SCRIPT, path, *extra], capture_output=True, text=True)
    return run_script


def figures(result):
    found = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        assert name not in found
        found[name] = float(value)
    assert list(found) == [name for name in ORDER if name in found]
    return found


def measure(run, name):
    result = run(name)
    assert result.returncode == 0, result.stderr
    return figures(result)


# LU.b

@pytest.mark.parametrize("name", ["lu_one_tie", "lu_one_tie_mirrored"])
def test_one_tie_far_end_violates(run, name):
    found = measure(run, name)
    assert found["lu_b_nplus_regions"] == 1
    assert found["lu_b_ties"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(30.5, abs=0.1)
    assert found["lu_b_violations"] == 1


@pytest.mark.parametrize("name", ["lu_two_ties", "lu_two_ties_mirrored"])
def test_unequal_ties_worst_between(run, name):
    found = measure(run, name)
    assert found["lu_b_ties"] == 2
    assert found["lu_b_worst_um"] == pytest.approx(16.5, abs=0.1)
    assert found["lu_b_violations"] == 0


@pytest.mark.parametrize("name", ["lu_two_regions", "lu_two_regions_mirrored"])
def test_worst_of_two_regions(run, name):
    found = measure(run, name)
    assert found["lu_b_nplus_regions"] == 2
    assert found["lu_b_worst_um"] == pytest.approx(18.5, abs=0.1)
    assert found["lu_b_violations"] == 0


def test_violations_counted_by_region(run):
    found = measure(run, "lu_three_rows")
    assert found["lu_b_nplus_regions"] == 3
    assert found["lu_b_worst_um"] == pytest.approx(30.5, abs=0.1)
    assert found["lu_b_violations"] == 2


def test_no_tie_is_a_violation_and_fails(run):
    result = run("lu_no_tie")
    assert result.returncode == 1
    assert "tie" in result.stderr
    found = figures(result)
    assert found["lu_b_ties"] == 0
    assert found["lu_b_violations"] == 2
    assert "lu_b_worst_um" not in found


def test_no_nplus_fails(run):
    result = run("lu_no_nplus")
    assert result.returncode == 2
    assert "N+" in result.stderr
    assert result.stdout == ""


# wide-metal spacing

def test_m1_wide_pair_at_020_violates(run):
    found = measure(run, "m1_space_020")
    assert found["m1_wide_lines"] == 2
    assert found["m1_wide_space_min_um"] == pytest.approx(0.20, abs=0.001)
    assert found["m1_wide_space_violations"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(2.5, abs=0.1)


def test_m1_wide_pair_at_025_is_clean(run):
    found = measure(run, "m1_space_025")
    assert found["m1_wide_space_min_um"] == pytest.approx(0.25, abs=0.001)
    assert found["m1_wide_space_violations"] == 0


def test_m1_lines_of_030_are_not_wide(run):
    found = measure(run, "m1_width_030")
    assert found["m1_wide_lines"] == 0
    assert "m1_wide_space_min_um" not in found
    assert found["m1_wide_space_violations"] == 0


def test_m1_narrow_line_beside_wide_violates(run):
    found = measure(run, "m1_wide_narrow")
    assert found["m1_wide_lines"] == 1
    assert found["m1_wide_space_min_um"] == pytest.approx(0.20, abs=0.001)
    assert found["m1_wide_space_violations"] == 1


@pytest.mark.parametrize("name", ["m1_two_pairs", "m1_two_pairs_mirrored"])
def test_m1_smallest_of_two_pairs(run, name):
    found = measure(run, name)
    assert found["m1_wide_lines"] == 4
    assert found["m1_wide_space_min_um"] == pytest.approx(0.23, abs=0.001)
    assert found["m1_wide_space_violations"] == 0


def test_m3_run_of_2um_violates(run):
    found = measure(run, "m3_run_2")
    assert found["mx_wide_lines"] == 2
    assert found["mx_wide_space_min_um"] == pytest.approx(0.23, abs=0.001)
    assert found["mx_wide_space_violations"] == 1
    assert found["m1_wide_lines"] == 0


def test_m3_run_of_08um_is_clean(run):
    found = measure(run, "m3_run_08")
    assert found["mx_wide_lines"] == 2
    assert "mx_wide_space_min_um" not in found
    assert found["mx_wide_space_violations"] == 0


def test_m2_wide10_pair_at_050_violates(run):
    found = measure(run, "m2_wide10_050")
    assert found["m_wide10_lines"] == 2
    assert found["m_wide10_space_min_um"] == pytest.approx(0.5, abs=0.001)
    assert found["m_wide10_space_violations"] == 1
    assert found["mx_wide_space_violations"] == 0


def test_tm2_run_of_60um_violates(run):
    found = measure(run, "tm2_run_60")
    assert found["tm2_wide_lines"] == 2
    assert found["tm2_wide_space_min_um"] == pytest.approx(4.0, abs=0.001)
    assert found["tm2_wide_space_violations"] == 1


def test_tm2_run_of_40um_is_clean(run):
    found = measure(run, "tm2_run_40")
    assert "tm2_wide_space_min_um" not in found
    assert found["tm2_wide_space_violations"] == 0


# hierarchy and size

def test_array_flattened(run):
    found = measure(run, "array")
    assert found["lu_b_nplus_regions"] == 400
    assert found["lu_b_ties"] == 5
    assert found["lu_b_worst_um"] == pytest.approx(19.0, abs=0.1)
    assert found["lu_b_violations"] == 0
    assert found["m1_wide_lines"] == 800
    assert found["m1_wide_space_min_um"] == pytest.approx(0.30, abs=0.001)
    assert found["mx_wide_lines"] == 40
    assert found["mx_wide_space_min_um"] == pytest.approx(0.30, abs=0.001)


def test_named_cell(run):
    assert measure(run, "array") == figures(run("array", "top"))
    result = run("array", "unit")
    assert result.returncode == 1
    assert figures(result)["lu_b_nplus_regions"] == 1


# broken inputs

@pytest.mark.parametrize("name, extra, message", [
    (None, [], "no such file"),
    ("garbled", [], "not a GDS"),
    ("truncated", [], "can't read"),
    ("empty", [], "no top cell"),
    ("array", ["nokit_cell"], "no cell"),
])
def test_broken_input_fails(run, name, extra, message):
    result = run(name, *extra)
    assert result.returncode == 2
    assert message in result.stderr
    assert result.stdout == ""


# --check, as make runs it

@pytest.mark.parametrize("name, status", [("m1_space_025", 0), ("m1_space_020", 1), ("lu_one_tie", 1),
                                          ("lu_two_ties", 0)])
def test_check_stops_on_a_violation(python_exe, folder, name, status):
    result = subprocess.run([python_exe, SCRIPT, "--check", os.path.join(folder, name + ".gds")],
                            capture_output=True, text=True)
    assert result.returncode == status, result.stderr
    assert ("rules violated" in result.stderr) == bool(status)
    assert "lu_b_worst_um" in result.stdout
