#!/usr/bin/env python3
"""Interpolator code to the 32 mixer lines (block interfaces, "The interpolator code").

Unit cell j (0..15) has advanced a_j = ceil((c - j) / 16) quarter turns; its state a_j mod 4 is
Gray-coded on sign line x = sel[2j] and select line y = sel[2j+1]:
    state 0 (+I) = 00, 1 (+Q) = 01, 2 (-I) = 11, 3 (-Q) = 10     (written as x y)
so every step of the code, the wrap from 63 to 0 included, changes exactly one line.

    python3 tools/pi_code.py CODE        the 32 levels, sel0 first
    python3 tools/pi_code.py --check     the one-line-a-step self-check over all 64 steps
    python3 tools/pi_code.py --table     every code with its lines (sel0 leftmost)
"""
import sys

NCODES = 64
NUNITS = 16
GRAY = {0: (0, 0), 1: (0, 1), 2: (1, 1), 3: (1, 0)}   # state -> (x, y)
STATE_NAME = {0: "+I", 1: "+Q", 2: "-I", 3: "-Q"}


def quarter_turns(code, j):
    """a_j = ceil((c - j) / 16), in integers."""
    return -((j - code) // NUNITS)


def states(code):
    """State (0..3: +I, +Q, -I, -Q) of each of the 16 unit cells."""
    if not 0 <= code < NCODES:
        raise ValueError(f"code {code} outside 0..{NCODES - 1}")
    return [quarter_turns(code, j) % 4 for j in range(NUNITS)]


def lines(code):
    """The 32 line levels for a code: sel[2j] = x, sel[2j+1] = y of unit cell j."""
    out = []
    for s in states(code):
        out.extend(GRAY[s])
    return out


def weights(code):
    """Net (I, Q) weight in unit cells, for checks: +I/-I and +Q/-Q cells cancel."""
    wi = wq = 0
    for s in states(code):
        wi += {0: 1, 2: -1}.get(s, 0)
        wq += {1: 1, 3: -1}.get(s, 0)
    return wi, wq


def check():
    """Each step, the wrap 63 -> 0 included, changes exactly one line; every code distinct."""
    errors = []
    seen = set()
    for c in range(NCODES):
        n = (c + 1) % NCODES
        diff = sum(a != b for a, b in zip(lines(c), lines(n)))
        if diff != 1:
            errors.append(f"step {c} -> {n} changes {diff} lines")
        seen.add(tuple(lines(c)))
    if len(seen) != NCODES:
        errors.append(f"only {len(seen)} distinct line words for {NCODES} codes")
    # the net weight turns one way: I+jQ advances by one 1/64 turn's worth each step
    for c in range(NCODES):
        wi, wq = weights(c)
        if abs(wi) + abs(wq) != NUNITS:
            errors.append(f"code {c}: |wi|+|wq| = {abs(wi) + abs(wq)}, not {NUNITS}")
    return errors


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    arg = argv[1]
    if arg == "--check":
        errors = check()
        for e in errors:
            print("FAIL", e)
        if errors:
            sys.exit(1)
        print(f"pi_code: {NCODES} steps, wrap included, each change exactly one line: pass")
        return
    if arg == "--table":
        for c in range(NCODES):
            st = " ".join(STATE_NAME[s] for s in states(c))
            print(f"{c:2d} {''.join(map(str, lines(c)))}  {st}")
        return
    try:
        code = int(arg, 0)
    except ValueError:
        sys.exit(__doc__)
    print(" ".join(str(v) for v in lines(code)))


if __name__ == "__main__":
    main(sys.argv)
