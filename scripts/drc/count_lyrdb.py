# Count the violations in a KLayout report database (.lyrdb) written by the
# kit's DRC deck. Run as:
#   klayout -b -r count_lyrdb.py -rd report=X.lyrdb [-rd floating_met=1] [-rd expect=RULE]
# Fails (exit 1) on any violation, and on a report with zero rule categories:
# the deck checks nothing unless its rule groups were switched on. With
# floating_met=1 it also fails unless the deck's floating-metal checks
# (m1.x .. m5.x, run only with -rd floating_met=1 and beol=1) are in the report.
# With expect=RULE it inverts: it passes only if RULE is among the violations.
import sys
import pya

report = globals().get("report") or ""
expect = globals().get("expect") or ""
floating_met = globals().get("floating_met") == "1"
FLOATING_RULES = ["m1.x", "m2.x", "m3.x", "m4.x", "m5.x"]
if not report:
    print("count_lyrdb: give -rd report=FILE.lyrdb")
    sys.exit(2)

db = pya.ReportDatabase("")
db.load(report)

names = set()
counts = {}
descs = {}
for cat in db.each_category():
    names.add(cat.name())
    n = cat.num_items()
    if n:
        counts[cat.name()] = n
        descs[cat.name()] = cat.description
total = sum(counts.values())

print(f"{report}: {len(names)} rule categories ran, {total} violations")
for name, n in sorted(counts.items()):
    # The deck's descriptions mostly begin with the rule name; the floating ones do not.
    desc = descs[name] or name
    print(f"  {n:5d}  {desc if desc.startswith(name) else f'{name} : {desc}'}")

if not names:
    print("FAIL: zero rule categories ran (rule groups not switched on?)")
    sys.exit(1)
missing = [r for r in FLOATING_RULES if r not in names]
if floating_met and missing:
    print(f"FAIL: the floating-metal group did not run (no {', '.join(missing)} category)")
    sys.exit(1)
if expect:
    if expect in counts:
        print(f"expected violation of {expect} found ({counts[expect]})")
        sys.exit(0)
    print(f"FAIL: expected a violation of {expect}, found {sorted(counts) or 'none'}")
    sys.exit(1)
sys.exit(1 if total else 0)
