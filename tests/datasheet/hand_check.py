#!/usr/bin/env python3
# ==============================================================================
# hand_check.py  datasheet figures against a second ngspice run
# ==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SLEW_NS = 0.0966
LOAD_PF = 0.0234
SLEW_SHARE = 0.6
GRID_FIRST_LOAD_PF = 0.001

CORNERS = {
    "typ":  {"key": "typ",  "title": "typical", "section": "mos_tt", "vdd": 1.2,  "temp": 25.0,  "kit_lib": "sg13g2_stdcell_typ_1p20V_25C.lib"},
    "slow": {"key": "slow", "title": "slow",    "section": "mos_ss", "vdd": 1.08, "temp": 125.0, "kit_lib": "sg13g2_stdcell_slow_1p08V_125C.lib"},
}

HOLD_NS = 1.5
SETUP_RAMP_NS = 0.05
# The latch draws supply current for about 6 ns after an edge at the slow corner, so
# the energy is integrated well past that to stay independent of the characteriser's
# shorter window.
WINDOW_NS = 12.0
QUIET_NS = 0.4
MAX_STEP_NS = 0.001
RAIL_SHARE = 0.1

DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.10
RATIO_TOLERANCE = 0.001
CHECK_TOLERANCE_NS = 1e-5

KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Arcs of each cell, with the vectors that set up each output edge before the input moves.
CELLS = {
    "crt_ce2_x1": {
        "drive": 1, "kit_cell": "sg13g2_dlhq_1",
        "arcs": [
            {"arc": "A_Y", "input": "A", "output": "Y",
             "rise": ["A=0 B=0", "A=0 B=1"], "fall": ["A=1 B=1", "A=1 B=0"],
             "kit_output": "Q", "kit_related": "D", "kit_timing_type": "combinational"},
        ],
    },
    "crt_rdz_x2": {
        "drive": 2, "kit_cell": "sg13g2_ebufn_2",
        "arcs": [
            {"arc": "A_Z", "input": "A", "output": "Z",
             "rise": ["A=0 OE=1"], "fall": ["A=1 OE=1"],
             "kit_output": "Z", "kit_related": "A", "kit_timing_type": "combinational"},
        ],
    },
    # Each gate opens the latch with the other gate held high, after D has moved
    # while both were closed.
    "crt_tnul_x1": {
        "drive": 1, "kit_cell": "sg13g2_dlhq_1",
        "arcs": [
            {"arc": "D_Q", "input": "D", "output": "Q",
             "rise": ["D=0 GATE1=1 GATE2=1"], "fall": ["D=1 GATE1=1 GATE2=1"],
             "kit_output": "Q", "kit_related": "D", "kit_timing_type": "combinational"},
            {"arc": "GATE1_Q", "input": "GATE1", "output": "Q",
             "rise": ["D=0 GATE1=1 GATE2=1", "D=0 GATE1=0 GATE2=1", "D=1 GATE1=0 GATE2=1"],
             "fall": ["D=1 GATE1=1 GATE2=1", "D=1 GATE1=0 GATE2=1", "D=0 GATE1=0 GATE2=1"],
             "kit_output": "Q", "kit_related": "GATE", "kit_timing_type": "rising_edge"},
            {"arc": "GATE2_Q", "input": "GATE2", "output": "Q",
             "rise": ["D=0 GATE1=1 GATE2=1", "D=0 GATE1=1 GATE2=0", "D=1 GATE1=1 GATE2=0"],
             "fall": ["D=1 GATE1=1 GATE2=1", "D=1 GATE1=1 GATE2=0", "D=0 GATE1=1 GATE2=0"],
             "kit_output": "Q", "kit_related": "GATE", "kit_timing_type": "rising_edge"},
        ],
        "checks": [
            {"check": "D_GATE1_setup", "timing_type": "setup_falling", "kit_pin": "D", "kit_related": "GATE"},
            {"check": "D_GATE2_setup", "timing_type": "setup_falling", "kit_pin": "D", "kit_related": "GATE"},
            {"check": "D_GATE1_hold",  "timing_type": "hold_falling",  "kit_pin": "D", "kit_related": "GATE"},
            {"check": "D_GATE2_hold",  "timing_type": "hold_falling",  "kit_pin": "D", "kit_related": "GATE"},
        ],
        "pulses": [
            {"pin": "GATE1", "kit_pin": "GATE"},
            {"pin": "GATE2", "kit_pin": "GATE"},
        ],
        "per_transistor": True,
    },
}

# figure name, kit table, kit group kind, tolerance
QUANTITIES = [
    ("rise_delay",      "cell_rise",       "timing",         DELAY_TOLERANCE),
    ("fall_delay",      "cell_fall",       "timing",         DELAY_TOLERANCE),
    ("rise_transition", "rise_transition", "timing",         DELAY_TOLERANCE),
    ("fall_transition", "fall_transition", "timing",         DELAY_TOLERANCE),
    ("rise_energy",     "rise_power",      "internal_power", ENERGY_TOLERANCE),
    ("fall_energy",     "fall_power",      "internal_power", ENERGY_TOLERANCE),
]

# figure name, kit table
CONSTRAINTS = [("rise", "rise_constraint"), ("fall", "fall_constraint")]


class InputError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_figures(path):
    if not path.is_file():
        raise InputError(f"{path}: no such file (run crest datasheet first)")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        name, equals, value = line.partition("=")
        if not equals or not name.strip() or not value.strip():
            raise InputError(f"{path}:{number}: '{line.strip()}' is not name = value")
        figures[name.strip()] = value.strip()
    return figures


def figure(figures, path, name):
    if name not in figures:
        raise InputError(f"{path}: no {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise InputError(f"{path}: {name} = '{figures[name]}' is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}: {name} is not finite")
    return value


def subckt_ports(path, cell):
    if not path.is_file():
        raise InputError(f"{path}: no such file (run signoff extract signoff/crest.toml {cell})")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise InputError(f"{path}: no .subckt {cell}")


def count_transistors(path, cell):
    """MOS devices of one .subckt, each counted m times. Any other card that calls a
    subcircuit fails, because its devices would go uncounted."""
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    inside = found = False
    count = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
            continue
        if not inside or card.startswith("*"):
            continue
        if card == ".ends":
            inside = False
        elif card.startswith("+"):
            raise InputError(f"{path}: {cell}: continuation lines are not read: '{line.strip()}'")
        elif card[0] in "xm":
            model = words[5] if len(words) > 5 else ""
            if not (model.startswith("sg13_") and model.endswith("mos")):
                raise InputError(f"{path}: {cell}: {words[0]} is no transistor of the kit")
            multiplier = 1
            for word in words[6:]:
                if word.lower().startswith("m="):
                    text = word[2:]
                    if not text.isdigit() or int(text) == 0:
                        raise InputError(f"{path}: {cell}: {words[0]} has the multiplier {word}")
                    multiplier = int(text)
            count += multiplier
    if not found:
        raise InputError(f"{path}: no .subckt {cell}")
    if count == 0:
        raise InputError(f"{path}: {cell} has no transistors")
    return count


# ----------------------------------------------------------------------------
# Kit Liberty as text
# ----------------------------------------------------------------------------

def kit_cell_text(text, cell, path):
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise InputError(f"{path}: no cell ({cell})")
    end = text.find("\n  cell (", start + 1)
    return text[start:end if end > 0 else len(text)]


def kit_blocks(pin_text, kind):
    """Every group of one kind in a pin, each cut at its own closing brace."""
    blocks = []
    for match in re.finditer(rf"\n\s*{kind} \(\) \{{", pin_text):
        depth = 0
        for index in range(match.end() - 1, len(pin_text)):
            depth += {"{": 1, "}": -1}.get(pin_text[index], 0)
            if depth == 0:
                blocks.append(pin_text[match.start():index + 1])
                break
        else:
            raise InputError(f"a {kind} group is not closed")
    return blocks


def kit_table(cell_text, pin, related, kind, table, path, timing_type="combinational"):
    pin_start = cell_text.find(f"pin ({pin})")
    if pin_start < 0:
        raise InputError(f"{path}: no pin ({pin})")
    pin_end = cell_text.find("\n    pin (", pin_start + 1)
    pin_text = cell_text[pin_start:pin_end if pin_end > 0 else len(cell_text)]
    for block in kit_blocks(pin_text, kind):
        if f'related_pin : "{related}";' not in block:
            continue
        if kind == "timing" and f"timing_type : {timing_type};" not in block:
            continue
        match = re.search(rf'{table} \([^)]*\) \{{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', block, re.S)
        if not match:
            raise InputError(f"{path}: pin {pin} has no {table} in its {kind} from {related}")
        try:
            numbers = lambda text: [float(word) for word in text.split(",")]
            rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(3))]
            index_1, index_2 = numbers(match.group(1)), numbers(match.group(2))
        except ValueError:
            raise InputError(f"{path}: pin {pin} {table} from {related} holds a word that is not a number") from None
        if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
            raise InputError(f"{path}: pin {pin} {table} from {related}: the values do not fill its indices")
        return index_1, index_2, rows
    what = f"{timing_type} timing" if kind == "timing" else kind
    raise InputError(f"{path}: pin {pin} has no {what} from {related}")


def kit_width(cell_text, pin, path):
    """The index and values of a pin's min_pulse_width, a table of index_1 alone."""
    pin_start = cell_text.find(f"pin ({pin})")
    if pin_start < 0:
        raise InputError(f"{path}: no pin ({pin})")
    pin_end = cell_text.find("\n    pin (", pin_start + 1)
    pin_text = cell_text[pin_start:pin_end if pin_end > 0 else len(cell_text)]
    for block in kit_blocks(pin_text, "timing"):
        if "timing_type : min_pulse_width;" not in block:
            continue
        match = re.search(r'rise_constraint \([^)]*\) \{\s*index_1 \("([^"]*)"\);\s*values \(\s*\\?\s*"([^"]*)"', block, re.S)
        if not match:
            raise InputError(f"{path}: pin {pin} has no rise_constraint in its min_pulse_width")
        try:
            index, values = [float(w) for w in match.group(1).split(",")], [float(w) for w in match.group(2).split(",")]
        except ValueError:
            raise InputError(f"{path}: pin {pin} min_pulse_width holds a word that is not a number") from None
        if len(index) != len(values) or len(index) < 2:
            raise InputError(f"{path}: pin {pin} min_pulse_width: the values do not fill its index")
        return index, values
    raise InputError(f"{path}: pin {pin} has no min_pulse_width")


def grid_value(index_1, index_2, rows, slew, load):
    """The value at a grid point. An index that starts above the grid's first load
    counts the pin's own capacitance, so the load is looked for past that offset."""
    offset = index_2[0] - GRID_FIRST_LOAD_PF
    row = [i for i, s in enumerate(index_1) if abs(s - slew) < 1e-9]
    column = [j for j, c in enumerate(index_2) if abs(c - offset - load) < 1e-6]
    if not row or not column:
        return None, offset
    return rows[row[0]][column[0]], offset


def interpolate(index_1, index_2, rows, x, y):
    """Linear in both indices between the grid points around (x, y)."""
    def locate(axis, value):
        if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
            raise InputError(f"{value} lies outside the index {axis}")
        for i in range(len(axis) - 1):
            if value <= axis[i + 1] + 1e-9:
                return i, (value - axis[i]) / (axis[i + 1] - axis[i])
        return len(axis) - 2, 1.0
    (i, u), (j, v) = locate(index_1, x), locate(index_2, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def levels(vector):
    out = {}
    for word in vector.split():
        pin, _, level = word.partition("=")
        out[pin] = level == "1"
    return out


def input_way(arc, edge):
    """The input rises from the last set-up vector if it is low there."""
    return "FALL" if levels(arc[edge][-1])[arc["input"]] else "RISE"


def source(pin, node, vectors, edge_pin, vdd, edge_time, ramp):
    """PWL of one input through the set-up vectors, then the edge on edge_pin."""
    steps = [levels(v)[pin] for v in vectors]
    points = [(0.0, steps[0])]
    for index, level in enumerate(steps[1:], 1):
        if level != points[-1][1]:
            t = index * HOLD_NS
            points += [(t, points[-1][1]), (t + SETUP_RAMP_NS, level)]
    if pin == edge_pin:
        points += [(edge_time, points[-1][1]), (edge_time + ramp, not points[-1][1])]
    text = " ".join(f"{t:.6f}n {vdd if level else 0}" for t, level in points)
    return f"v{node} {node} 0 pwl({text})"


def deck(cell, arc, netlist, ports, corner, load_pf, pdk):
    ramp = SLEW_NS / SLEW_SHARE
    vdd = corner["vdd"]
    lines = [
        f"* {cell} {arc['input']} to {arc['output']}, second simulation at {SLEW_NS} ns and {load_pf} pF, {corner['title']} corner",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {corner['section']}",
        ".option method=gear trtol=0.15 reltol=1e-4",
        f".temp {corner['temp']}",
        f'.include "{netlist}"',
    ]
    windows = {}
    stop = 0.0
    for edge in ("rise", "fall"):
        vectors = arc[edge]
        inputs = list(levels(vectors[0]))
        for pin in [arc["input"], arc["output"], "VDD", "VSS"] + inputs:
            if pin not in ports:
                raise InputError(f"{netlist}: .subckt {cell} has no port {pin}")
        nodes = {pin: f"{pin.lower()}_{edge}" for pin in ports}
        nodes["VSS"] = "0"
        edge_time = len(vectors) * HOLD_NS
        lines.append(f"x{edge} {' '.join(nodes[p] for p in ports)} {cell}")
        lines.append(f"vvdd_{edge} {nodes['VDD']} 0 {vdd}")
        lines.append(f"cload_{edge} {nodes[arc['output']]} 0 {load_pf}p")
        for pin in inputs:
            lines.append(source(pin, nodes[pin], vectors, arc["input"], vdd, edge_time, ramp))
        windows[edge] = (edge_time, nodes)
        stop = max(stop, edge_time + WINDOW_NS + QUIET_NS)

    lines.append(f".tran 1p {stop:.6f}n 0 {MAX_STEP_NS}n")
    for edge, (start, nodes) in windows.items():
        output, input_node = f"v({nodes[arc['output']]})", f"v({nodes[arc['input']]})"
        way = "RISE" if edge == "rise" else "FALL"
        low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        td = f"TD={start - 0.05:.6f}n"
        end = start + WINDOW_NS
        lines += [
            f".meas tran {edge}_delay TRIG {input_node} VAL={mid} {input_way(arc, edge)}=1 {td} TARG {output} VAL={mid} {way}=1 {td}",
            f".meas tran {edge}_transition TRIG {output} VAL={first} {way}=1 {td} TARG {output} VAL={second} {way}=1 {td}",
            f".meas tran {edge}_charge INTEG i(vvdd_{edge}) FROM={start:.6f}n TO={end:.6f}n",
            f".meas tran {edge}_quiet_before AVG i(vvdd_{edge}) FROM={start - QUIET_NS:.6f}n TO={start - 0.01:.6f}n",
            f".meas tran {edge}_quiet_after AVG i(vvdd_{edge}) FROM={end:.6f}n TO={end + QUIET_NS:.6f}n",
            f".meas tran {edge}_out_before FIND {output} AT={start - 0.01:.6f}n",
            f".meas tran {edge}_out_after FIND {output} AT={end:.6f}n",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


MEASURES = ["delay", "transition", "charge", "quiet_before", "quiet_after", "out_before", "out_after"]


def simulate(cell, arc, netlist, ports, corner, load_pf, pdk, run):
    run.mkdir(parents=True, exist_ok=True)
    osdi = Path(pdk) / "libs.tech/ngspice/osdi"
    spiceinit = ["set num_threads=1"] + [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (run / "deck.sp").write_text(deck(cell, arc, netlist.resolve(), ports, corner, load_pf, pdk))
    try:
        with open(run / "ngspice.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except FileNotFoundError:
        raise InputError("ngspice is not on the PATH") from None
    text = (run / "ngspice.log").read_text(errors="replace")
    if status != 0:
        raise InputError(f"ngspice ended with status {status} (see {run / 'ngspice.log'})")
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", line, re.I)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    measured = {}
    for edge in ("rise", "fall"):
        for name in MEASURES:
            key = f"{edge}_{name}"
            if key not in found or not math.isfinite(found[key]):
                raise InputError(f"ngspice measure {key} failed (see {run / 'ngspice.log'})")
            measured[key] = found[key]
    return measured


def second_figures(measured, vdd, load_pf):
    """Datasheet quantities from the measures, in ns and pJ."""
    out = {}
    for edge in ("rise", "fall"):
        start_level, end_level = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        before, after = measured[f"{edge}_out_before"], measured[f"{edge}_out_after"]
        if abs(before - start_level) > RAIL_SHARE * vdd or abs(after - end_level) > RAIL_SHARE * vdd:
            raise InputError(f"the {edge} run's output moves from {before:.3f} V to {after:.3f} V, "
                             f"not from {start_level} V to {end_level} V")
        supplied = -vdd * measured[f"{edge}_charge"]
        leakage = -vdd * 0.5 * (measured[f"{edge}_quiet_before"] + measured[f"{edge}_quiet_after"]) * WINDOW_NS * 1e-9
        load = load_pf * 1e-12 * vdd * vdd if edge == "rise" else 0.0
        out[f"{edge}_delay"] = measured[f"{edge}_delay"] * 1e9
        out[f"{edge}_transition"] = measured[f"{edge}_transition"] * 1e9
        out[f"{edge}_energy"] = (supplied - leakage - load) * 1e12
    return out


# ----------------------------------------------------------------------------
# Comparisons
# ----------------------------------------------------------------------------

class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, ok, line):
        print(f"  {'ok  ' if ok else 'MISS'}  {line}")
        if ok:
            self.passed += 1
        else:
            self.failed += 1


def relative(a, b):
    return abs(a - b) / max(abs(a), abs(b), 1e-30)


def agrees(sheet, second, tolerance):
    return abs(sheet - second) <= tolerance * abs(second)


def order_check(sheet, second):
    """None when rise and fall delay are too close for a swap to show, else whether
    the datasheet has them in the simulation's order."""
    if relative(second["rise_delay"], second["fall_delay"]) <= DELAY_TOLERANCE:
        return None
    return (sheet["rise_delay"] > sheet["fall_delay"]) == (second["rise_delay"] > second["fall_delay"])


def required_figures(spec, arcs, key):
    """Every figure the comparisons read, so that a missing or garbled one fails before
    any simulation starts."""
    names = ["area_um2", "area_ratio", f"{key}.leakage_pw", f"{key}.leakage_ratio"]
    if spec.get("per_transistor"):
        names += ["transistors_count", "transistors_kit_count", "area_per_transistor_ratio"]
    for arc in arcs:
        for name, *_ in QUANTITIES:
            unit = "pj" if "energy" in name else "ns"
            names += [f"{key}.{arc['arc']}.{name}_{unit}", f"{key}.{arc['arc']}.{name}_kit_{unit}", f"{key}.{arc['arc']}.{name}_ratio"]
    for check in spec.get("checks", []):
        for name, _ in CONSTRAINTS:
            names += [f"{key}.{check['check']}.{name}_{suffix}" for suffix in ("ns", "kit_ns", "difference_ns")]
    for pulse in spec.get("pulses", []):
        names += [f"{key}.{pulse['pin']}_pulse.width_{suffix}" for suffix in ("ns", "kit_ns", "ratio")]
    return names


def check_arc(tally, cell, spec, arc, corner, figures, figures_path, netlist, ports, kit_text, kit_lib, pdk, run):
    key = f"{corner['key']}.{arc['arc']}"
    load_pf = LOAD_PF * spec["drive"]
    vdd = corner["vdd"]
    sheet = {name: figure(figures, figures_path, f"{key}.{name}_{'pj' if 'energy' in name else 'ns'}") for name, *_ in QUANTITIES}
    measured = simulate(cell, arc, netlist, ports, corner, load_pf, pdk, run / arc["arc"])
    second = second_figures(measured, vdd, load_pf)

    print(f"{cell} {arc['input']} to {arc['output']}, {corner['title']} corner, slew {SLEW_NS} ns, load {load_pf} pF (run in {run / arc['arc']})")
    print("  datasheet against second simulation")
    for name, _, _, tolerance in QUANTITIES:
        unit = "pJ" if "energy" in name else "ns"
        difference = (sheet[name] - second[name]) / second[name]
        tally.check(agrees(sheet[name], second[name], tolerance),
                    f"{name:<16} datasheet {sheet[name]:.6g} {unit}  simulation {second[name]:.6g} {unit}  "
                    f"{100 * difference:+.2f}% (limit {100 * tolerance:.0f}%)")

    # rise against fall
    apart = relative(second["rise_delay"], second["fall_delay"])
    same_order = order_check(sheet, second)
    if same_order is None:
        print(f"  note: rise and fall delay are within {100 * apart:.1f}% of each other, so a swap of the two would not be seen")
    elif same_order:
        longer = "fall" if second["fall_delay"] > second["rise_delay"] else "rise"
        tally.check(True, f"rise and fall delay differ by {100 * apart:.1f}%, so a swap shows; both have the {longer} delay longer")
    else:
        tally.check(False, f"rise and fall delay differ by {100 * apart:.1f}%, and the datasheet has them the other way round")

    # ratios with the kit, from the kit's Liberty text
    print(f"  ratios with {spec['kit_cell']} {arc['kit_related']} to {arc['kit_output']} ({arc['kit_timing_type']}), read as text from {kit_lib.name}")
    for name, table, kind, _ in QUANTITIES:
        unit = "pj" if "energy" in name else "ns"
        index_1, index_2, rows = kit_table(kit_text, arc["kit_output"], arc["kit_related"], kind, table, kit_lib, arc["kit_timing_type"])
        kit, offset = grid_value(index_1, index_2, rows, SLEW_NS, load_pf)
        if kit is None:
            raise InputError(f"{kit_lib}: {spec['kit_cell']} {table} has no grid point at {SLEW_NS} ns and {load_pf} pF")
        by_hand = sheet[name] / kit
        stated_kit = figure(figures, figures_path, f"{key}.{name}_kit_{unit}")
        stated = figure(figures, figures_path, f"{key}.{name}_ratio")
        shifted = f" (index +{offset:.4g} pF)" if abs(offset) > 1e-9 else ""
        tally.check(relative(stated_kit, kit) <= RATIO_TOLERANCE and relative(stated, by_hand) <= RATIO_TOLERANCE,
                    f"{name:<16} kit {kit:.6g}{shifted} (datasheet {stated_kit:.6g})  ratio {by_hand:.4f} "
                    f"(datasheet {stated:.4f}, simulation over kit {second[name] / kit:.4f})")


def check_constraints(tally, spec, key, figures, figures_path, kit_text, kit_lib):
    print(f"  setup and hold less those of {spec['kit_cell']}, interpolated at {SLEW_NS} ns on both pins from {kit_lib.name}")
    for check in spec["checks"]:
        for name, table in CONSTRAINTS:
            stem = f"{key}.{check['check']}.{name}"
            ours = figure(figures, figures_path, f"{stem}_ns")
            stated_kit = figure(figures, figures_path, f"{stem}_kit_ns")
            stated = figure(figures, figures_path, f"{stem}_difference_ns")
            index_1, index_2, rows = kit_table(kit_text, check["kit_pin"], check["kit_related"], "timing", table, kit_lib, check["timing_type"])
            kit = interpolate(index_1, index_2, rows, SLEW_NS, SLEW_NS)
            tally.check(abs(stated_kit - kit) <= CHECK_TOLERANCE_NS and abs(stated - (ours - kit)) <= CHECK_TOLERANCE_NS,
                        f"{check['check'] + ' ' + name:<18} kit {kit:.6g} ns (datasheet {stated_kit:.6g})  "
                        f"difference {ours - kit:+.6f} ns (datasheet {stated:+.6f})")


def check_pulses(tally, spec, key, figures, figures_path, kit_text, kit_lib):
    print(f"  pulse widths over those of {spec['kit_cell']}, interpolated at {SLEW_NS} ns from {kit_lib.name}")
    for pulse in spec["pulses"]:
        stem = f"{key}.{pulse['pin']}_pulse.width"
        ours = figure(figures, figures_path, f"{stem}_ns")
        stated_kit = figure(figures, figures_path, f"{stem}_kit_ns")
        stated = figure(figures, figures_path, f"{stem}_ratio")
        index, values = kit_width(kit_text, pulse["kit_pin"], kit_lib)
        kit = interpolate(index, [0.0, 1.0], [[v, v] for v in values], SLEW_NS, 0.0)
        tally.check(abs(stated_kit - kit) <= CHECK_TOLERANCE_NS and relative(stated, ours / kit) <= RATIO_TOLERANCE,
                    f"{pulse['pin'] + ' pulse':<18} kit {kit:.6g} ns (datasheet {stated_kit:.6g})  "
                    f"ratio {ours / kit:.4f} (datasheet {stated:.4f})")


def check_area(tally, spec, figures, figures_path, kit_text, kit_lib, counts):
    area = figure(figures, figures_path, "area_um2")
    match = re.search(r"\barea : ([-+0-9.eE]+);", kit_text)
    if not match:
        raise InputError(f"{kit_lib}: {spec['kit_cell']} has no area")
    kit_area = float(match.group(1))
    print(f"  area with {spec['kit_cell']}")
    stated = figure(figures, figures_path, "area_ratio")
    tally.check(relative(stated, area / kit_area) <= RATIO_TOLERANCE,
                f"{'area':<16} kit {kit_area:.6g} um2  ratio {area / kit_area:.4f} (datasheet {stated:.4f})")
    if counts is None:
        return
    (ours, schematic), (kit, kit_netlist) = counts
    stated_ours = figure(figures, figures_path, "transistors_count")
    stated_kit = figure(figures, figures_path, "transistors_kit_count")
    tally.check(stated_ours == ours and stated_kit == kit,
                f"{'transistors':<16} {ours} and {kit} counted in {schematic.name} and {kit_netlist.name} "
                f"(datasheet {stated_ours:.0f} and {stated_kit:.0f})")
    by_hand = (area / ours) / (kit_area / kit)
    stated = figure(figures, figures_path, "area_per_transistor_ratio")
    tally.check(relative(stated, by_hand) <= RATIO_TOLERANCE,
                f"{'area/transistor':<16} {area / ours:.4f} and {kit_area / kit:.4f} um2  ratio {by_hand:.4f} (datasheet {stated:.4f})")


def main():
    parser = argparse.ArgumentParser(description="Compare a datasheet's figures with a second ngspice run and the kit's Liberty text.")
    parser.add_argument("cell")
    parser.add_argument("--figures", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--run", type=Path)
    parser.add_argument("--kit-lib", type=Path)
    parser.add_argument("--schematic", type=Path)
    parser.add_argument("--kit-netlist", type=Path)
    parser.add_argument("--arc", action="append", help="simulate only this arc (may be given again)")
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    options = parser.parse_args()

    cell = options.cell
    if cell not in CELLS:
        raise InputError(f"no stimulus for cell {cell} (known: {', '.join(CELLS)})")
    spec = CELLS[cell]
    corner = CORNERS[options.corner]
    key = corner["key"]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    pdk = Path(pdk_root) / "ihp-sg13g2"
    figures_path = options.figures or ROOT / "build/datasheets" / f"{cell}.figures"
    netlist = options.netlist or ROOT / "build/extracted" / f"{cell}.spice"
    run = options.run or ROOT / "build/runs/datasheet" / cell / ("" if key == "typ" else key)
    kit_lib = options.kit_lib or pdk / "libs.ref/sg13g2_stdcell/lib" / corner["kit_lib"]
    schematic = options.schematic or ROOT / "cells" / cell / f"{cell}.spice"
    kit_netlist = options.kit_netlist or pdk / KIT_NETLIST
    arcs = [arc for arc in spec["arcs"] if not options.arc or arc["arc"] in options.arc]
    unknown = set(options.arc or []) - {arc["arc"] for arc in spec["arcs"]}
    if unknown:
        raise InputError(f"{cell} has no arc {', '.join(sorted(unknown))} (known: {', '.join(a['arc'] for a in spec['arcs'])})")

    # datasheet figures
    figures = read_figures(figures_path)
    if figures.get("cell") != cell or figures.get("kit_cell") != spec["kit_cell"]:
        raise InputError(f"{figures_path}: cell {figures.get('cell')} beside {figures.get('kit_cell')}, not {cell} beside {spec['kit_cell']}")
    load_pf = LOAD_PF * spec["drive"]
    vdd = corner["vdd"]
    if relative(figure(figures, figures_path, "slew_ns"), SLEW_NS) > 1e-9 or relative(figure(figures, figures_path, "load_pf"), load_pf) > 1e-9:
        raise InputError(f"{figures_path}: the datasheet's point is not {SLEW_NS} ns and {load_pf} pF")
    if relative(figure(figures, figures_path, f"{key}.vdd_v"), vdd) > 1e-9:
        raise InputError(f"{figures_path}: the {corner['title']} corner is not at {vdd} V")
    for name in required_figures(spec, arcs, key):
        figure(figures, figures_path, name)
    if not kit_lib.is_file():
        raise InputError(f"{kit_lib}: no such file")
    kit_text = kit_cell_text(kit_lib.read_text(), spec["kit_cell"], kit_lib)
    counts = None
    if spec.get("per_transistor"):
        counts = ((count_transistors(schematic, cell), schematic), (count_transistors(kit_netlist, spec["kit_cell"]), kit_netlist))
    ports = subckt_ports(netlist, cell)

    tally = Tally()
    for arc in arcs:
        check_arc(tally, cell, spec, arc, corner, figures, figures_path, netlist, ports, kit_text, kit_lib, pdk, run)

    print(f"{cell} beside {spec['kit_cell']}, {corner['title']} corner")
    if spec.get("checks"):
        check_constraints(tally, spec, key, figures, figures_path, kit_text, kit_lib)
    if spec.get("pulses"):
        check_pulses(tally, spec, key, figures, figures_path, kit_text, kit_lib)
    check_area(tally, spec, figures, figures_path, kit_text, kit_lib, counts)
    leakage_kit = re.search(r"cell_leakage_power : ([-+0-9.eE]+);", kit_text)
    if not leakage_kit:
        raise InputError(f"{kit_lib}: {spec['kit_cell']} has no cell_leakage_power")
    leakage_kit = float(leakage_kit.group(1))
    by_hand = figure(figures, figures_path, f"{key}.leakage_pw") / leakage_kit
    stated = figure(figures, figures_path, f"{key}.leakage_ratio")
    tally.check(relative(stated, by_hand) <= RATIO_TOLERANCE, f"{'leakage':<16} kit {leakage_kit:.6g} pW  ratio {by_hand:.4f} (datasheet {stated:.4f})")

    print(f"hand check {cell}: {tally.passed} of {tally.passed + tally.failed} comparisons agree")
    return 0 if tally.failed == 0 else 1


# ----------------------------------------------------------------------------
# Tests of the check itself (python3 -m unittest hand_check)
# ----------------------------------------------------------------------------

KIT_SAMPLE = """  cell (kit_latch) {
    area : 30.8448;
    pin (Q) {
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \\
            "0.1, 0.2", \\
            "0.3, 0.4" \\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (T) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("1.1, 1.2", "1.3, 1.4");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (P) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ("0.01, 0.02", "0.03, 0.04");
        }
      }
    }
    pin (D) {
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (C) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ("0.1, 0.08", "0.2, 0.19");
        }
      }
    }
    pin (GATE) {
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw) {
          index_1 ("0.0186, 0.51636, 1.263");
          values ( \\
            "0.12, 0.85, 2.08" \\
          );
        }
      }
    }
  }
"""


class Limits(unittest.TestCase):
    def test_tolerances_just_inside_and_just_past(self):
        for tolerance in (DELAY_TOLERANCE, ENERGY_TOLERANCE):
            self.assertTrue(agrees(1.0 + 0.999 * tolerance, 1.0, tolerance))
            self.assertFalse(agrees(1.0 + 1.001 * tolerance, 1.0, tolerance))
            self.assertFalse(agrees(1.0 - 1.001 * tolerance, 1.0, tolerance))
            self.assertFalse(agrees(2.0, 1.0, tolerance))
            self.assertFalse(agrees(0.5, 1.0, tolerance))

    def test_a_swap_shows_in_both_orders(self):
        longer_fall = {"rise_delay": 0.20, "fall_delay": 0.25}
        longer_rise = {"rise_delay": 0.25, "fall_delay": 0.20}
        self.assertTrue(order_check(longer_fall, longer_fall))
        self.assertTrue(order_check(longer_rise, longer_rise))
        self.assertFalse(order_check(longer_rise, longer_fall))
        self.assertFalse(order_check(longer_fall, longer_rise))
        close = {"rise_delay": 0.3215, "fall_delay": 0.3186}
        self.assertIsNone(order_check(close, close))
        # apart by a share of the longer delay
        self.assertIsNone(order_check(longer_fall, {"rise_delay": 1.0, "fall_delay": 1.0 / (1.0 - 0.99 * DELAY_TOLERANCE)}))
        self.assertIsNotNone(order_check(longer_fall, {"rise_delay": 1.0, "fall_delay": 1.0 / (1.0 - 1.01 * DELAY_TOLERANCE)}))

    def test_output_must_reach_the_rails(self):
        vdd = 1.2
        good = {"rise_delay": 3e-10, "rise_transition": 1e-10, "rise_charge": -5e-14, "rise_quiet_before": 0.0, "rise_quiet_after": 0.0,
                "rise_out_before": 0.0, "rise_out_after": vdd, "fall_delay": 3e-10, "fall_transition": 1e-10, "fall_charge": -5e-14,
                "fall_quiet_before": 0.0, "fall_quiet_after": 0.0, "fall_out_before": vdd, "fall_out_after": 0.0}
        self.assertAlmostEqual(second_figures(good, vdd, LOAD_PF)["fall_energy"], 0.06)
        second_figures(dict(good, rise_out_after=vdd * (1 - 0.99 * RAIL_SHARE)), vdd, LOAD_PF)
        with self.assertRaises(InputError):
            second_figures(dict(good, rise_out_after=vdd * (1 - 1.01 * RAIL_SHARE)), vdd, LOAD_PF)
        with self.assertRaises(InputError):
            second_figures(dict(good, fall_out_before=0.0, fall_out_after=vdd), vdd, LOAD_PF)

    def test_the_input_edge_follows_the_last_vector(self):
        gate = CELLS["crt_tnul_x1"]["arcs"][1]
        self.assertEqual((input_way(gate, "rise"), input_way(gate, "fall")), ("RISE", "RISE"))
        data = CELLS["crt_tnul_x1"]["arcs"][0]
        self.assertEqual((input_way(data, "rise"), input_way(data, "fall")), ("RISE", "FALL"))
        text = deck("crt_tnul_x1", gate, Path("x.spice"), ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"], CORNERS["typ"], LOAD_PF, Path("pdk"))
        self.assertIn("TRIG v(gate1_fall) VAL=0.6 RISE=1", text)
        self.assertIn("TARG v(q_fall) VAL=0.6 FALL=1", text)
        self.assertIn("vgate2_rise gate2_rise 0 pwl(0.000000n 1.2)", text)
        with self.assertRaises(InputError):
            deck("crt_tnul_x1", gate, Path("x.spice"), ["D", "GATE1", "Q", "VDD", "VSS"], CORNERS["typ"], LOAD_PF, Path("pdk"))
        slow = deck("crt_tnul_x1", gate, Path("x.spice"), ["D", "GATE1", "GATE2", "Q", "VDD", "VSS"], CORNERS["slow"], LOAD_PF, Path("pdk"))
        self.assertIn("cornerMOSlv.lib mos_ss", slow)
        self.assertIn(".temp 125.0", slow)
        self.assertIn("TRIG v(gate1_fall) VAL=0.54 RISE=1", slow)

    def test_kit_tables_by_timing_type(self):
        cell = kit_cell_text(KIT_SAMPLE, "kit_latch", "kit.lib")
        self.assertEqual(kit_table(cell, "Q", "D", "timing", "cell_rise", "kit.lib")[2], [[0.1, 0.2], [0.3, 0.4]])
        self.assertEqual(kit_table(cell, "Q", "GATE", "timing", "cell_rise", "kit.lib", "rising_edge")[2], [[1.1, 1.2], [1.3, 1.4]])
        self.assertEqual(kit_table(cell, "Q", "D", "internal_power", "rise_power", "kit.lib")[2], [[0.01, 0.02], [0.03, 0.04]])
        # the GATE arc must not lend its table to a combinational GATE arc
        with self.assertRaisesRegex(InputError, "no combinational timing from GATE"):
            kit_table(cell, "Q", "GATE", "timing", "cell_rise", "kit.lib")
        with self.assertRaisesRegex(InputError, "no cell_fall"):
            kit_table(cell, "Q", "D", "timing", "cell_fall", "kit.lib")
        with self.assertRaisesRegex(InputError, "not a number"):
            kit_table(cell.replace("0.3, 0.4", "0.3, x"), "Q", "D", "timing", "cell_rise", "kit.lib")
        with self.assertRaisesRegex(InputError, "do not fill"):
            kit_table(cell.replace('"0.3, 0.4"', '"0.3"'), "Q", "D", "timing", "cell_rise", "kit.lib")
        with self.assertRaisesRegex(InputError, "no cell"):
            kit_cell_text(KIT_SAMPLE, "other", "kit.lib")
        with self.assertRaisesRegex(InputError, "not closed"):
            kit_blocks(cell[:cell.index("internal_power")].rstrip().rstrip("}"), "timing")

    def test_constraints_are_interpolated(self):
        cell = kit_cell_text(KIT_SAMPLE, "kit_latch", "kit.lib")
        index_1, index_2, rows = kit_table(cell, "D", "GATE", "timing", "rise_constraint", "kit.lib", "setup_falling")
        w = (SLEW_NS - 0.0186) / (0.51636 - 0.0186)
        by_hand = (1 - w) * (1 - w) * 0.1 + w * (1 - w) * 0.2 + (1 - w) * w * 0.08 + w * w * 0.19
        self.assertAlmostEqual(interpolate(index_1, index_2, rows, SLEW_NS, SLEW_NS), by_hand, places=12)
        self.assertAlmostEqual(interpolate(index_1, index_2, rows, 0.51636, 0.0186), 0.2, places=12)
        with self.assertRaises(InputError):
            interpolate(index_1, index_2, rows, 0.6, SLEW_NS)
        with self.assertRaisesRegex(InputError, "no hold_falling timing"):
            kit_table(cell, "D", "GATE", "timing", "rise_constraint", "kit.lib", "hold_falling")

    def test_pulse_widths_are_read_along_their_one_index(self):
        cell = kit_cell_text(KIT_SAMPLE, "kit_latch", "kit.lib")
        index, values = kit_width(cell, "GATE", "kit.lib")
        self.assertEqual((index, values), ([0.0186, 0.51636, 1.263], [0.12, 0.85, 2.08]))
        w = (SLEW_NS - 0.0186) / (0.51636 - 0.0186)
        self.assertAlmostEqual(interpolate(index, [0.0, 1.0], [[v, v] for v in values], SLEW_NS, 0.0), 0.12 + 0.73 * w, places=12)
        with self.assertRaisesRegex(InputError, "no min_pulse_width"):
            kit_width(cell, "D", "kit.lib")
        with self.assertRaisesRegex(InputError, "do not fill"):
            kit_width(cell.replace("0.85, 2.08", "0.85"), "GATE", "kit.lib")
        with self.assertRaisesRegex(InputError, "not a number"):
            kit_width(cell.replace("0.85, 2.08", "0.85, x"), "GATE", "kit.lib")

    def test_transistor_counts(self):
        netlist = (".subckt cell A Y VDD VSS\n* comment\nXM1 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2\n"
                   "XM2 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u m=3\nR1 A Y 1k\n.ends\n.subckt other A\nXM3 A A A A sg13_lv_nmos\n.ends\n")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.spice"

            def count(text, cell="cell"):
                path.write_text(text)
                return count_transistors(path, cell)
            self.assertEqual(count(netlist), 4)
            for broken, message in [(netlist.replace("R1 A Y 1k", "X4 A Y inverter"), "no transistor"),
                                    (netlist.replace("m=3", "m=0"), "multiplier"),
                                    (netlist.replace("m=3", "m=x"), "multiplier"),
                                    (netlist.replace("ng=2\n", "ng=2\n+ m=2\n"), "continuation"),
                                    (".subckt cell A\nR1 A 0 1\n.ends\n", "no transistors")]:
                with self.assertRaisesRegex(InputError, message):
                    count(broken)
            with self.assertRaisesRegex(InputError, "no .subckt missing"):
                count(netlist, "missing")
            with self.assertRaisesRegex(InputError, "no such file"):
                count_transistors(Path(folder) / "none.spice", "cell")

    def test_every_compared_figure_is_required(self):
        spec = CELLS["crt_tnul_x1"]
        names = required_figures(spec, spec["arcs"], "typ")
        self.assertEqual(len(names), 4 + 3 + 3 * 6 * 3 + 4 * 2 * 3 + 2 * 3)
        self.assertIn("slow.GATE2_pulse.width_ratio", required_figures(spec, [], "slow"))
        self.assertIn("typ.GATE2_Q.fall_energy_pj", names)
        self.assertIn("typ.D_GATE1_hold.fall_difference_ns", names)
        self.assertNotIn("transistors_count", required_figures(CELLS["crt_ce2_x1"], CELLS["crt_ce2_x1"]["arcs"], "typ"))
        self.assertIn("slow.D_GATE2_setup.fall_kit_ns", required_figures(spec, [], "slow"))

    def test_figures_files_that_cannot_be_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "cell.figures"
            with self.assertRaisesRegex(InputError, "no such file"):
                read_figures(path)
            path.write_text("# header\ncell = crt_tnul_x1\nload_pf = 0.0234\nbroken line\n")
            with self.assertRaisesRegex(InputError, "not name = value"):
                read_figures(path)
            path.write_text("load_pf = plenty\nslew_ns = nan\n")
            figures = read_figures(path)
            with self.assertRaisesRegex(InputError, "is not a number"):
                figure(figures, path, "load_pf")
            with self.assertRaisesRegex(InputError, "not finite"):
                figure(figures, path, "slew_ns")
            with self.assertRaisesRegex(InputError, "no typ.D_Q.rise_delay_ns"):
                figure(figures, path, "typ.D_Q.rise_delay_ns")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"hand check: {error}", file=sys.stderr)
        sys.exit(2)
