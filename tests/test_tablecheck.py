# ============================================================================
# test_tablecheck.py    Trim codes of a run against the table's lookup
# ============================================================================

import pytest

from ota import calibrate, tablecheck

TABLE = [{"low": 0.0, "high": 24.5451, "pair": (7, 4), "passed": True},
         {"low": 24.5451, "high": 25.3438, "pair": (6, 5), "passed": True},
         {"low": 25.3438, "high": float("inf"), "pair": (6, 4), "passed": True}]


def log(tmp_path, gbw="24.9", tail="6", sink="5", extra=""):
    path = tmp_path / "run.log"
    path.write_text(f"gbw_test_mhz = {gbw}\ncode_tail = {tail}\ncode_sink = {sink}\ntest_in_range = 1\n{extra}")
    return path


def check(path):
    return tablecheck.code_error(TABLE, tablecheck.read(path))[0]


@pytest.mark.parametrize("tail, sink, error", [("6", "5", 0), ("7", "5", 1), ("6", "4", 1), ("7", "4", 2)])
def test_codes_against_the_band(tmp_path, tail, sink, error):
    assert check(log(tmp_path, tail=tail, sink=sink)) == error


def test_end_bands_take_what_lies_outside(tmp_path):
    assert check(log(tmp_path, gbw="12.0", tail="7", sink="4")) == 0
    assert check(log(tmp_path, gbw="41.2", tail="6", sink="4")) == 0


@pytest.mark.parametrize("gbw, pair, error", [
    ("24.5451", (6, 5), 0),       # exactly on the edge: the upper band
    ("24.5451", (7, 4), 0),       # and the lower, which the last digit cannot rule out
    ("24.54509", (7, 4), 0),
    ("24.5452", (7, 4), 2),       # one digit past the edge
    ("24.5450", (6, 5), 2),
])
def test_edge_within_the_printed_digits(tmp_path, gbw, pair, error):
    assert check(log(tmp_path, gbw=gbw, tail=str(pair[0]), sink=str(pair[1]))) == error


def test_resolution_of_printed_values():
    assert tablecheck.resolution("24.5451") == pytest.approx(0.5e-4)
    assert tablecheck.resolution("2.454510e+01") == pytest.approx(0.5e-5)


@pytest.mark.parametrize("text", ["gbw_test_mhz = 24.9\ncode_tail = 6\n",
                                  "gbw_test_mhz = abc\ncode_tail = 6\ncode_sink = 5\n",
                                  "gbw_test_mhz = 24.9\ngbw_test_mhz = 25.9\ncode_tail = 6\ncode_sink = 5\n",
                                  "gbw_test_mhz = nan\ncode_tail = 6\ncode_sink = 5\n"])
def test_garbled_or_missing_log_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(tablecheck.TableCheckError):
        tablecheck.read(path)
    assert tablecheck.main([str(path)]) == 1


def test_committed_table_on_the_command_line(tmp_path, capsys):
    table = calibrate.read_table()
    middle = table[len(table) // 2]
    gbw = f"{(middle['low'] + middle['high']) / 2:.4f}"
    path = log(tmp_path, gbw=gbw, tail=str(middle["pair"][0]), sink=str(middle["pair"][1]))
    assert tablecheck.main([str(path)]) == 0
    assert capsys.readouterr().out == "code_error = 0\n"
    assert tablecheck.main([str(tmp_path / "none.log")]) == 1
