"""Merge the parallel fingers of an extracted netlist into one device each.

Magic writes one device a finger. Fingers of one model, width and length on
the same four nets (drain and source in either order) become one line with
m and mult the count, as the schematics write repeated kit devices (mult
scales the mismatch draw to the whole area). Magic books a net's whole junction area on one finger, so the
merged line takes the group's total area and perimeter shared evenly, which
keeps every net's junction capacitance. Where source and drain are one net
(a varactor), Magic books that net on one source and each finger's drain as
well, so only the larger side counts. Other lines pass unchanged.
"""
import re
import sys

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
SIZES = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def parse_value(text):
    scale = {"k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    found = re.fullmatch(r"([-+0-9.eE]+)([kmunpf]?)", text.strip(), re.I)
    if not found:
        raise NetlistError(f"unreadable value {text!r}")
    return float(found.group(1)) * scale.get(found.group(2).lower(), 1.0)


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text):
    lines = join_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no subcircuit in the netlist")
    out, groups, order = [], {}, []
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6 or not MOS.match(words[5]):
            out.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        params = {}
        for word in words[6:]:
            if "=" not in word:
                raise NetlistError(f"unreadable parameter {word!r} in {words[0]}")
            key, value = word.split("=", 1)
            params[key.lower()] = parse_value(value)
        if "w" not in params or "l" not in params:
            raise NetlistError(f"{words[0]} has no w or l")
        count = params.get("m", 1.0)
        key = (model, gate, body, tuple(sorted((drain, source))), round(params["w"], 4), round(params["l"], 4))
        if key not in groups:
            groups[key] = {"name": words[0], "nets": (drain, gate, source, body), "count": 0.0,
                           "area": 0.0, "perimeter": 0.0}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += count
        for side in ("d", "s"):
            group["a" + side] = group.get("a" + side, 0.0) + count * params.get("a" + side, 0.0)
            group["p" + side] = group.get("p" + side, 0.0) + count * params.get("p" + side, 0.0)
        group["tied"] = drain == source
    result = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            model, _, _, _, width, length = item
            count = group["count"]
            if group["tied"]:
                # Source and drain on one net: Magic books the whole net on one source
                # and each finger's drain again, so the larger side is the net.
                area = max(group["ad"], group["as"]) / (2 * count)
                perimeter = max(group["pd"], group["ps"]) / (2 * count)
            else:
                area = (group["ad"] + group["as"]) / (2 * count)
                perimeter = (group["pd"] + group["ps"]) / (2 * count)
            nets = " ".join(group["nets"])
            result.append(f"{group['name']} {nets} {model} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} "
                          f"ps={perimeter:.6g} w={width:g} l={length:g} m={count:g} mult={count:g}")
        else:
            result.append(item)
    return "\n".join(result) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: merge.py FINGERS.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        merged = merge(open(sys.argv[1]).read())
    except (OSError, NetlistError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main())
