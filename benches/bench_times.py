import re
import sys
from collections import defaultdict
from pathlib import Path

ANALYSIS = re.compile(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)")


def session_seconds(log):
    """ngspice's own analysis time of one batch session, from 'rusage time'.

    The time leaves out the netlist and library load, which the timing
    target measures on its own.
    """
    found = ANALYSIS.findall(Path(log).read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{log}: no 'Total analysis time' line, the session did not finish")
    return float(found[-1])


def main(spec):
    spec = Path(spec)
    totals, longest, sessions = defaultdict(float), defaultdict(float), defaultdict(int)
    for log in sorted(spec.glob("*/*/run.log")) + sorted(spec.glob("*/*/*/deck.log")):
        bench = log.relative_to(spec).parts[0]
        seconds = session_seconds(log)
        totals[bench] += seconds
        longest[bench] = max(longest[bench], seconds)
        sessions[bench] += 1
    if not totals:
        raise SystemExit(f"{spec}: no ngspice logs")
    print("bench            sessions   analysis s   longest s")
    for bench in sorted(totals):
        print(f"{bench:16s} {sessions[bench]:8d} {totals[bench]:12.1f} {longest[bench]:11.1f}")
    print(f"all benches      {sum(sessions.values()):8d} {sum(totals.values()):12.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/plavro/spec")
