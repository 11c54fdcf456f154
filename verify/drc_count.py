"""Judge KLayout DRC result databases (.lyrdb, as the kit's run_drc.py writes them).

  python3 verify/drc_count.py TOPCELL DB.lyrdb [DB.lyrdb ...]

Prints the number of violations (items) per rule, then one total line
  drc TOP: N violation(s) in R rule(s), D database(s)
Exit 0 when there is no violation, 1 on any violation, 2 when no database is given or a database cannot
be read or parsed (not XML, or no <report-database> with an <items> list).  Called by verify/drc.sh;
kept apart so that the judging can be tested on small databases without running the kit's DRC.
"""
import collections
import sys
import xml.etree.ElementTree as ET


def count(dbs):
    n = collections.Counter()
    for db in dbs:
        root = ET.parse(db).getroot()
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise ValueError("not a KLayout report database (no <report-database> with <items>)")
        for it in items.iter("item"):
            n[(it.findtext("category") or "?").strip("'")] += 1
    return n


def main(argv):
    if len(argv) < 2:
        print("usage: verify/drc_count.py TOPCELL DB.lyrdb [DB.lyrdb ...]", file=sys.stderr)
        return 2
    top, dbs = argv[0], argv[1:]
    try:
        n = count(dbs)
    except (OSError, ET.ParseError, ValueError) as e:
        print(f"drc {top}: cannot read the result database(s): {e}", file=sys.stderr)
        return 2
    for k in sorted(n):
        print(f"  {k:24s} {n[k]}")
    tot = sum(n.values())
    print(f"drc {top}: {tot} violation(s) in {len(n)} rule(s), {len(dbs)} database(s)")
    return 1 if tot else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
