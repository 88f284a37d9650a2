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
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

SLEW_NS = 0.0966
LOAD_PF = 0.0234
SLEW_SHARE = 0.6
GRID_FIRST_LOAD_PF = 0.001

CORNER = {"key": "typ", "section": "mos_tt", "vdd": 1.2, "temp": 25.0, "kit_lib": "sg13g2_stdcell_typ_1p20V_25C.lib"}

HOLD_NS = 1.5
SETUP_RAMP_NS = 0.05
WINDOW_NS = 4.0
QUIET_NS = 0.4
MAX_STEP_NS = 0.001

DELAY_TOLERANCE = 0.03
ENERGY_TOLERANCE = 0.10
RATIO_TOLERANCE = 0.001

# One arc per cell, with the vectors that set up each output edge before the input moves.
CELLS = {
    "crt_ce2_x1": {
        "arc": "A_Y", "input": "A", "output": "Y", "drive": 1,
        "rise": ["A=0 B=0", "A=0 B=1"], "fall": ["A=1 B=1", "A=1 B=0"],
        "kit_cell": "sg13g2_dlhq_1", "kit_output": "Q", "kit_related": "D",
    },
    "crt_rdz_x2": {
        "arc": "A_Z", "input": "A", "output": "Z", "drive": 2,
        "rise": ["A=0 OE=1"], "fall": ["A=1 OE=1"],
        "kit_cell": "sg13g2_ebufn_2", "kit_output": "Z", "kit_related": "A",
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
    starts = [m.start() for m in re.finditer(rf"\n\s*{kind} \(\) \{{", pin_text)]
    return [pin_text[s:starts[i + 1] if i + 1 < len(starts) else len(pin_text)] for i, s in enumerate(starts)]


def kit_table(cell_text, output, related, kind, table, path):
    pin_start = cell_text.find(f"pin ({output})")
    if pin_start < 0:
        raise InputError(f"{path}: no pin ({output})")
    pin_end = cell_text.find("\n    pin (", pin_start + 1)
    pin_text = cell_text[pin_start:pin_end if pin_end > 0 else len(cell_text)]
    for block in kit_blocks(pin_text, kind):
        if f'related_pin : "{related}";' not in block:
            continue
        if kind == "timing" and "timing_type : combinational;" not in block:
            continue
        match = re.search(rf'{table} \([^)]*\) \{{\s*index_1 \("([^"]*)"\);\s*index_2 \("([^"]*)"\);\s*values \((.*?)\);', block, re.S)
        if not match:
            raise InputError(f"{path}: pin {output} has no {table} in its {kind} from {related}")
        numbers = lambda text: [float(word) for word in text.split(",")]
        rows = [numbers(row) for row in re.findall(r'"([^"]*)"', match.group(3))]
        return numbers(match.group(1)), numbers(match.group(2)), rows
    raise InputError(f"{path}: pin {output} has no {kind} from {related}")


def grid_value(index_1, index_2, rows, slew, load):
    """The value at a grid point. An index that starts above the grid's first load
    counts the pin's own capacitance, so the load is looked for past that offset."""
    offset = index_2[0] - GRID_FIRST_LOAD_PF
    row = [i for i, s in enumerate(index_1) if abs(s - slew) < 1e-9]
    column = [j for j, c in enumerate(index_2) if abs(c - offset - load) < 1e-6]
    if not row or not column:
        return None, offset
    return rows[row[0]][column[0]], offset


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------

def levels(vector):
    out = {}
    for word in vector.split():
        pin, _, level = word.partition("=")
        out[pin] = level == "1"
    return out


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


def deck(cell, spec, netlist, ports, vdd, load_pf, pdk):
    ramp = SLEW_NS / SLEW_SHARE
    lines = [
        f"* {cell} {spec['input']} to {spec['output']}, second simulation at {SLEW_NS} ns and {load_pf} pF, typical corner",
        f".lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib {CORNER['section']}",
        ".option method=gear trtol=0.15 reltol=1e-4",
        f".temp {CORNER['temp']}",
        f'.include "{netlist}"',
    ]
    windows = {}
    stop = 0.0
    for edge in ("rise", "fall"):
        vectors = spec[edge]
        inputs = list(levels(vectors[0]))
        for pin in [spec["input"], spec["output"], "VDD", "VSS"] + inputs:
            if pin not in ports:
                raise InputError(f"{netlist}: .subckt {cell} has no port {pin}")
        nodes = {pin: f"{pin.lower()}_{edge}" for pin in ports}
        nodes["VSS"] = "0"
        edge_time = len(vectors) * HOLD_NS
        lines.append(f"x{edge} {' '.join(nodes[p] for p in ports)} {cell}")
        lines.append(f"vvdd_{edge} {nodes['VDD']} 0 {vdd}")
        lines.append(f"cload_{edge} {nodes[spec['output']]} 0 {load_pf}p")
        for pin in inputs:
            lines.append(source(pin, nodes[pin], vectors, spec["input"], vdd, edge_time, ramp))
        windows[edge] = (edge_time, nodes)
        stop = max(stop, edge_time + WINDOW_NS + QUIET_NS)

    lines.append(f".tran 1p {stop:.6f}n 0 {MAX_STEP_NS}n")
    for edge, (start, nodes) in windows.items():
        output, input_node = f"v({nodes[spec['output']]})", f"v({nodes[spec['input']]})"
        way = "RISE" if edge == "rise" else "FALL"
        low, mid, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
        first, second = (low, high) if edge == "rise" else (high, low)
        td = f"TD={start - 0.05:.6f}n"
        end = start + WINDOW_NS
        lines += [
            f".meas tran {edge}_delay TRIG {input_node} VAL={mid} {way}=1 {td} TARG {output} VAL={mid} {way}=1 {td}",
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


def simulate(cell, spec, netlist, ports, vdd, load_pf, pdk, run):
    run.mkdir(parents=True, exist_ok=True)
    osdi = Path(pdk) / "libs.tech/ngspice/osdi"
    spiceinit = ["set num_threads=1"] + [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    (run / "deck.sp").write_text(deck(cell, spec, netlist.resolve(), ports, vdd, load_pf, pdk))
    with open(run / "ngspice.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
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
        if abs(measured[f"{edge}_out_before"] - start_level) > 0.1 * vdd or abs(measured[f"{edge}_out_after"] - end_level) > 0.1 * vdd:
            raise InputError(f"the {edge} run's output moves from {measured[f'{edge}_out_before']:.3f} V to "
                             f"{measured[f'{edge}_out_after']:.3f} V, not from {start_level} V to {end_level} V")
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


def main():
    parser = argparse.ArgumentParser(description="Compare a datasheet's figures with a second ngspice run and the kit's Liberty text.")
    parser.add_argument("cell")
    parser.add_argument("--figures", type=Path)
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--run", type=Path)
    parser.add_argument("--kit-lib", type=Path)
    options = parser.parse_args()

    cell = options.cell
    if cell not in CELLS:
        raise InputError(f"no stimulus for cell {cell} (known: {', '.join(CELLS)})")
    spec = CELLS[cell]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    pdk = Path(pdk_root) / "ihp-sg13g2"
    figures_path = options.figures or ROOT / "build/datasheets" / f"{cell}.figures"
    netlist = options.netlist or ROOT / "build/extracted" / f"{cell}.spice"
    run = options.run or ROOT / "build/runs/datasheet" / cell
    kit_lib = options.kit_lib or pdk / "libs.ref/sg13g2_stdcell/lib" / CORNER["kit_lib"]

    # datasheet figures
    figures = read_figures(figures_path)
    if figures.get("cell") != cell or figures.get("kit_cell") != spec["kit_cell"]:
        raise InputError(f"{figures_path}: cell {figures.get('cell')} beside {figures.get('kit_cell')}, not {cell} beside {spec['kit_cell']}")
    key = f"{CORNER['key']}.{spec['arc']}"
    load_pf = LOAD_PF * spec["drive"]
    vdd = CORNER["vdd"]
    if relative(figure(figures, figures_path, "slew_ns"), SLEW_NS) > 1e-9 or relative(figure(figures, figures_path, "load_pf"), load_pf) > 1e-9:
        raise InputError(f"{figures_path}: the datasheet's point is not {SLEW_NS} ns and {load_pf} pF")
    if relative(figure(figures, figures_path, f"{CORNER['key']}.vdd_v"), vdd) > 1e-9:
        raise InputError(f"{figures_path}: the typical corner is not at {vdd} V")
    sheet = {name: figure(figures, figures_path, f"{key}.{name}_{'pj' if 'energy' in name else 'ns'}") for name, *_ in QUANTITIES}

    # second simulation
    ports = subckt_ports(netlist, cell)
    measured = simulate(cell, spec, netlist, ports, vdd, load_pf, pdk, run)
    second = second_figures(measured, vdd, load_pf)

    tally = Tally()
    print(f"{cell} {spec['input']} to {spec['output']}, typical corner, slew {SLEW_NS} ns, load {load_pf} pF (run in {run})")
    print("  datasheet against second simulation")
    for name, _, _, tolerance in QUANTITIES:
        unit = "pJ" if "energy" in name else "ns"
        difference = (sheet[name] - second[name]) / second[name]
        tally.check(abs(difference) <= tolerance,
                    f"{name:<16} datasheet {sheet[name]:.6g} {unit}  simulation {second[name]:.6g} {unit}  "
                    f"{100 * difference:+.2f}% (limit {100 * tolerance:.0f}%)")

    # rise against fall
    apart = relative(second["rise_delay"], second["fall_delay"])
    if apart > DELAY_TOLERANCE:
        same_order = (sheet["rise_delay"] > sheet["fall_delay"]) == (second["rise_delay"] > second["fall_delay"])
        tally.check(same_order, f"rise and fall delay differ by {100 * apart:.1f}%, so a swap shows; "
                                f"{'both have the fall delay longer' if second['fall_delay'] > second['rise_delay'] else 'both have the rise delay longer'}"
                                if same_order else f"rise and fall delay differ by {100 * apart:.1f}%, and the datasheet has them the other way round")
    else:
        print(f"  note: rise and fall delay are within {100 * apart:.1f}% of each other, so a swap of the two would not be seen")

    # ratios with the kit, from the kit's Liberty text
    text = kit_lib.read_text() if kit_lib.is_file() else None
    if text is None:
        raise InputError(f"{kit_lib}: no such file")
    kit_text = kit_cell_text(text, spec["kit_cell"], kit_lib)
    print(f"  ratios with {spec['kit_cell']} {spec['kit_related']} to {spec['kit_output']}, read as text from {kit_lib.name}")
    for name, table, kind, _ in QUANTITIES:
        unit = "pj" if "energy" in name else "ns"
        index_1, index_2, rows = kit_table(kit_text, spec["kit_output"], spec["kit_related"], kind, table, kit_lib)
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
    leakage_kit = re.search(r"cell_leakage_power : ([-+0-9.eE]+);", kit_text)
    if not leakage_kit:
        raise InputError(f"{kit_lib}: {spec['kit_cell']} has no cell_leakage_power")
    leakage_kit = float(leakage_kit.group(1))
    by_hand = figure(figures, figures_path, f"{CORNER['key']}.leakage_pw") / leakage_kit
    stated = figure(figures, figures_path, f"{CORNER['key']}.leakage_ratio")
    tally.check(relative(stated, by_hand) <= RATIO_TOLERANCE, f"{'leakage':<16} kit {leakage_kit:.6g} pW  ratio {by_hand:.4f} (datasheet {stated:.4f})")

    print(f"hand check {cell}: {tally.passed} of {tally.passed + tally.failed} comparisons agree")
    return 0 if tally.failed == 0 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"hand check: {error}", file=sys.stderr)
        sys.exit(2)
