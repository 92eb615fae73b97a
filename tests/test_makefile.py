# ============================================================================
# test_makefile.py    The Makefile finds every cell script and its declared checks
# ============================================================================

import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
SCRIPTS = sorted((ROOT / "cells").glob("*.py"))

NEW_PAIR = '''# ============================================================================
# dp_new_pair.py    A pair cell added by one script
# ============================================================================
#
# check centroid: DABBAD

import sys
'''

NEW_PLAIN = '''# ============================================================================
# mirror_new.py    A cell with no declared check
# ============================================================================

import sys
'''


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile and cells/ beside the checkout's camp and ota, so make -n can plan there."""
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    for folder in ("camp", "ota"):
        (tmp_path / folder).symlink_to(ROOT / folder)
    return tmp_path


def make(folder, *args):
    done = subprocess.run(["make", "-s", "-C", str(folder), *args], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def test_every_script_is_a_cell():
    listed = [line.split(":")[0] for line in make(ROOT, "cells").splitlines()]
    assert listed == [script.stem for script in SCRIPTS]


def test_pairs_declare_their_pattern():
    declared = dict(line.split(": ", 1) for line in make(ROOT, "cells").splitlines())
    assert declared == {
        "cmim_array_cc": "rules",
        "cmim_array_small": "rules",
        "cmim_pair": "rules",
        "dp_centroid_n": "rules centroid DBAABD DABBAD",
        "dp_centroid_p": "rules centroid DBAABD DABBAD",
        "dp_interdigitated_n": "rules centroid DABBAABBAD",
        "dp_interdigitated_p": "rules centroid DABBAD",
        "mirror_cascode": "rules",
        "mirror_load_p": "rules",
        "mirror_trim": "rules",
        "mirror_trim6": "rules",
        "inv": "rules",
        "nand2": "rules",
        "rppd_segment_rz": "rules",
        "rppd_segment_small": "rules",
    }


def test_new_cell_script_is_picked_up(tree):
    (tree / "cells" / "dp_new_pair.py").write_text(NEW_PAIR)
    (tree / "cells" / "mirror_new.py").write_text(NEW_PLAIN)
    assert "dp_new_pair: rules centroid DABBAD" in make(tree, "cells").splitlines()
    assert "mirror_new: rules" in make(tree, "cells").splitlines()

    planned = make(tree, "-n", "layouts")
    assert "cells/dp_new_pair.py build/gds/dp_new_pair.gds" in planned
    assert "cells/mirror_new.py build/gds/mirror_new.gds" in planned
    centroid = make(tree, "-n", "centroid")
    assert "-m camp.centroid build/gds/dp_new_pair.gds --pattern DABBAD &&" in centroid
    assert "mirror_new" not in centroid.replace("cells/mirror_new.py", "")
    rules = [line for line in make(tree, "-n", "rules").splitlines() if "-m camp.rules" in line]
    assert len(rules) == 1
    assert " build/gds/dp_new_pair.gds " in rules[0] and " build/gds/mirror_new.gds " in rules[0]
    assert rules[0].endswith(" build/gds/ota.gds")


def test_removed_cell_script_is_dropped(tree):
    (tree / "cells" / "dp_centroid_p.py").unlink()
    centroid = make(tree, "-n", "centroid")
    assert "dp_centroid_p" not in centroid
    assert "build/gds/dp_centroid_n.gds --pattern DBAABD DABBAD" in centroid


def test_signoff_lists_every_cell():
    # signoff's configuration has no pattern of cells, so its list stays
    # written out; this fails when a new script is not added to it.
    config = tomllib.loads((ROOT / "signoff" / "camp.toml").read_text())
    assert sorted(config["library"]["cells"]) == [script.stem for script in SCRIPTS]
    for script in SCRIPTS:
        assert (ROOT / "cells" / f"{script.stem}.spice").is_file(), f"{script.stem}: no schematic"
