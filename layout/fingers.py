"""Magic's netlist of the drawn pumps with each device's fingers merged into one instance.

Magic extracts every gate finger of the kit's PCells as a transistor of its own, which makes
the loop benches' decks about eight times larger in MOS instances. Fingers that share drain,
gate, source, bulk, model and length are merged here into one instance with the summed width,
junction areas and perimeters and ng set to their count. Every wiring capacitor and every
other device is kept as extracted.

usage: python3 layout/fingers.py EXTRACTED MERGED
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse(line):
    fields = line.split()
    name, nodes, model = fields[0], fields[1:5], fields[5]
    params = dict(field.split("=", 1) for field in fields[6:])
    return name, nodes, model, params


def merge(lines):
    """The subcircuit's lines with parallel fingers merged, in the order first met."""
    groups = {}
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parse(line)
        if "ng" in params or "m" in params:
            raise ValueError(f"{name}: a finger with ng or m is not expected from Magic")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model, params["l"], params.get("pre_layout"))
        if key not in groups:
            groups[key] = dict(name=name, nodes=(drain, gate, source, bulk), model=model,
                               params=params, fingers=0, sums=dict.fromkeys(SUMMED, 0.0))
            out.append(key)
        group = groups[key]
        group["fingers"] += 1
        # a finger drawn the other way round swaps its drain and source junctions
        same = (drain, source) == (group["nodes"][0], group["nodes"][2])
        for field in SUMMED:
            own = {"as": "as" if same else "ad", "ad": "ad" if same else "as",
                   "ps": "ps" if same else "pd", "pd": "pd" if same else "ps"}.get(field, field)
            group["sums"][field] += value(params[own])

    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        sums = group["sums"]
        extra = "".join(f" {k}={v}" for k, v in group["params"].items()
                        if k not in SUMMED and k != "l")
        text.append(
            f"{group['name']} {' '.join(group['nodes'])} {group['model']} "
            f"w={sums['w'] * 1e6:.4g}u l={group['params']['l']} ng={group['fingers']} "
            f"as={sums['as'] * 1e12:.5g}p ad={sums['ad'] * 1e12:.5g}p "
            f"ps={sums['ps'] * 1e6:.5g}u pd={sums['pd'] * 1e6:.5g}u{extra}")
    return text


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.startswith(".subckt pumps") for line in lines):
        print(f"{source}: no pumps subcircuit", file=sys.stderr)
        return 1
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("* pumps, extracted by Magic, fingers merged by layout/fingers.py\n"
                      + "\n".join(merged) + "\n")
    before = sum(1 for line in lines if any(f" {m} " in line for m in MOS))
    after = sum(1 for line in merged if any(f" {m} " in line for m in MOS))
    print(f"{before} fingers into {after} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
