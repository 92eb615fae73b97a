# ============================================================================
# test_kit_race.py    Kit loads in side-by-side processes
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

PROCESSES = 8
ROUNDS = 5

BUILD = """
import sys
from camp import kit, resistor
layout = kit.new_layout()
cell = resistor.rppd_segment(layout, "race", w=0.5, l=2.0, segments=3)
cell.label_ports()
cell.write(sys.argv[1])
"""


def start(index, tmp_path, system_temp):
    env = {**os.environ, "TMPDIR": str(system_temp), "TMP": str(system_temp), "TEMP": str(system_temp)}
    gds = tmp_path / f"race{index}.gds"
    return gds, subprocess.Popen([sys.executable, "-c", BUILD, str(gds)], env=env,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)


def test_eight_builds_at_once_all_succeed_and_leave_no_temporary_file(tmp_path):
    # one shared system temporary folder, as every process on a machine has
    system_temp = tmp_path / "systemp"
    system_temp.mkdir()
    failures = []

    for round_index in range(ROUNDS):
        runs = [start(index, tmp_path, system_temp) for index in range(PROCESSES)]
        for index, (gds, process) in enumerate(runs):
            output, _ = process.communicate()
            if process.returncode != 0 or not gds.is_file():
                tail = "\n".join(output.splitlines()[-3:])
                failures.append(f"round {round_index} process {index}: exit {process.returncode}\n{tail}")
            gds.unlink(missing_ok=True)

        left = sorted(path.name for path in system_temp.iterdir())
        assert left == [], f"round {round_index} left {left} in the temporary folder"

    assert failures == [], f"{len(failures)} of {PROCESSES * ROUNDS} builds failed:\n" + "\n".join(failures)


def test_private_folder_is_gone_and_tempdir_restored(tmp_path):
    probe = """
import tempfile, sys
before = tempfile.gettempdir()
from camp import kit
kit.load()
print(before == tempfile.gettempdir(), tempfile.tempdir)
"""
    system_temp = tmp_path / "systemp"
    system_temp.mkdir()
    env = {**os.environ, "TMPDIR": str(system_temp)}
    result = subprocess.run([sys.executable, "-c", probe], env=env, capture_output=True, text=True, check=True)
    same, tempdir = result.stdout.split()
    assert same == "True"
    assert Path(tempdir) == system_temp
    assert list(system_temp.iterdir()) == []
