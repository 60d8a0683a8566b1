"""Judges a run of the kit's antenna deck (make antenna), which signoff does not run: passes only if
the deck ran to its last rule (Ant.i), its report declares the Ant rules, and it holds no item.
    python3 layout/antenna_check.py build/antenna
"""
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

folder = Path(sys.argv[1])
log, report = folder / "run.log", folder / "antenna.lyrdb"
if not log.exists() or "Executing rule Ant.i" not in log.read_text():
    sys.exit(f"antenna: the deck did not reach its last rule (Ant.i); see {log}")
if not report.exists():
    sys.exit(f"antenna: no report {report}")
root = ET.parse(report).getroot()
rules = {c.findtext("name") for c in root.iterfind(".//categories/category")}
if not {"Ant.a", "Ant.c", "Ant.g"} <= rules:
    sys.exit(f"antenna: {report} declares no Ant rules; it is no antenna report")
items = [(i.findtext("category", "").strip("'\""), " ".join(v.text or "" for v in i.iterfind("values/value"))[:120])
         for i in root.iterfind("items/item")]
for rule, where in items:
    print(f"antenna: {rule} {where}")
print(f"antenna: {len(items)} violations of {len(rules)} rules in {report}")
sys.exit(1 if items else 0)
