#!/usr/bin/env python3
"""Turn Magic's raw R+C (or, with PEX=c, C-only) extraction into the cell's post-layout netlist.

    finish.py CELL RAW.spice REFERENCE.spice OUT.spice CAPS.txt

- The flattened cell (CELL_flat) is renamed CELL and its pins are put in the
  order of the reference (schematic) .subckt CELL, so a bench can swap one for
  the other. The pin sets must be equal (case-insensitive) or nothing is written.
- CAPS.txt lists, per pin net, the extracted wire capacitance: the sum of every
  capacitor with one terminal on the net (the net or its resistor nodes NET.tN,
  NET.nN) and the other elsewhere. Device junction capacitance is not in it:
  the transistor models add that from AD/AS/PD/PS. After the pins it lists,
  the same way, every internal net the layout labels as a bus bit (NAME[N],
  no hierarchy: a block's bl[c], br[c], wl[r]), marked `internal`; the column
  bench's wire figure (spec/column_wire.toml) is checked against them.
- With PEX=c (no resistors), every capacitor to vss and every coupling
  capacitor under LUMP_FF between two signal nets goes to vss at both ends,
  one capacitor per net: each net keeps its total, and the simulator's matrix
  loses most of its coupling entries (8x8 macro: 6001 capacitors to 2177, a
  transient 30.5 s to 20.0 s, clk->dout 2.9931 to 2.9965 ns).
"""
import os
import re
import sys
from collections import defaultdict
from pathlib import Path


def die(msg):
    print(f"finish.py: {msg}", file=sys.stderr)
    sys.exit(1)


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def subckt_pins(lines, name):
    for line in lines:
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1].lower() == name.lower():
            return f[2:]
    return None


def fold(line, width=100):
    """Re-wrap a long line with '+' continuations."""
    words, out, cur = line.split(), [], ""
    for w in words:
        if cur and len(cur) + 1 + len(w) > width:
            out.append(cur)
            cur = "+ " + w
        else:
            cur = f"{cur} {w}" if cur else w
    out.append(cur)
    return "\n".join(out)


LUMP_FF = 0.1
BUS_BIT = re.compile(r"[a-z_][a-z0-9_]*\[\d+\]")


def main():
    if len(sys.argv) != 6:
        die("usage: finish.py CELL RAW.spice REFERENCE.spice OUT.spice CAPS.txt")
    cell, raw, ref, out, caps_out = sys.argv[1], *map(Path, sys.argv[2:])
    raw_lines = logical_lines(raw.read_text())
    ref_pins = subckt_pins(logical_lines(ref.read_text()), cell)
    if ref_pins is None:
        die(f"{ref}: no .subckt {cell}")
    flat = f"{cell}_flat"
    lay_pins = subckt_pins(raw_lines, flat)
    if lay_pins is None:
        die(f"{raw}: no .subckt {flat}")
    by_lower = {p.lower(): p for p in lay_pins}
    if sorted(by_lower) != sorted(p.lower() for p in ref_pins) or len(by_lower) != len(lay_pins):
        die(f"pins differ: extracted {lay_pins} vs schematic {ref_pins}")

    lump = os.environ.get("PEX") == "c"
    body, n_dev, n_res, n_cap = [], 0, 0, 0
    caps = defaultdict(float)
    to_ground = defaultdict(float)  # net -> lumped capacitance to vss, fF
    pin_of = {}  # extracted node -> pin (lower case) it belongs to
    for line in raw_lines:
        f = line.split()
        if not f:
            continue
        head = f[0].lower()
        if head == ".subckt":
            body.append(fold(f".subckt {cell} " + " ".join(by_lower[p.lower()] for p in ref_pins)))
            continue
        if head == ".ends":
            body.extend(f"Clump{k} {n} vss {c:.6g}f" for k, (n, c) in enumerate(to_ground.items()))
            body.append(f".ends {cell}")
            continue
        if head.startswith("x"):
            n_dev += 1
        elif head.startswith("r"):
            n_res += 1
        elif head.startswith("c"):
            n_cap += 1
            a, b, val = f[1], f[2], f[3]
            if val in ("0", "-0"):
                continue  # Magic writes a coupling cap below its print precision as 0 (or -0), no unit; it carries nothing
            m = re.fullmatch(r"([0-9.eE+-]+)([afpn])", val)
            if not m:
                die(f"capacitor value without a unit suffix (a/f/p/n): {line}")
            fF = float(m.group(1)) * {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}[m.group(2)]
            na, nb = (pin_of.setdefault(n, re.sub(r"\.[tn]\d+$", "", n).lower()) for n in (a, b))
            if na != nb:
                caps[na] += fF
                caps[nb] += fF
            if lump and "vdd" not in (a, b):
                if "vss" in (a, b):
                    to_ground[b if a == "vss" else a] += fF
                    continue
                if fF < LUMP_FF:
                    to_ground[a] += fF
                    to_ground[b] += fF
                    continue
        body.append(fold(line))
    if n_dev == 0:
        die(f"{raw}: no devices extracted")

    out.write_text(f"* {cell} post-layout (Magic {'C-only' if os.environ.get('PEX') == 'c' else 'R+C'} extraction, pins in schematic order)\n"
                   + "\n".join(body) + "\n")
    with open(caps_out, "w") as fh:
        fh.write(f"# {cell}: extracted wire capacitance per pin net, fF "
                 f"({n_dev} devices, {n_res} resistors, {n_cap} capacitors)\n")
        for p in ref_pins:
            fh.write(f"{p} {caps[p.lower()]:.4f}\n")
        pins = {p.lower() for p in ref_pins}
        internal = [n for n in caps if n not in pins and BUS_BIT.fullmatch(n)]
        for n in sorted(internal, key=lambda n: (n.split("[")[0], int(n.split("[")[1][:-1]))):
            fh.write(f"{n} {caps[n]:.4f} internal\n")
    print(f"finish.py: {out}: .subckt {cell} {' '.join(ref_pins)}; "
          f"{n_dev} devices, {n_res} R, {n_cap} C")


if __name__ == "__main__":
    main()
