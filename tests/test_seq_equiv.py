"""Known answers for scripts/seq_equiv.py on the sequencer's netlists."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "seq_equiv")
SCRIPT = os.path.join(ROOT, "scripts", "seq_equiv.py")
MAPPED = os.path.join(CASES, "mapped.v")
ROUTED = os.path.join(CASES, "routed.v")


def run(tmp_path, first, second):
    done = subprocess.run([sys.executable, SCRIPT, first, second, "--work", str(tmp_path)],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done, figures


def edited(tmp_path, old, new, source=ROUTED):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / "edited.v"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("first, second", [(MAPPED, ROUTED), (ROUTED, MAPPED)])
def test_routed_equivalent_to_mapped(tmp_path, first, second):
    done, figures = run(tmp_path, first, second)
    assert done.returncode == 0, done.stderr
    assert figures == {"nonequivalent_outputs": "0", "decided": "1"}


# the nand2 _28_ (count[0] and en_sync) made a nor2
@pytest.mark.parametrize("wrong_first", [False, True])
def test_one_gate_changed_is_caught(tmp_path, wrong_first):
    wrong = edited(tmp_path, "sg13g2_nand2_1 _28_ (.Y(_09_)", "sg13g2_nor2_1 _28_ (.Y(_09_)")
    first, second = (wrong, MAPPED) if wrong_first else (MAPPED, wrong)
    done, figures = run(tmp_path / "run", first, second)
    assert done.returncode == 0, done.stderr
    assert figures == {"nonequivalent_outputs": "2", "decided": "1"}
    assert "boost: NOT equivalent" in done.stdout
    assert "ready: NOT equivalent" in done.stdout


def test_swapped_outputs_are_caught(tmp_path):
    routed = edited(tmp_path, ".X(boost)", ".X(swapped)")
    routed = edited(tmp_path, ".X(ready)", ".X(boost)", routed)
    routed = edited(tmp_path, ".X(swapped)", ".X(ready)", routed)
    done, figures = run(tmp_path / "run", MAPPED, routed)
    assert done.returncode == 0, done.stderr
    assert figures == {"nonequivalent_outputs": "2", "decided": "1"}


def test_cell_without_function_is_undecided(tmp_path):
    # the clock gate is the kit's one cell that the Liberty gives no function
    routed = edited(tmp_path, "sg13g2_nand2_1 _28_ (.Y(_09_)", "sg13g2_lgcp_1 _28_ (.Y(_09_)")
    done, figures = run(tmp_path / "run", MAPPED, routed)
    assert done.returncode == 1
    assert figures == {"decided": "0"}


def test_missing_port_is_undecided(tmp_path):
    routed = edited(tmp_path, "module nitro_seq (boost,", "module nitro_seq (")
    done, figures = run(tmp_path / "run", MAPPED, routed)
    assert done.returncode == 1
    assert figures == {"decided": "0"}


def test_garbled_and_missing_netlists_are_undecided(tmp_path):
    with open(ROUTED) as handle:
        text = handle.read()
    garbled = tmp_path / "garbled.v"
    garbled.write_text(text[: len(text) // 2])
    done, figures = run(tmp_path / "garbled", MAPPED, str(garbled))
    assert done.returncode == 1
    assert figures == {"decided": "0"}

    done, figures = run(tmp_path / "missing", MAPPED, str(tmp_path / "none.v"))
    assert done.returncode == 1
    assert figures == {"decided": "0"}
