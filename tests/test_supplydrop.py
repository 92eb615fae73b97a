# ============================================================================
# test_supplydrop.py    Source drop groups and their least and greatest
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "ota"))
import supplydrop  # noqa: E402

NETLIST = """.subckt ota vdd vss inp inn out
X1 out__a1 y__a2 vdd__t1 vdd__t9 sg13_lv_pmos w=5u l=0.5u
X2 vdd__t2 y__a2 out__a3 vdd__t9 sg13_lv_pmos w=5u l=0.5u
X3 x__a4 x__a4 vdd__t3 vdd__t9 sg13_lv_pmos w=3.5u l=0.7u
X4 s7a__b1 trim_sink0__c vss__t4 vss__t8 sg13_lv_nmos w=1u l=0.13u
X5 vss__t5 vdd__c s8__b2 vss__t8 sg13_lv_nmos w=1u l=0.13u
X6 vss__t6 vss__t6 vss__t6 vss__t8 sg13_lv_nmos w=1u l=0.13u
X7 s7a__b1 ibias__c m7a__b3 vss__t8 sg13_lv_nmos w=1u l=2u
.ends
"""


def output(values, vdd="1200.0"):
    lines = [f"node {group} {node} {value}" for group, node, value in values]
    if vdd is not None:
        lines.append(f"rail vdd {vdd}")
    return "\n".join(lines) + "\n"


def test_groups_take_the_rail_side_in_either_order():
    found = supplydrop.sources(NETLIST)
    assert found == {"m6": ["vdd__t1", "vdd__t2"], "load": ["vdd__t3"], "sink_legs": ["vss__t4"], "sink_ref": ["vss__t5"]}


def test_group_without_devices_fails():
    with pytest.raises(supplydrop.DropError, match="sink_ref"):
        supplydrop.sources(NETLIST.replace("s8__b2", "n__b2"))


@pytest.mark.parametrize("first, second", [("1199.2", "1195.6"), ("1195.6", "1199.2")])
def test_least_and_greatest_in_both_orders(first, second):
    found = {"m6": ["a", "b"], "sink_legs": ["c"]}
    printed = output([("m6", "a", first), ("m6", "b", second), ("sink_legs", "c", "0.2")])
    result = supplydrop.drops(printed, found)
    assert result["m6"] == (pytest.approx(0.8), pytest.approx(4.4))
    assert result["sink_legs"] == (pytest.approx(0.2), pytest.approx(0.2))


def test_missing_node_or_rail_fails():
    found = {"m6": ["a", "b"]}
    with pytest.raises(supplydrop.DropError, match="1 of 2"):
        supplydrop.drops(output([("m6", "a", "1199.0")]), found)
    with pytest.raises(supplydrop.DropError, match="supply"):
        supplydrop.drops(output([("m6", "a", "1199.0"), ("m6", "b", "1199.0")], vdd=None), found)


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        supplydrop.drops(output([("m6", "a", "nan(garbled")]), {"m6": ["a"]})
