#!/usr/bin/env python3
# ==============================================================================
# coupling.py  clock phase coupling of the latch storage nodes
# ==============================================================================

import argparse
import collections
import csv
import os
import re
import sys
from fractions import Fraction

CELL = "crt_tnul_x1"
STORAGE_NODES = ([f"n{index}" for index in range(1, 12)] + ["qs"]
                 + [f"h{index}" for index in range(1, 13)])
PHASE_NETS = ["clk1", "nck1", "clk2", "nck2"]
LIMIT_PERCENT = 15
PENDING_PREFIX = f"coupling:{CELL}:"

# SPICE scale suffixes, case-insensitive, as powers of ten
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?(f)?", re.IGNORECASE)

# Lines that carry no wiring capacitance. Magic writes devices as X lines;
# the other letters and commands are let through so that a hand-edited
# netlist still reads, and anything else is refused rather than skipped.
DEVICE_LETTERS = "xmrdq"
COMMANDS = (".option", ".global", ".end")

FEMTO = Fraction(10) ** 15

Capacitor = collections.namedtuple("Capacitor", "name net_a net_b value where")
Row = collections.namedtuple("Row", "node total phases share largest_phase largest_value over")
PendingRow = collections.namedtuple("PendingRow", "node reason where")
Verdict = collections.namedtuple("Verdict", "known stale unknown missing")


class CouplingError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def parse_value(text):
    """Farads as an exact fraction, so that a share at the limit compares exactly."""
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    mantissa, scale, _ = match.groups()
    return Fraction(mantissa) * Fraction(10) ** SCALES.get((scale or "").lower(), 0)


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as stream:
            return stream.read().splitlines()
    except FileNotFoundError:
        raise CouplingError(f"{path}: no such file") from None
    except OSError as error:
        raise CouplingError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CouplingError(f"{path}: not a text file") from None


def logical_lines(path):
    physical = read_lines(path)

    # continuation lines join the line they continue, under its number
    lines = []
    for number, text in enumerate(physical, start=1):
        stripped = text.strip()
        if stripped.startswith("+"):
            if not lines:
                raise CouplingError(f"{path}:{number}: continuation with no line before it")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    if not any(text for _, text in lines):
        raise CouplingError(f"{path}: empty file")
    return lines


def read_netlist(path):
    """Every wiring capacitor of the one subcircuit of a flat netlist."""
    capacitors = []
    names = {}
    opened = None
    closed = False
    for number, text in logical_lines(path):
        where = f"{path}:{number}"
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        # subcircuit
        if keyword == ".subckt":
            if opened:
                raise CouplingError(f"{where}: a second .subckt, after the one at line {opened}; "
                                    f"the netlist must be flat")
            if len(words) < 2 or words[1] != CELL:
                name = words[1] if len(words) > 1 else "nothing"
                raise CouplingError(f"{where}: .subckt names {name}, not {CELL}")
            opened = number
            continue
        if keyword == ".ends":
            if not opened or closed:
                raise CouplingError(f"{where}: .ends with no open .subckt")
            closed = True
            continue
        if keyword in COMMANDS or keyword[0] in DEVICE_LETTERS:
            continue
        if keyword[0] != "c":
            raise CouplingError(f"{where}: cannot read '{text}'")

        # capacitor
        if not opened:
            raise CouplingError(f"{where}: capacitor {words[0]} comes before any .subckt line")
        if closed:
            raise CouplingError(f"{where}: capacitor {words[0]} comes after the .ends")
        if len(words) < 4:
            raise CouplingError(f"{where}: capacitor {words[0]} has no value")
        if len(words) > 4:
            raise CouplingError(f"{where}: capacitor {words[0]} has more than two nets and a value")
        try:
            value = parse_value(words[3])
        except ValueError:
            raise CouplingError(f"{where}: capacitor {words[0]} has the value '{words[3]}', "
                                f"which is no number") from None
        if value < 0:
            raise CouplingError(f"{where}: capacitor {words[0]} is negative ({words[3]})")
        if words[1] == words[2]:
            raise CouplingError(f"{where}: capacitor {words[0]} joins {words[1]} to itself")
        if keyword in names:
            raise CouplingError(f"{where}: capacitor {words[0]} again, first at line {names[keyword]}")
        names[keyword] = number
        capacitors.append(Capacitor(words[0], words[1], words[2], value, where))

    if not opened:
        raise CouplingError(f"{path}: no .subckt line")
    if not closed:
        raise CouplingError(f"{path}: no .ends for the .subckt at line {opened}")
    return capacitors


# ----------------------------------------------------------------------------
# Coupling
# ----------------------------------------------------------------------------

def is_over(phases, total):
    return phases * 100 > LIMIT_PERCENT * total


def measure(capacitors, source):
    """Row of every storage node, in table order, and the total of every phase net."""
    totals = collections.defaultdict(Fraction)
    between = collections.defaultdict(Fraction)
    for capacitor in capacitors:
        totals[capacitor.net_a] += capacitor.value
        totals[capacitor.net_b] += capacitor.value
        between[capacitor.net_a, capacitor.net_b] += capacitor.value
        between[capacitor.net_b, capacitor.net_a] += capacitor.value

    # a net with no capacitor at all is missing, not merely small
    touched = {net for capacitor in capacitors for net in (capacitor.net_a, capacitor.net_b)}
    missing = [net for net in STORAGE_NODES if net not in touched]
    if missing:
        raise CouplingError(f"{source}: no capacitor touches storage node {', '.join(missing)}")
    missing = [net for net in PHASE_NETS if net not in touched]
    if missing:
        raise CouplingError(f"{source}: no capacitor touches phase net {', '.join(missing)}")

    rows = []
    for node in STORAGE_NODES:
        total = totals[node]
        if total <= 0:
            raise CouplingError(f"{source}: storage node {node} has a total of {float(total * FEMTO):g} fF")
        to_phase = {phase: between[node, phase] for phase in PHASE_NETS}
        phases = sum(to_phase.values(), Fraction(0))
        largest = max(PHASE_NETS, key=lambda phase: to_phase[phase])
        if to_phase[largest] == 0:
            largest = None
        rows.append(Row(node, total, phases, phases / total, largest,
                        to_phase[largest] if largest else Fraction(0), is_over(phases, total)))

    for phase in PHASE_NETS:
        if totals[phase] <= 0:
            raise CouplingError(f"{source}: phase net {phase} has a total of {float(totals[phase] * FEMTO):g} fF")
    return rows, {phase: totals[phase] for phase in PHASE_NETS}


def largest_share(rows):
    return max(rows, key=lambda row: row.share)


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def read_pending(path):
    """Rows of the pending file that name a storage node of this cell, or claim to."""
    lines = read_lines(path)

    rows = []
    seen = {}
    for number, text in enumerate(lines, start=1):
        words = text.split(None, 1)
        if not words or words[0].startswith("#") or not words[0].startswith(PENDING_PREFIX):
            continue
        where = f"{path}:{number}"
        node = words[0][len(PENDING_PREFIX):]
        if len(words) < 2:
            raise CouplingError(f"{where}: row {words[0]} gives no reason")
        if node in seen:
            raise CouplingError(f"{where}: row {words[0]} again, first at line {seen[node]}")
        seen[node] = number
        rows.append(PendingRow(node, words[1].strip(), where))
    return rows


def judge(rows, pending):
    """Known misses, stale rows, rows of unknown nodes, and misses without a row."""
    by_node = {row.node: row for row in rows}
    listed = {entry.node for entry in pending}
    known, stale, unknown = [], [], []
    for entry in pending:
        if entry.node not in by_node:
            unknown.append(entry)
        elif by_node[entry.node].over:
            known.append(entry)
        else:
            stale.append(entry)
    missing = [row for row in rows if row.over and row.node not in listed]
    return Verdict(known, stale, unknown, missing)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def femto(value):
    return float(value * FEMTO)


def percent(share):
    return float(share * 100)


def table(rows, phase_totals, netlist):
    lines = [f"{CELL} storage nodes in {netlist}",
             "wiring capacitance only, device capacitance is in the models",
             "",
             f"{'node':<6} {'total fF':>9} {'phases fF':>10} {'share %':>8}  {'largest phase':<13} {'fF':>7}"]
    for row in rows:
        phase = row.largest_phase or "-"
        value = f"{femto(row.largest_value):7.3f}" if row.largest_phase else f"{'-':>7}"
        lines.append(f"{row.node:<6} {femto(row.total):9.3f} {femto(row.phases):10.3f} {percent(row.share):8.2f}  "
                     f"{phase:<13} {value}  {'over' if row.over else ''}".rstrip())

    lines += ["", f"{'phase':<6} {'total fF':>9}"]
    for phase, total in phase_totals.items():
        lines.append(f"{phase:<6} {femto(total):9.3f}")

    top = largest_share(rows)
    lines += ["", f"largest share {percent(top.share):.2f} % at {top.node}, limit {LIMIT_PERCENT} %"]
    return "\n".join(lines)


def verdict_lines(rows, verdict, pending_path):
    share = {row.node: percent(row.share) for row in rows}
    lines = ["", f"pending rows of {pending_path}"]
    for entry in verdict.known:
        lines.append(f"  {entry.node:<6} {share[entry.node]:6.2f} %  known miss    {entry.where}")
    for entry in verdict.stale:
        lines.append(f"  {entry.node:<6} {share[entry.node]:6.2f} %  stale row     {entry.where}, "
                     f"within the {LIMIT_PERCENT} % limit")
    for entry in verdict.unknown:
        lines.append(f"  {entry.node or '(none)':<6} {'':>8}  unknown node  {entry.where}, not a storage node")
    for row in verdict.missing:
        lines.append(f"  {row.node:<6} {share[row.node]:6.2f} %  missing row   no {PENDING_PREFIX}{row.node}")
    if len(lines) == 2:
        lines.append("  none")
    return lines


def write_csv(rows, path):
    folder = os.path.dirname(os.path.abspath(path))
    os.makedirs(folder, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(["node", "total_ff", "phases_ff", "share_percent", "largest_phase", "largest_phase_ff", "over"])
        for row in rows:
            writer.writerow([row.node, f"{femto(row.total):.6f}", f"{femto(row.phases):.6f}",
                             f"{percent(row.share):.4f}", row.largest_phase or "",
                             f"{femto(row.largest_value):.6f}" if row.largest_phase else "",
                             "over" if row.over else ""])


def main(argv):
    parser = argparse.ArgumentParser(description=f"Clock phase share of the wiring capacitance of {CELL}'s storage nodes.")
    parser.add_argument("--netlist", required=True, help="flat netlist of the cell, as signoff extract writes it")
    parser.add_argument("--pending", metavar="FILE", help="pending rows, whose coupling rows are known misses")
    parser.add_argument("--csv", metavar="FILE", help="the table's rows as CSV")
    options = parser.parse_args(argv)

    try:
        rows, phase_totals = measure(read_netlist(options.netlist), options.netlist)
        pending = read_pending(options.pending) if options.pending else None
        if options.csv:
            write_csv(rows, options.csv)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"coupling: {error.filename}: {error.strerror}", file=sys.stderr)
        return 2

    print(table(rows, phase_totals, options.netlist))

    # without pending rows every node over the limit fails
    if pending is None:
        over = [row.node for row in rows if row.over]
        if over:
            print(f"\nover the {LIMIT_PERCENT} % limit with no pending file: {', '.join(over)}")
            return 1
        return 0

    verdict = judge(rows, pending)
    print("\n".join(verdict_lines(rows, verdict, options.pending)))
    if verdict.stale or verdict.unknown or verdict.missing:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
