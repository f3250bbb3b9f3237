"""Copy of Magic's technology file with the MIM plane placed between metal3 and metal4."""

import re
import sys

PLANE = re.compile(r"^(\s*)planeorder\s+(\S+)\s+(\d+)\s*$")


def shield(text):
    lines = text.splitlines()
    found = [(index, PLANE.match(line)) for index, line in enumerate(lines)]
    found = [(index, match) for index, match in found if match]
    planes = [match.group(2) for _, match in found]
    if "cap1" not in planes or "metal3" not in planes:
        raise ValueError("no planeorder for cap1 or metal3")
    planes.remove("cap1")
    planes.insert(planes.index("metal3") + 1, "cap1")
    indent = found[0][1].group(1)
    for (index, _), order, plane in zip(found, range(len(planes)), planes):
        lines[index] = f"{indent}planeorder {plane} {order}"
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: shield_mim.py KIT.tech SHIELDED.tech")
    with open(sys.argv[1]) as handle:
        text = shield(handle.read())
    with open(sys.argv[2], "w") as handle:
        handle.write(text)
