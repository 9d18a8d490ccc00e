#!/usr/bin/env python3
"""Magic's extraction of a cell, with its gate stripes written as the schematic's devices.

Magic writes every gate stripe of a multi-finger PCell as its own transistor, and each costs a full
PSP evaluation. Stripes in parallel (same gate, bulk, model, length and diffusion nets) are written
back as the schematic's devices on those nets: a device of ng fingers takes ng stripes, with their
widths, diffusion areas and perimeters summed on the net they sit on. Stripes that match no schematic
device, and every other line, the wiring capacitors among them, are copied unchanged.

usage: merge_fingers.py EXTRACTED SCHEMATIC CELL OUTPUT
"""
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
GEOMETRY = ("w", "l", "ng", "m", "ad", "as", "pd", "ps")


def number(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def transistor(line):
    words = line.split("$")[0].split()
    if len(words) < 6 or words[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = words[:6]
    values = dict(word.split("=", 1) for word in words[6:])
    if drain == source:
        raise ValueError(f"{name}: drain and source on one net")
    extra = {key: value for key, value in values.items() if key not in GEOMETRY}
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk, "model": model,
            "l": values["l"], "w": number(values["w"]), "ng": int(values.get("ng", "1")),
            "m": int(values.get("m", "1")), "values": values, "extra": extra, "line": line}


def key(device):
    return (device["gate"], device["bulk"], device["model"], round(number(device["l"]) * 1e9, 3),
            frozenset((device["drain"], device["source"])))


def subckt_lines(text, cell):
    found = re.search(rf"(?ims)^\.subckt\s+{cell}\b.*?^\.ends", text)
    if not found:
        raise ValueError(f"no subckt {cell}")
    return found[0].splitlines()


def schematic_fingers(text, cell):
    """Finger count of each schematic device, by parallel group."""
    groups = {}
    for line in subckt_lines(text, cell):
        found = transistor(line) if line[:1] in ("x", "X") else None
        if found:
            if found["m"] != 1:
                raise ValueError(f"{found['name']}: m is not 1 in the schematic")
            groups.setdefault(key(found), []).append(found["ng"])
    return groups


def merged(stripes):
    first = stripes[0]
    drain, source = first["drain"], first["source"]
    area = {drain: 0.0, source: 0.0}
    perimeter = {drain: 0.0, source: 0.0}
    for stripe in stripes:
        if "ng" in stripe["values"] or "m" in stripe["values"]:
            raise ValueError(f"{stripe['name']}: an extracted stripe with ng or m set")
        area[stripe["drain"]] += number(stripe["values"]["ad"])
        area[stripe["source"]] += number(stripe["values"]["as"])
        perimeter[stripe["drain"]] += number(stripe["values"]["pd"])
        perimeter[stripe["source"]] += number(stripe["values"]["ps"])
    extra = " ".join(f"{name}={value}" for name, value in first["extra"].items())
    width = sum(stripe["w"] for stripe in stripes)
    return (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
            f"w={width * 1e6:.6g}u l={first['l']} ng={len(stripes)} "
            f"ad={area[drain] * 1e12:.6g}p as={area[source] * 1e12:.6g}p "
            f"pd={perimeter[drain] * 1e6:.6g}u ps={perimeter[source] * 1e6:.6g}u {extra}").rstrip()


def merge(extracted, fingers):
    lines = extracted.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ValueError("continuation lines are not expected in Magic's extraction")
    out, groups = [], {}
    for line in lines:
        found = transistor(line) if line[:1] in ("x", "X") else None
        if found is None:
            if line.lower().startswith(".ends"):
                out.extend(written(groups, fingers))
                groups = {}
            out.append(line)
            continue
        groups.setdefault(key(found), []).append(found)
    if groups:
        raise ValueError("a transistor stands after the last .ends")
    return "\n".join(out) + "\n"


def written(groups, fingers):
    # a group that does not match the schematic stays as Magic wrote it, for LVS to report
    lines = []
    for group, stripes in groups.items():
        counts = fingers.get(group, [])
        if sum(counts) != len(stripes):
            print(f"merge_fingers: {stripes[0]['name']} and {len(stripes) - 1} more stripes match no schematic "
                  f"device, left unmerged", file=sys.stderr)
            lines.extend(stripe["line"] for stripe in stripes)
            continue
        start = 0
        for count in counts:
            lines.append(merged(stripes[start:start + count]))
            start += count
    return lines


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: " + __doc__.split("usage: ")[1].strip())
    extracted, schematic, cell, target = sys.argv[1], sys.argv[2], sys.argv[3], Path(sys.argv[4])
    text = Path(extracted).read_text()
    if "extracted by Magic" not in text.splitlines()[0]:
        raise SystemExit(f"{extracted} is not a netlist that Magic extracted")
    fingers = schematic_fingers(Path(schematic).read_text(), cell)
    body = text.split("\n", 1)[1]
    target.write_text(f"* {cell}, extracted by Magic, stripes merged by layout/merge_fingers.py\n"
                      + merge(body, fingers))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        raise SystemExit(f"merge_fingers: {error}")
