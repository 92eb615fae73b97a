# ============================================================================
# supplydrop.py    Source drops of the extracted OTA's supply wiring
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parents[1]))
from ota import calibrate  # noqa: E402

# group, device model, gate net prefix, other channel net prefix, rail
GROUPS = [
    ("m6",        "sg13_lv_pmos", "y__", "out__", "vdd"),
    ("load",      "sg13_lv_pmos", "x__", "",      "vdd"),
    ("sink_legs", "sg13_lv_nmos", "",    "s7",    "vss"),
    ("sink_ref",  "sg13_lv_nmos", "",    "s8__",  "vss"),
]
RAILS = {group: rail for group, *_, rail in GROUPS}


class DropError(Exception):
    """The netlist or the run gives no figure for a group."""


def sources(text):
    """Source node of every device of each group, from a flat extracted netlist."""
    found = {group: [] for group, *_ in GROUPS}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for group, wanted, gate_net, other, rail in GROUPS:
            if model != wanted or not gate.startswith(gate_net):
                continue

            # Magic may list a symmetric device's source first.
            for near, far in ((source, drain), (drain, source)):
                if near.startswith(f"{rail}__") and far.startswith(other) and not far.startswith(f"{rail}__"):
                    found[group].append(near)
                    break
    empty = [group for group, nodes in found.items() if not nodes]
    if empty:
        raise DropError(f"no devices of {', '.join(empty)} in the netlist")
    return found


def control(found, code):
    lines = [f"alter vcode_tail dc={code[0]}", f"alter vcode_sink dc={code[1]}", "op"]
    for group, nodes in found.items():
        for index, node in enumerate(nodes):
            lines.append(f"let n_{group}_{index} = v(x1.{node}) * 1e3")
            lines.append(f'echo "node {group} {node} $&n_{group}_{index}"')
    lines.append("let n_vdd = v(vdd) * 1e3")
    lines.append('echo "rail vdd $&n_vdd"')
    return "\n".join(lines)


def drops(output, found):
    """Least and greatest drop of each group from its rail, in mV."""
    rails = dict(re.findall(r"^rail (\w+) (\S+)$", output, re.MULTILINE))
    if "vdd" not in rails:
        raise DropError("the run printed no supply")
    vdd = float(rails["vdd"])
    values = {group: [] for group in found}
    for group, _node, value in re.findall(r"^node (\w+) (\S+) (\S+)$", output, re.MULTILINE):
        volts = float(value)
        values[group].append(vdd - volts if RAILS[group] == "vdd" else volts)
    result = {}
    for group, nodes in found.items():
        if len(values[group]) != len(nodes):
            raise DropError(f"{group}: {len(values[group])} of {len(nodes)} nodes printed")
        result[group] = (min(values[group]), max(values[group]))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 ota/supplydrop.py")
    parser.add_argument("netlist")
    parser.add_argument("folder")
    parser.add_argument("--code", default="5,5", help="tail and sink code")
    options = parser.parse_args(argv)
    try:
        text = Path(options.netlist).read_text()
        found = sources(text)
        code = tuple(int(value) for value in options.code.split(","))
        output = calibrate._run(Path(options.folder), calibrate.deck(("tt", "typ", "typ"), text, control(found, code)))
        result = drops(output, found)
    except (OSError, DropError, calibrate.CalibrationError) as error:
        print(f"supplydrop FAIL: {error}")
        return 2
    for group, (least, greatest) in result.items():
        print(f"{group}_drop_mv = {least:.3f} {greatest:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
