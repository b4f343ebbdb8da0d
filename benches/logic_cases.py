#!/usr/bin/env python3
"""Some of the logic bench's cases, judged: runs benches/logic.py on the cases named and exits 0 only when
every one of them ran and passed.

    python3 benches/logic_cases.py --stated --only prbs_inject        (make logic-prbs)

benches/logic.py prints `failures = N` and `cases = N` as figures and exits 0 when a case fails (its rows,
logic_failures and logic_cases, judge them), and it exits 1 only when it can't run. A planted fault in the
logic that a few cases show (signoff/lane.toml's logic_prbs_count, a slip in the PRBS checker's count) is
caught by those cases alone, on the stated parameter sets (tests/cases/logic_{tt,slow,fast}.json: no
ngspice), in seconds where the whole bench's block simulations take most of an hour. This script reads
the bench's output and fails, printing `logic cases failed: NAME, ...: ` (the cases asked) and what
went wrong (the cases that did not pass, with their messages), when
- a case asked has no `# NAME: pass` line (a `# NAME: FAIL: ...` line, or none);
- `failures = N` is not 0, or `cases = N` is not the number of cases asked;
- the output can't be read: either figure missing, given twice or not a whole number, or the bench's
  own exit status not 0 (it could not run).
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic.py"
SAYS = "logic cases failed"
_FIGURE = re.compile(r"^(failures|cases) = (.*)$")
_STATUS = re.compile(r"^# (\w+): (pass|FAIL: .*)$")


class Unread(ValueError):
    """Output of the bench that can't be read."""


def figures(text):
    """{'failures': N, 'cases': N} from the bench's output: each exactly once, a whole number."""
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line.strip())
        if not m:
            continue
        if m[1] in found:
            raise Unread(f"'{m[1]} = ...' is printed twice")
        if not re.fullmatch(r"[0-9]+", m[2].strip()):
            raise Unread(f"'{line.strip()}' is not a whole number")
        found[m[1]] = int(m[2])
    missing = [n for n in ("failures", "cases") if n not in found]
    if missing:
        raise Unread(f"no '{missing[0]} = N' line")
    return found


def statuses(text):
    """{case: 'pass' or 'FAIL: message'} of the bench's '# NAME: ...' result lines."""
    return {m[1]: m[2] for m in (_STATUS.match(line.strip()) for line in text.splitlines()) if m}


def judge(text, names, returncode=0):
    """(passed, message) of the bench's output for the cases `names` (a list)."""
    if not names:
        return False, f"{SAYS}: no case was asked"
    try:
        if returncode != 0:
            raise Unread(f"the bench exited with {returncode}")
        got = figures(text)
    except Unread as error:
        return False, f"{SAYS}: {', '.join(names)}: the bench's output can't be read: {error}"
    status = statuses(text)
    bad = [f"{n} ({status.get(n, 'no result line')})" for n in names if status.get(n) != "pass"]
    if got["cases"] != len(names):
        bad.append(f"{got['cases']} cases ran where {len(names)} were asked")
    if got["failures"] != 0 and not bad:
        bad.append(f"failures = {got['failures']}")
    if bad:
        return False, f"{SAYS}: {', '.join(names)}: {'; '.join(bad)}"
    return True, f"logic cases passed: {', '.join(names)} ({got['cases']} cases, failures = 0)"


def main(argv=None):
    ap = argparse.ArgumentParser(description="some of the logic bench's cases, each of which must pass")
    ap.add_argument("--only", required=True, help="comma-separated case names")
    ap.add_argument("--stated", action="store_true", help="the stated parameter sets of tests/cases/ (no ngspice)")
    args = ap.parse_args(argv)
    names = [n for n in args.only.split(",") if n]
    command = [sys.executable, str(BENCH), "--only", ",".join(names)] + (["--stated"] if args.stated else [])
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    sys.stderr.write(done.stderr)
    passed, message = judge(done.stdout, names, done.returncode)
    print(message)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
