# =============================================================================
# reduce.py  parallel MOS fingers of an extraction as one device
# =============================================================================
"""Magic lists every finger of a drawn transistor as its own device, so the
extracted stage holds 393 MOS devices where 239 distinct ones are wired. This
joins devices of one model, size and terminal set into one with m, which
scales currents, charges and the kit's mismatch sigma (1/sqrt(m w l)) as the
fingers do. Diffusion areas and perimeters are summed on each net and given
per finger. Every other line, and so every node and capacitor, is kept."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_\w+mos)\s+(.*)$")


def parameters(text):
    values = dict(item.split("=", 1) for item in text.split())
    if "m" in values or "ng" in values:
        raise ValueError(f"device with m or ng already set: {text}")
    return values


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def reduce(lines):
    groups = {}
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        size = (values["w"], values["l"], values.get("pre_layout", "1"))
        key = (model, gate, bulk, tuple(sorted((drain, source))), size)
        if key not in groups:
            groups[key] = []
            kept.append(key)
        groups[key].append((name, drain, source, values, line))

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, _, (w, l, pre_layout) = item
        fingers = groups[item]
        if len(fingers) == 1:
            out.append(fingers[0][4])
            continue
        name, net_a, net_b = fingers[0][:3]
        sums = {net_a: [0.0, 0.0], net_b: [0.0, 0.0]}
        for _, drain, source, values, _ in fingers:
            sums[drain][0] += value(values["ad"])
            sums[drain][1] += value(values["pd"])
            sums[source][0] += value(values["as"])
            sums[source][1] += value(values["ps"])
        count = len(fingers)
        area_d, perim_d = (total / count for total in sums[net_a])
        area_s, perim_s = (total / count for total in sums[net_b])
        if net_a == net_b:
            area_d = area_s = 0.5 * sums[net_a][0] / count
            perim_d = perim_s = 0.5 * sums[net_a][1] / count
        out.append(f"{name} {net_a} {gate} {net_b} {bulk} {model} ad={area_d:.6g} pd={perim_d:.6g} "
                   f"as={area_s:.6g} ps={perim_s:.6g} w={w} l={l} m={count} pre_layout={pre_layout}")
    return out, sum(len(fingers) for fingers in groups.values()), len(groups)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice", file=sys.stderr)
        return 2
    source, target = (Path(name) for name in argv)
    lines = source.read_text().splitlines()
    if any(line.startswith("+") for line in lines):
        print(f"{source}: continuation lines are not read", file=sys.stderr)
        return 1
    try:
        reduced, before, after = reduce(lines)
    except (ValueError, KeyError) as error:
        print(f"{source}: {error}", file=sys.stderr)
        return 1
    header = f"* reduced by layout/reduce.py from {source.name}: {before} MOS fingers as {after} devices"
    target.write_text("\n".join([header] + reduced) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
