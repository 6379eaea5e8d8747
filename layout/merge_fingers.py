import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GEOMETRY = ("ad", "as", "pd", "ps")


def fail(message):
    print(f"merge_fingers.py: {message}", file=sys.stderr)
    sys.exit(1)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        fail(f"can't read the value '{text}'")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def joined_lines(path):
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# MERGE
# Magic writes each finger as its own device, which made the extracted ring about 4.5 times slower to
# simulate than its schematic. Fingers with the same model, terminals, w and l become one instance with
# m = count and the mean of their diffusion areas and perimeters, so the junction capacitance is kept.
def main(source, target):
    lines = joined_lines(source)
    groups = OrderedDict()
    out = []
    devices = 0
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS:
            out.append(line)
            continue
        devices += 1
        d, g, s, b = words[1:5]
        params = dict(word.split("=", 1) for word in words[6:])
        if "m" in params or "ng" in params and params["ng"] != "1":
            fail(f"{words[0]} already has m or ng; the merge expects single fingers")
        geometry = {key: number(params.pop(key)) for key in GEOMETRY if key in params}
        if d > s:
            d, s = s, d
            geometry = {{"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]: value for key, value in geometry.items()}
        key = (words[5], d, g, s, b, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, "geometry": {k: 0.0 for k in GEOMETRY}, "seen": set()}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        group["seen"].update(geometry)
        for name, value in geometry.items():
            group["geometry"][name] += value

    with open(target, "w") as f:
        for item in out:
            if isinstance(item, str):
                f.write(item + "\n")
                continue
            model, d, g, s, b, params = item
            group = groups[item]
            fields = [group["name"], d, g, s, b, model]
            fields += [f"{k}={group['geometry'][k] / group['count']:.6g}" for k in GEOMETRY if k in group["seen"]]
            fields += [f"{k}={v}" for k, v in params]
            fields.append(f"m={group['count']}")
            f.write(" ".join(fields) + "\n")
    print(f"merge_fingers.py: {devices} MOS devices into {len(groups)}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    main(sys.argv[1], sys.argv[2])
