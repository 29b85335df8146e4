#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    Fingers of Magic's extraction merged into devices
# ----------------------------------------------------------------------------
# Usage: python3 layout/merge_fingers.py EXTRACTED.spice MERGED.spice
#
# Magic writes one MOS for every finger. Fingers of one model, length,
# finger width, gate and bulk between the same two nodes become one device
# with w summed and ng set to the finger count. The kit's PSP takes w as the
# total over ng fingers and as, ad, ps and pd as totals, so the merged device
# keeps the width and junctions of its fingers. Every other line is copied.
import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

# nodes of the kit's passive subcircuits
PASSIVE_NODES = {
    "cap_cmim":   2,
    "cap_rfcmim": 3,
    "rhigh":      3,
    "rppd":       3,
    "rsil":       3,
}

KEPT_DIRECTIVES = {".subckt", ".ends", ".param"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$")


class NetlistError(Exception):
    pass


def value(text, where):
    match = NUMBER.match(text.lower())
    if not match:
        raise NetlistError(f"{where}: '{text}' is no number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(fields, where):
    named = {}
    for field in fields:
        name, equals, text = field.partition("=")
        if not equals or not name or not text:
            raise NetlistError(f"{where}: '{field}' is no name=value")
        if name.lower() in named:
            raise NetlistError(f"{where}: {name} given twice")
        named[name.lower()] = text
    return named


def logical_lines(text):
    """Yield (first line number, physical lines, joined text), joining '+' continuations."""
    group, start = [], 1
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and group:
            group.append(line)
            continue
        if group:
            yield start, group, " ".join([group[0]] + [part[1:] for part in group[1:]])
        group, start = [line], number
    if group:
        yield start, group, " ".join([group[0]] + [part[1:] for part in group[1:]])


# ----------------------------------------------------------------------------
# Line checks
# ----------------------------------------------------------------------------

def split_instance(fields, where):
    """Split an X line into nodes, model and parameters."""
    named_at = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    if named_at < 3:
        raise NetlistError(f"{where}: too few nodes")
    nodes, model = fields[1:named_at - 1], fields[named_at - 1]
    return nodes, model, parameters(fields[named_at:], where)


def check_passive(fields, where):
    kind = fields[0][0].upper()
    if kind in "CR":
        if len(fields) != 4:
            raise NetlistError(f"{where}: a {kind} line needs two nodes and a value")
        return value(fields[3], where) if kind == "C" else 0.0
    nodes, model, named = split_instance(fields, where)
    if len(nodes) != PASSIVE_NODES[model]:
        raise NetlistError(f"{where}: {model} with {len(nodes)} nodes")
    for name, text in named.items():
        value(text, where)
    return 0.0


def parse_mos(fields, where):
    nodes, model, named = split_instance(fields, where)
    if len(nodes) != 4:
        raise NetlistError(f"{where}: {model} with {len(nodes)} nodes, not d g s b")
    for name in ("w", "l"):
        if name not in named:
            raise NetlistError(f"{where}: {model} without {name}")
    if value(named.get("m", "1"), where) != 1:
        raise NetlistError(f"{where}: m is not 1, which the merge does not handle")
    for name, text in named.items():
        value(text, where)
    fingers = value(named.get("ng", "1"), where)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{where}: ng={named['ng']} is no finger count")
    return {
        "name":    fields[0],
        "drain":   nodes[0],
        "gate":    nodes[1],
        "source":  nodes[2],
        "bulk":    nodes[3],
        "model":   model,
        "named":   named,
        "fingers": int(fingers),
        "where":   where,
    }


def merge_key(device, subcircuit):
    named = device["named"]
    finger_width = value(named["w"], device["where"]) / device["fingers"]
    others = tuple(sorted((name, text) for name, text in named.items()
                          if name not in ("w", "ng", "as", "ad", "ps", "pd")))
    return (subcircuit, device["model"], device["gate"], device["bulk"],
            frozenset((device["drain"], device["source"])),
            round(finger_width * 1e12), others)


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def merged_line(fingers):
    first = fingers[0]
    totals = {"w":  sum(value(finger["named"]["w"], finger["where"]) for finger in fingers),
              "ng": sum(finger["fingers"] for finger in fingers)}

    # junctions by the merged device's own drain and source
    for drain_name, source_name in (("ad", "as"), ("pd", "ps")):
        given = [name in finger["named"] for finger in fingers for name in (drain_name, source_name)]
        if not any(given):
            continue
        if not all(given):
            raise NetlistError(f"{first['where']}: {drain_name} and {source_name} "
                               f"not given on every finger")
        totals[drain_name] = totals[source_name] = 0.0
        for finger in fingers:
            drain = value(finger["named"][drain_name], finger["where"])
            source = value(finger["named"][source_name], finger["where"])
            if finger["drain"] != first["drain"]:
                drain, source = source, drain
            totals[drain_name] += drain
            totals[source_name] += source

    written = {"w": f"{totals['w'] * 1e6:.6g}u", "ng": str(totals["ng"])}
    for name in ("ad", "as"):
        if name in totals:
            written[name] = f"{totals[name] * 1e12:.6g}p"
    for name in ("pd", "ps"):
        if name in totals:
            written[name] = f"{totals[name] * 1e6:.6g}u"

    pairs = []
    for name, text in first["named"].items():
        pairs.append(f"{name}={written.pop(name, text)}")
        if name == "l" and "ng" in written:
            pairs.append(f"ng={written.pop('ng')}")
    pairs += [f"{name}={text}" for name, text in written.items()]
    nodes = [first["drain"], first["gate"], first["source"], first["bulk"]]
    return " ".join([first["name"]] + nodes + [first["model"]] + pairs)


def merge(text, source_name="Magic's extraction"):
    """Return the merged netlist and a count of what it holds."""
    kept = []
    groups = {}
    counts = {"fingers": 0, "devices": 0, "capacitors": 0, "capacitance": 0.0}
    subcircuit = None
    for number, physical, joined in logical_lines(text):
        where = f"line {number}"
        fields = joined.split()
        if not fields or fields[0].startswith("*"):
            kept.append(physical)
            continue
        head = fields[0].lower()
        if head.startswith("."):
            if head not in KEPT_DIRECTIVES:
                raise NetlistError(f"{where}: unexpected directive {fields[0]}")
            if head == ".subckt":
                if len(fields) < 2:
                    raise NetlistError(f"{where}: .subckt without a name")
                subcircuit = fields[1]
            kept.append(physical)
            continue
        if head[0] in "cr":
            counts["capacitance"] += check_passive(fields, where)
            counts["capacitors"] += head[0] == "c"
            kept.append(physical)
            continue
        if head[0] != "x":
            raise NetlistError(f"{where}: unknown element {fields[0]}")
        model = split_instance(fields, where)[1]
        if model in PASSIVE_NODES:
            check_passive(fields, where)
            counts["capacitors"] += model.startswith("cap_")
            kept.append(physical)
            continue
        if model not in MOS_MODELS:
            raise NetlistError(f"{where}: unknown device {model}")
        device = parse_mos(fields, where)
        counts["fingers"] += 1
        key = merge_key(device, subcircuit)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append(device)

    lines = [f"* Generated by layout/merge_fingers.py from {source_name}",
             "* The fingers of each drawn transistor are one device (ng), all else is copied"]
    for entry in kept:
        if isinstance(entry, tuple):
            lines.append(merged_line(groups[entry]))
            counts["devices"] += 1
        else:
            lines.extend(entry)
    return "\n".join(lines) + "\n", counts


def main(arguments):
    if len(arguments) != 2:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, arguments)
    try:
        text, counts = merge(source.read_text(), f"Magic's extraction {source}")
    except (NetlistError, OSError) as error:
        print(f"merge_fingers: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"merge_fingers: {counts['fingers']} MOS fingers into {counts['devices']} devices, "
          f"{counts['capacitors']} capacitors kept "
          f"({counts['capacitance'] * 1e15:.1f} fF in C lines), {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
