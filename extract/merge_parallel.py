#!/usr/bin/env python3
"""Write a drawn cell's extracted netlist with its parallel fingers merged.

Generator of build/merged/CELL.spice, which `make layout` writes from Magic's flat extraction
(extract/flat.tcl) and the cell's schematic netlist; the files it writes say so.

A layout draws a wide transistor as fingers, and Magic extracts each finger as a device of its
own. Fingers that share all four terminals (drain and source in either order), the model and
the finger's width and length are one transistor: this script writes them as one device with
m and mult set to the number of fingers. ngspice multiplies the device by m, and the kit's
mismatch terms divide by sqrt(mult), as for the fingers drawn apart. Drain and source areas and
perimeters are summed on each of the two nets and written per finger. Every other device and
every parasitic capacitor is kept as Magic wrote it; a net that only capacitors touch gets a
1e15 ohm resistor to ground, so that ngspice finds an operating point. The subcircuit takes
the cell's name and its schematic's port order, so that the level above can instance it.
"""

import argparse
import re
import sys
from pathlib import Path

DIFFUSION = ("ad", "as", "pd", "ps")
MIM = "cap_mim_m3"
# A resistance to ground for a net that only capacitors touch, far above any in the cell
FLOAT_OHMS = 1e15


class NetlistError(ValueError):
    """An input that this script cannot read as meant."""


def join_lines(text):
    """Lines of a SPICE text with '+' continuations joined and comments and blanks dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def schematic_ports(text, cell):
    """Port names of CELL's subcircuit in a schematic netlist, in their order.

    xschem writes a top-level schematic's subcircuit line as a comment, '**.subckt CELL ...'.
    """
    text = re.sub(r"(?m)^\*\*(\.subckt\s)", r"\1", text)
    for line in join_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1] == cell:
            ports = [t for t in tokens[2:] if "=" not in t]
            if not ports:
                raise NetlistError(f"the schematic's subcircuit {cell} has no ports")
            return ports
    raise NetlistError(f"no subcircuit {cell} in the schematic netlist")


def clean_net(name):
    """A net name that ngspice reads as a plain node: Magic ends generated names with '#'."""
    return name.replace("#", "_")


def parse_transistor(tokens):
    """Terminals, model and parameters of an extracted MOS line X D G S B MODEL k=v ..."""
    if len(tokens) < 6:
        raise NetlistError(f"a transistor line with too few fields: {' '.join(tokens)}")
    name, d, g, s, b, model = tokens[:6]
    if "fet" not in model:
        raise NetlistError(f"{name}: the sixth field is no transistor model: {model}")
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"{name}: a field that is no parameter: {token}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + DIFFUSION:
        if key not in params:
            raise NetlistError(f"{name}: no {key}")
        try:
            float(params[key])
        except ValueError:
            raise NetlistError(f"{name}: {key}={params[key]} is no number") from None
    if "m" in params or "mult" in params:
        raise NetlistError(f"{name}: already multiplied; this script merges single fingers only")
    return name, d, g, s, b, model, params


def merge(lines):
    """Lines of the cell's body with parallel fingers merged, in the order of their first finger."""
    body = []
    groups = {}
    for line in lines:
        tokens = line.split()
        head = tokens[0]
        if head.startswith("."):
            continue
        tokens = [clean_net(t) if "=" not in t else t for t in tokens]
        if head[0] in "xX" and any("fet" in t for t in tokens[1:] if "=" not in t):
            name, d, g, s, b, model, params = parse_transistor(tokens)
            others = tuple(sorted((k, v) for k, v in params.items() if k not in DIFFUSION))
            key = (model, g, b, frozenset((d, s)), others)
            if key not in groups:
                group = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model,
                         "others": others, "count": 0, "sums": dict.fromkeys(DIFFUSION, 0.0)}
                groups[key] = group
                body.append(group)
            group = groups[key]
            group["count"] += 1
            # A finger drawn the other way round brings its drain's diffusion to the group's source
            flipped = d != group["d"]
            for key_d, key_s in (("ad", "as"), ("pd", "ps")):
                drain, source = float(params[key_d]), float(params[key_s])
                if flipped:
                    drain, source = source, drain
                group["sums"][key_d] += drain
                group["sums"][key_s] += source
        else:
            body.append(" ".join(tokens))
    out = []
    for item in body:
        if isinstance(item, str):
            out.append(item)
            continue
        n = item["count"]
        fields = [item["name"], item["d"], item["g"], item["s"], item["b"], item["model"]]
        fields += [f"{k}={item['sums'][k] / n:.6g}" for k in DIFFUSION]
        fields += [f"{k}={v}" for k, v in item["others"]]
        if n > 1:
            fields += [f"m={n}", f"mult={n}"]
        out.append(" ".join(fields))
    return out


def floating_nets(body, ports):
    """Nets that only capacitors touch, such as a piece of metal drawn for shielding or fill:
    ngspice finds no operating point with them, so each gets a resistor to ground."""
    touched, capacitive = set(), set()
    for line in body:
        tokens = line.split()
        nets = [t for t in tokens[1:] if "=" not in t]
        if tokens[0][0] in "cC":
            capacitive.update(nets[:2])
        elif any(MIM in t for t in tokens):
            capacitive.update(nets[:2])
        else:
            touched.update(nets)
    return sorted(capacitive - touched - set(ports))


def merged_netlist(extracted_text, schematic_text, cell):
    """The text of build/merged/CELL.spice."""
    lines = join_lines(extracted_text)
    if not lines:
        raise NetlistError("the extracted netlist is empty")
    body = merge(lines)
    ports = schematic_ports(schematic_text, cell)
    nets = set()
    for line in body:
        tokens = line.split()
        nets.update(t for t in tokens[1:] if "=" not in t)
    missing = [p for p in ports if p not in nets]
    if missing:
        raise NetlistError(f"{cell}: ports with no net in the layout: {' '.join(missing)}")
    body += [f"Rfloat{i} {net} 0 {FLOAT_OHMS:g}" for i, net in enumerate(floating_nets(body, ports))]
    fingers = sum(1 for line in lines if line[0] in "xX" and "fet" in line)
    devices = sum(1 for line in body if line[0] in "xX" and "fet" in line)
    head = [
        f"* {cell}, extracted by Magic, {fingers} transistor fingers merged into {devices} devices",
        "* Generated by extract/merge_parallel.py from extract/flat.tcl's netlist: do not edit",
        f".subckt {cell} {' '.join(ports)}",
    ]
    return "\n".join(head + body + [f".ends {cell}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("extracted", type=Path, help="Magic's flat netlist of the cell")
    parser.add_argument("schematic", type=Path, help="the cell's schematic netlist, for its ports")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    try:
        text = merged_netlist(arguments.extracted.read_text(), arguments.schematic.read_text(),
                              arguments.cell)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    arguments.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
