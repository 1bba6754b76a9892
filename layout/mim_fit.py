# MIM extraction fit

import argparse
import glob
import os
import re
import sys

import numpy as np

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
CORNERS = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]?)"


class InputError(Exception):
    pass


def number(text, where):
    """Read a SPICE number with an optional scale letter."""
    match = re.fullmatch(NUMBER + r"[a-zA-Z]*", text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise InputError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_params(path, names):
    """Find 'name = value' entries of a model file."""
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    found = {}
    for line in open(path):
        for name, value in re.findall(r"\b(\w+)\s*=\s*(\S+)", line.split(";")[0]):
            if name in names and name not in found:
                found[name] = number(value.strip("'{}"), path)
    missing = [name for name in names if name not in found]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    return found


def read_card(pdk_root, corner="typical"):
    """Gather the MIM card's area and perimeter terms and its width bias for one corner."""
    base = os.path.join(pdk_root, "sky130A", "libs.tech", "ngspice")
    card = read_params(os.path.join(base, "r+c", CORNERS[corner] + "__lin.spice"), ["camimc", "cpmimc"])
    card.update(read_params(os.path.join(base, "r+c", CORNERS[corner] + ".spice"), ["tol_m3"]))
    card.update(read_params(os.path.join(base, "sky130_fd_pr__model__r+c.model.spice"), ["m3_dw"]))
    return card


def effective(card, w, l):
    """Give the card's plate sides in um for drawn sides in um."""
    bias = (card["m3_dw"] + card["tol_m3"]) * 1e6
    return w + bias, l + bias


def card_value(card, w, l):
    """Give the card's capacitance in F."""
    wc, lc = effective(card, w, l)
    return card["camimc"] * wc * lc + card["cpmimc"] * 2 * (wc + lc)


def read_tech_rates(path):
    """Find Magic's metal4-to-metal3 overlap and fringe rates, in aF/um2 and aF/um."""
    rates = {}
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    for line in open(path):
        fields = line.split()
        if fields[:1] == ["defaultoverlap"] and fields[1:5] == ["allm4", "metal4", "allm3", "metal3"]:
            rates.setdefault("overlap", float(fields[5]))
        if fields[:1] == ["defaultsideoverlap"] and fields[1:5] == ["allm4", "metal4", "allm3", "metal3"]:
            rates.setdefault("fringe", float(fields[5]))
    if len(rates) < 2:
        raise InputError(f"{path}: no metal4-to-metal3 rates")
    return rates


def read_netlist(path):
    """Read one extracted MIM cell: its name, plate sides, plate nets and the wiring across them."""
    cell = None
    devices = []
    across = 0.0
    lines = open(path).read().splitlines()
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        where = f"{path}:{number_}"
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and len(fields) >= 2:
            cell = fields[1]
        elif fields[0][0] in "Xx" and DEVICE in fields:
            index = fields.index(DEVICE)
            if index != 3:
                raise InputError(f"{where}: the MIM device does not have two nets")
            sides = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sides or "l" not in sides:
                raise InputError(f"{where}: the MIM device has no w or l")
            devices.append((number(sides["w"], where), number(sides["l"], where), fields[1], fields[2]))
    if cell is None:
        raise InputError(f"{path}: no .subckt line")
    if len(devices) != 1:
        raise InputError(f"{path}: {len(devices)} MIM devices, expected one")
    w, l, top, bottom = devices[0]
    for number_, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise InputError(f"{path}:{number_}: a capacitor without a value")
        if {fields[1], fields[2]} == {top, bottom}:
            across += number(fields[3], f"{path}:{number_}")
    match = re.search(r"_([0-9p.]+)_([0-9p.]+)_(\d+)$", cell)
    if not match:
        raise InputError(f"{path}: the cell name {cell} does not end in its sides and contact cover")
    named = [float(side.replace("p", ".")) for side in match.group(1, 2)]
    if abs(named[0] - w) > 1e-6 or abs(named[1] - l) > 1e-6:
        raise InputError(f"{path}: the cell name {cell} does not match the device's w={w:g} l={l:g}")
    return {"cell": cell, "w": w, "l": l, "cover": int(match.group(3)), "across": across}


def read_groups(path):
    """Group the MIM devices of an extracted cell by their plate nets, with the wiring across each group."""
    groups = {}
    caps = {}
    for number_, line in enumerate(open(path), 1):
        fields = line.split()
        where = f"{path}:{number_}"
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Xx" and DEVICE in fields:
            if fields.index(DEVICE) != 3:
                raise InputError(f"{where}: the MIM device does not have two nets")
            sides = dict(field.lower().split("=", 1) for field in fields[4:] if "=" in field)
            if "w" not in sides or "l" not in sides:
                raise InputError(f"{where}: the MIM device has no w or l")
            if fields[1] != fields[2]:
                size = (number(sides["w"], where), number(sides["l"], where))
                groups.setdefault((fields[1], fields[2]), []).append(size)
        elif fields[0][0] in "Cc":
            if len(fields) < 4:
                raise InputError(f"{where}: a capacitor without a value")
            pair = frozenset(fields[1:3])
            caps[pair] = caps.get(pair, 0.0) + number(fields[3], where)
    if not groups:
        raise InputError(f"{path}: no MIM devices with two different plate nets")
    return [(top, bottom, sizes, caps.get(frozenset((top, bottom)), 0.0)) for (top, bottom), sizes in groups.items()]


def report_cell(path, card):
    """List each capacitor of a drawn cell with the card's value and the wiring across its plates."""
    print(f"mim_fit: reading the cell {path}", file=sys.stderr)
    groups = read_groups(path)
    print("| Top plate | Bottom plate | Units | Card (fF) | Across the plates (fF) | Share |")
    print("|---|---|---|---|---|---|")
    for top, bottom, sizes, across in sorted(groups, key=lambda group: (-len(group[2]), group[0])):
        device = sum(card_value(card, w, l) for w, l in sizes) * 1e15
        kinds = sorted(set(sizes))
        units = ", ".join(f"{sizes.count(kind)} x {kind[0]:g} by {kind[1]:g} um" for kind in kinds)
        print(f"| {top} | {bottom} | {units} | {device:.2f} | {across * 1e15:.3f} | {across * 1e15 / device:.2%} |")


def fixed(value, digits):
    """Format a number without a sign on zero."""
    text = f"{value:.{digits}f}"
    return text.lstrip("-") if float(text) == 0 else text


def fit(rows, card, key):
    """Fit a capacitance against the card's plate area and perimeter with a constant."""
    matrix = []
    for row in rows:
        wc, lc = effective(card, row["w"], row["l"])
        matrix.append([wc * lc, 2 * (wc + lc), 1.0])
    matrix = np.array(matrix)
    values = np.array([row[key] for row in rows])
    if np.linalg.matrix_rank(matrix) < 3:
        raise InputError("the cells with full contact cover need at least three different sizes")
    terms, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    worst = float(np.max(np.abs(matrix @ terms - values)))
    return terms, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit extracted MIM units against the kit's MIM card")
    parser.add_argument("folder", nargs="?", default="build/mim/ext")
    parser.add_argument("--corner", choices=sorted(CORNERS), default="typical")
    parser.add_argument("--pdk", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--cell", help="list the capacitors of one extracted cell instead of fitting units")
    args = parser.parse_args(argv)

    # List a drawn cell's capacitors
    if args.cell:
        try:
            report_cell(args.cell, read_card(args.pdk, args.corner))
        except (InputError, OSError) as error:
            print(f"mim_fit: {error}", file=sys.stderr)
            return 2
        return 0

    try:
        # Read the card, the tech file's rates and every extracted cell
        print(f"mim_fit: reading the MIM card at {args.corner} under {args.pdk}", file=sys.stderr)
        card = read_card(args.pdk, args.corner)
        rates = read_tech_rates(os.path.join(args.pdk, "sky130A", "libs.tech", "magic", "sky130A.tech"))
        paths = sorted(glob.glob(os.path.join(args.folder, "*.spice")))
        if not paths:
            raise InputError(f"{args.folder}: no extracted netlists")
        print(f"mim_fit: reading {len(paths)} netlists in {args.folder}", file=sys.stderr)
        rows = [read_netlist(path) for path in paths]
        for row in rows:
            row["device"] = card_value(card, row["w"], row["l"]) * 1e15
            row["across"] *= 1e15
            row["total"] = row["device"] + row["across"]
        full = [row for row in rows if row["cover"] == 100]
        total_terms, total_worst = fit(full, card, "total")
        across_terms, across_worst = fit(full, card, "across")
    except (InputError, OSError) as error:
        print(f"mim_fit: {error}", file=sys.stderr)
        return 2

    # List every cell
    print("| Cell | W (um) | L (um) | Contact cover (%) | Card (fF) | Across the plates (fF) | Share |")
    print("|---|---|---|---|---|---|---|")
    for row in sorted(rows, key=lambda row: (-row["cover"], row["w"] * row["l"], row["w"])):
        print(f"| {row['cell']} | {row['w']:g} | {row['l']:g} | {row['cover']} | {row['device']:.2f} "
              f"| {row['across']:.3f} | {row['across'] / row['device']:.2%} |")

    # Compare the fitted terms with the card's
    area_card = card["camimc"] * 1e15
    perimeter_card = card["cpmimc"] * 1e15
    print()
    print(f"Fit over {len(full)} cells with full contact cover, against the card's plate area and perimeter")
    print("| Term | Card | Fitted total | Fitted across the plates | Magic's metal4-to-metal3 rate |")
    print("|---|---|---|---|---|")
    print(f"| Area (fF/um2) | {area_card:.4f} | {fixed(total_terms[0], 4)} | {fixed(across_terms[0], 4)} "
          f"| {rates['overlap'] / 1000:.4f} |")
    print(f"| Perimeter (fF/um) | {perimeter_card:.4f} | {fixed(total_terms[1], 4)} | {fixed(across_terms[1], 4)} "
          f"| {rates['fringe'] / 1000:.4f} |")
    print(f"| Constant (fF) | 0 | {fixed(total_terms[2], 3)} | {fixed(across_terms[2], 3)} | |")
    print(f"Largest residual {max(total_worst, across_worst):.3f} fF")
    print(f"Area term {total_terms[0] / area_card - 1:+.2%} and perimeter term "
          f"{total_terms[1] / perimeter_card - 1:+.1%} against the card")
    return 0


if __name__ == "__main__":
    sys.exit(main())
