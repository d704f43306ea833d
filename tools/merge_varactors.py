#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

DEVICE = "sky130_fd_pr__cap_var_lvt"
MODEL = Path("sky130A/libs.ref/sky130_fd_pr/spice") / f"{DEVICE}.model.spice"
HEADER = "* {cell}, extracted by Magic, with parallel {device} units merged by tools/merge_varactors.py"

# Each kit varactor is a charge expression and a bias-dependent gate resistance, and the 60
# in Magic's netlist of the core took most of the receiver's transient time. Units that share
# all three nets become one instance with m, which ngspice applies to every element inside
# the kit's subcircuit. The units of a bank then share one mismatch draw.


class MergeError(Exception):
    pass


def kit_model(pdk_root):
    """Check that the kit's varactor subcircuit exists and has no multiplier of its own named m."""
    path = Path(pdk_root) / MODEL
    if not path.is_file():
        raise MergeError(f"{path}: no such file")
    subckt = re.search(rf"(?im)^\.subckt\s+{DEVICE}\s+c0\s+c1\s+b\b(.*)$", path.read_text())
    if not subckt:
        raise MergeError(f"{path}: no .subckt {DEVICE} c0 c1 b")
    if re.search(r"(?i)\bm\s*=", subckt.group(1)):
        raise MergeError(f"{path}: the subcircuit has a parameter m of its own")


def merge(text, cell):
    """Return the netlist with the varactors of `cell` merged, and the counts before and after."""
    # Magic writes no continuation lines, and a varactor's parameters could hide on one.
    continued = re.search(r"(?m)^\+.*$", text)
    if continued:
        raise MergeError(f"a continuation line: {continued.group(0)}")
    out, groups = [], {}
    inside, seen_cell, before = False, False, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            seen_cell = seen_cell or inside
        if inside and words and words[0].lower() == ".ends":
            out += _merged_lines(groups)
            inside = False
        if inside and DEVICE in words:
            if len(words) < 6 or words.index(DEVICE) != 4:
                raise MergeError(f"unparsed varactor line: {line}")
            name, c0, c1, b = words[:4]
            params = {}
            for word in words[5:]:
                key, equals, value = word.partition("=")
                if not equals:
                    raise MergeError(f"unparsed parameter {word!r} in: {line}")
                params[key.lower()] = value
            if set(params) != {"w", "l"}:
                raise MergeError(f"a varactor with parameters other than w and l: {line}")
            groups.setdefault((c0, c1, b, params["w"], params["l"]), []).append(name)
            before += 1
            continue
        out.append(line)
    if not seen_cell:
        raise MergeError(f"no .subckt {cell}")
    if before == 0:
        raise MergeError(f"no {DEVICE} in {cell}")
    return "\n".join(out) + "\n", before, len(groups)


def _merged_lines(groups):
    return [f"{names[0]} {c0} {c1} {b} {DEVICE} w={w} l={l} m={len(names)}"
            for (c0, c1, b, w, l), names in groups.items()]


def main():
    parser = argparse.ArgumentParser(description="Merge the parallel varactors of an extracted cell.")
    parser.add_argument("netlist", type=Path, help="Magic's netlist, from signoff extract")
    parser.add_argument("output", type=Path)
    parser.add_argument("--cell", default="qvco_core")
    args = parser.parse_args()
    try:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise MergeError("PDK_ROOT is not set")
        if not args.netlist.is_file():
            raise MergeError(f"{args.netlist}: no such file")
        kit_model(pdk_root)
        text, before, after = merge(args.netlist.read_text(), args.cell)
    except MergeError as error:
        sys.exit(f"merge_varactors: {error}")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(HEADER.format(cell=args.cell, device=DEVICE) + "\n" + text)
    print(f"{args.output}: {before} {DEVICE} instances of {args.cell} merged into {after}")


if __name__ == "__main__":
    main()
