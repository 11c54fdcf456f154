"""Judge a log of the kit's KLayout LVS (run_lvs.py), which exits 0 even on a mismatch.

  python3 verify/lvs_outcome.py run_lvs.log [TOPCELL]

The verdict is the LAST "| Outcome |" row of the log's summary table: a match only when it says
"PASS (netlists match)".  Prints "lvs TOP: MATCH (<outcome>)" on stdout and exits 0, else
"lvs TOP: NO MATCH: <outcome or 'no outcome line'>" on stderr and exits 1 (also for a log that cannot be
read).  TOP defaults to the log's "| Top Cell |" row.  Called by verify/lvs.sh; kept apart so that the
judging can be tested on log excerpts without running the kit's LVS.
"""
import re
import sys

OUTCOME = re.compile(r"\|\s*Outcome\s*\|\s*(.*?)\s*\|")
TOPCELL = re.compile(r"\|\s*Top Cell\s*\|\s*(.*?)\s*\|")
MATCH = "PASS (netlists match)"


def outcome(text):
    """The last outcome row's text, or None when the log has none."""
    m = OUTCOME.findall(text)
    return m[-1] if m else None


def main(argv):
    if not argv:
        print("usage: verify/lvs_outcome.py run_lvs.log [TOPCELL]", file=sys.stderr)
        return 1
    log = argv[0]
    try:
        text = open(log, errors="replace").read()
    except OSError as e:
        top = argv[1] if len(argv) > 1 else "?"
        print(f"lvs {top}: NO MATCH: cannot read the log {log}: {e.strerror}", file=sys.stderr)
        return 1
    if len(argv) > 1:
        top = argv[1]
    else:
        t = TOPCELL.findall(text)
        top = t[-1] if t else "?"
    out = outcome(text)
    if out is not None and MATCH in out:
        print(f"lvs {top}: MATCH ({out})")
        return 0
    print(f"lvs {top}: NO MATCH: {out or 'no outcome line'}", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
