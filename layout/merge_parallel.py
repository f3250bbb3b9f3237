"""Merge the fingers of an extracted netlist into one transistor with m per parallel group."""

import re
import sys
from collections import OrderedDict

JUNCTION = ("ad", "as", "pd", "ps")


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or "fet" not in words[5]:
        return None
    params = OrderedDict()
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            return None
        params[key.lower()] = value
    return {"name": words[0], "nets": words[1:5], "model": words[5], "params": params}


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# Magic writes every finger as its own device, several hundred in the amplifier alone, which slows
# the channel benches in proportion. Fingers with the same model, W, L, gate, bulk and drain-source
# pair are exactly one instance with m equal to their count, since ngspice scales every current and
# charge by m. Junctions are summed with each finger's own orientation and shared out again as a
# mean, and a finger with all four terminals on one net is dropped.
def merge(text):
    out = []
    groups = OrderedDict()
    dropped = 0
    for line in logical_lines(text):
        device = parse_transistor(line)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device["nets"]
        params = device["params"]
        if len(set(device["nets"])) == 1:
            dropped += 1
            continue
        if int(number(params.get("m", "1"))) != 1 or "nf" in params:
            raise ValueError(f"{device['name']}: fingers already merged")
        first, second = sorted((drain, source))
        flipped = drain != first
        key = (first, second, gate, bulk, device["model"], params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": device["name"], "count": 0, "sums": dict.fromkeys(JUNCTION, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        drain_area, drain_perimeter = ("as", "ps") if flipped else ("ad", "pd")
        source_area, source_perimeter = ("ad", "pd") if flipped else ("as", "ps")
        group["sums"]["ad"] += number(params.get(drain_area, "0"))
        group["sums"]["pd"] += number(params.get(drain_perimeter, "0"))
        group["sums"]["as"] += number(params.get(source_area, "0"))
        group["sums"]["ps"] += number(params.get(source_perimeter, "0"))

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        first, second, gate, bulk, model, width, length = item
        group = groups[item]
        count = group["count"]
        junctions = " ".join(f"{key}={group['sums'][key] / count:.6g}" for key in JUNCTION)
        lines.append(f"{group['name']} {first} {gate} {second} {bulk} {model} w={width} l={length} "
                     f"{junctions} m={count}")
    return "\n".join(lines) + "\n", sum(g["count"] for g in groups.values()), len(groups), dropped


def main(source, target):
    with open(source) as handle:
        text = handle.read()
    merged, fingers, devices, dropped = merge(text)
    with open(target, "w") as handle:
        handle.write("* merged from " + source + " by layout/merge_parallel.py\n")
        handle.write(merged)
    print(f"merge: {fingers} fingers into {devices} transistors, {dropped} shorted dummies dropped")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
