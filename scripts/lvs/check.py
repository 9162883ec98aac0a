#!/usr/bin/env python3
"""Verdict on a netgen LVS report: pass only on a unique match of the top cell,
pins matched, no property errors and no black box other than kit primitives.

    check.py CELL REPORT.out LAYOUT.spice REFERENCE.spice
    (REPORT.json is written beside REPORT.out by `netgen -json`)

Prints one line `LVS CELL: PASS` or `LVS CELL: FAIL reasons=a,b` followed by
the evidence, and exits 0 on pass, 1 on fail, 2 when the report is unusable.
Reasons (stable tokens the fault tests match on):
  nets        netlists do not match (topology: shorts, opens, missing devices)
  nonunique   matched, but not uniquely (unresolved symmetries)
  properties  a device property differs beyond the kit tolerance (W, L)
  pins        the top cell's pin lists differ, or the layout has no pins
  blackbox    a cell other than a sky130_fd_pr__ primitive was a black box
netgen prints "Circuits match uniquely." even when W differs, so the property
sections are read separately. A cell with no devices on either side (the well
tap: only wires and taps) is not compared by netgen; it passes only when both
netlists are empty of devices and the pin sets are equal (its connectivity is
checked where it is tiled, e.g. in the 2x2 block).
"""
import json
import re
import sys
from pathlib import Path


def fail_usage(msg):
    print(f"check.py: {msg}", file=sys.stderr)
    sys.exit(2)


def subckt(path, cell):
    """(pins, device count) of .subckt CELL in a SPICE file, '+' lines joined."""
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    pins, devices, inside = None, 0, False
    for line in lines:
        f = line.split()
        if not f:
            continue
        if f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == cell.lower():
            pins, inside = [p.lower() for p in f[2:]], True
        elif inside and f[0].lower() == ".ends":
            break
        elif inside and f[0][0].lower() in "xmrcdq":
            devices += 1
    if pins is None:
        fail_usage(f"{path}: no .subckt {cell}")
    return pins, devices


def deviceless(cell, lay_spice, ref_spice):
    (lay, nl), (ref, nr) = subckt(lay_spice, cell), subckt(ref_spice, cell)
    if nl or nr:
        return False
    if sorted(lay) == sorted(ref) and len(set(lay)) == len(lay):
        print(f"LVS {cell}: PASS (no devices in layout or reference; {len(lay)} pins matched: {' '.join(lay)})")
        sys.exit(0)
    print(f"LVS {cell}: FAIL reasons=pins")
    print(f"  pins layout={lay} reference={ref} (no devices on either side)")
    sys.exit(1)


def main():
    if len(sys.argv) != 5:
        fail_usage("usage: check.py CELL REPORT.out LAYOUT.spice REFERENCE.spice")
    cell, report = sys.argv[1], Path(sys.argv[2])
    js = report.with_suffix(".json")
    if not report.is_file() or not js.is_file():
        fail_usage(f"missing netgen report {report} or {js}")
    text = report.read_text()
    data = json.loads(js.read_text())

    reasons, evidence = [], []

    finals = re.findall(r"^Final result: (.*)$", text, re.M)
    if not finals:
        fail_usage(f"{report}: no 'Final result' line (netgen did not finish)")
    final = finals[-1].strip()
    if "has no elements" in final:
        deviceless(cell, sys.argv[3], sys.argv[4])
    if re.search(r"^Netlists do not match", text, re.M) or "do not match" in final:
        reasons.append("nets")
    if "pin matching" in final:
        reasons.append("pins")
    if re.search(r"match(es)? correctly|symmetr", final):
        reasons.append("nonunique")
    if final != "Circuits match uniquely.":
        if not reasons:
            reasons.append("nets")  # an outcome this checker does not know: never a pass
        evidence.append(f"final result: {final}")
        evidence += [l.strip() for l in text.splitlines() if l.startswith("Number of ")]
        for key in ("badnets", "badelements"):
            groups = [g for c in data for g in c.get(key, [])]
            if groups:
                evidence.append(f"{key}: {len(groups)} group(s); first: {json.dumps(groups[0])[:300]}")

    prop_lines = [l for l in text.splitlines()
                  if re.search(r"property errors|delta=.*cutoff=", l, re.I)]
    json_props = [c.get("properties") for c in data if c.get("properties")]
    if prop_lines or json_props:
        reasons.append("properties")
        evidence += [l.strip() for l in prop_lines]
        # The device pairs and values behind each property error.
        for m in re.finditer(r"^(\S+:\S+ vs\. \S+:\S+):\n((?: .*\n)+)", text, re.M):
            evidence.append(m.group(1) + " " + " ".join(m.group(2).split()))

    top = next((c for c in data if c.get("name") and c["name"][0].lower() == cell.lower()), None)
    if top is None:
        reasons.append("pins")
        evidence.append(f"no comparison of top cell {cell} in {js.name}")
    else:
        lay, ref = ([p.lower() for p in side] for side in top.get("pins", [[], []]))
        if not lay:
            reasons.append("pins")
            evidence.append("layout top cell has no pins (labels not on the pin purpose?)")
        elif sorted(lay) != sorted(ref) or any("no matching pin" in p for p in lay + ref):
            reasons.append("pins")
            evidence.append(f"pins layout={lay} reference={ref}")
    if re.search(r"no matching pin|with port errors|\*\*Mismatch\*\*", text, re.I):
        if "pins" not in reasons:
            reasons.append("pins")
        evidence += [l.strip() for l in text.splitlines() if re.search(r"no matching pin|port errors|Mismatch", l)][:10]

    for a, b in re.findall(r"Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes", text):
        if not (a.startswith("sky130_fd_pr__") and b.startswith("sky130_fd_pr__")):
            reasons.append("blackbox")
            evidence.append(f"black box: {a} / {b}")

    reasons = sorted(set(reasons))
    if reasons:
        print(f"LVS {cell}: FAIL reasons={','.join(reasons)}")
        for e in evidence:
            print(f"  {e}")
        sys.exit(1)
    print(f"LVS {cell}: PASS (unique match, {len(top['pins'][0])} pins matched, no property errors)")


if __name__ == "__main__":
    main()
