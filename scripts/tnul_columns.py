#!/usr/bin/env python3
# ==============================================================================
# tnul_columns.py  column table of crt_tnul_x1 from its device rows
# ==============================================================================

# python3 scripts/tnul_columns.py [ROWS] > columns.txt, then paste into crates/cells/src/tnul.rs

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ROWS = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells/crt_tnul_x1/crt_tnul_x1.rows"
SCHEMATIC = ROOT / "cells/crt_tnul_x1/crt_tnul_x1.spice"

# costs of a column: a gate pair of one net, a diffusion pair of one net, anything alone
SAME_GATE = 6
SAME_NET = 4
PAIR = 10
ALONE = 10
SPLIT = 1000

# an empty column after every fifth, and after every diffusion of signals on both rows
SPACER_EVERY = 5


def fail(message):
    sys.stderr.write(f"tnul_columns: {message}\n")
    sys.exit(1)


def gate_nets():
    nets = {}
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("XM"):
            nets[words[0][1:]] = words[2]
    if not nets:
        fail(f"no devices in {SCHEMATIC}")
    return nets


def blocks():
    lines = [l for l in ROWS.read_text().splitlines() if l.strip() and not l.startswith("#")]
    if len(lines) % 3:
        fail(f"{ROWS}: every block is a title, an N: row and a P: row")
    for k in range(0, len(lines), 3):
        title, n, p = lines[k : k + 3]
        if not n.startswith("N:") or not p.startswith("P:"):
            fail(f"{ROWS}: block '{title}' lacks its N: or P: row")
        yield title, n[2:].split(), p[2:].split()


def align(nmos, pmos, gate):
    is_gate = lambda word: word.startswith("M")
    size = (len(nmos) + 1, len(pmos) + 1)
    best = [[None] * size[1] for _ in range(size[0])]
    best[0][0] = (0, None)
    for i in range(size[0]):
        for j in range(size[1]):
            if best[i][j] is None:
                continue
            cost = best[i][j][0]
            steps = []
            if i < len(nmos) and nmos[i] == "_":
                steps.append((i + 1, j, 0, (".", ".")))
            elif j < len(pmos) and pmos[j] == "_":
                steps.append((i, j + 1, 0, (".", ".")))
            else:
                if i < len(nmos) and j < len(pmos) and is_gate(nmos[i]) == is_gate(pmos[j]):
                    if is_gate(nmos[i]):
                        pair = SAME_GATE if gate[nmos[i]] == gate[pmos[j]] else SPLIT
                    else:
                        pair = SAME_NET if nmos[i] == pmos[j] else PAIR
                    steps.append((i + 1, j + 1, pair, (nmos[i], pmos[j])))
                if i < len(nmos):
                    steps.append((i + 1, j, ALONE, (nmos[i], ".")))
                if j < len(pmos):
                    steps.append((i, j + 1, ALONE, (".", pmos[j])))
            for i2, j2, step, column in steps:
                total = cost + step
                if best[i2][j2] is None or total < best[i2][j2][0]:
                    best[i2][j2] = (total, (i, j, column))
    columns = []
    i, j = len(nmos), len(pmos)
    while (i, j) != (0, 0):
        i, j, column = best[i][j][1]
        columns.append(column)
    return columns[::-1]


def with_spacers(columns):
    out = []
    count = 0
    for nmos, pmos in columns:
        out.append((nmos, pmos))
        # an empty column of the rows file leaves the count alone
        if (nmos, pmos) == (".", "."):
            continue
        count += 1
        diffusion = not nmos.startswith("M") and not pmos.startswith("M")
        signals = diffusion and "." not in (nmos, pmos) and nmos != "VSS" and pmos != "VDD"
        if diffusion and (count >= SPACER_EVERY or signals):
            out.append((".", "."))
            count = 0
    return out


def main():
    gate = gate_nets()
    for title, nmos, pmos in blocks():
        for word in nmos + pmos:
            if word.startswith("M") and word not in gate:
                fail(f"{word} is not a device of {SCHEMATIC.name}")
        print(f"    // {title}")
        for n, p in with_spacers(align(nmos, pmos, gate)):
            print(f"    ({n!r:>8}, {p!r:>8}),".replace("'", '"'))


if __name__ == "__main__":
    main()
