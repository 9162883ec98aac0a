# Count the violations in a KLayout report database (.lyrdb) written by the
# kit's DRC deck. Run as: klayout -b -r count_lyrdb.py -rd report=X.lyrdb [-rd expect=RULE]
# Fails (exit 1) on any violation, and on a report with zero rule categories:
# the deck checks nothing unless its rule groups were switched on.
# With expect=RULE it inverts: it passes only if RULE is among the violations.
import sys
import pya

report = globals().get("report") or ""
expect = globals().get("expect") or ""
if not report:
    print("count_lyrdb: give -rd report=FILE.lyrdb")
    sys.exit(2)

db = pya.ReportDatabase("")
db.load(report)

counts = {}
ncat = 0
for cat in db.each_category():
    ncat += 1
    n = cat.num_items()
    if n:
        counts[cat.name()] = n
total = sum(counts.values())

print(f"{report}: {ncat} rule categories ran, {total} violations")
for name, n in sorted(counts.items()):
    desc = db.category_by_path(name).description if db.category_by_path(name) else ""
    print(f"  {n:5d}  {desc or name}")

if ncat == 0:
    print("FAIL: zero rule categories ran (rule groups not switched on?)")
    sys.exit(1)
if expect:
    if expect in counts:
        print(f"expected violation of {expect} found ({counts[expect]})")
        sys.exit(0)
    print(f"FAIL: expected a violation of {expect}, found {sorted(counts) or 'none'}")
    sys.exit(1)
sys.exit(1 if total else 0)
