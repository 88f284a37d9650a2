#!/usr/bin/env python3
# ==============================================================================
# hand_check.py  transparent supply current against C V f
# ==============================================================================

import argparse
import math
import re
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELL = "crt_tnul_x1"
CORNER = "typ_1p20V_25C"

FREQUENCY_HZ = 50e6
TOLERANCE = 1.5
Q_LOAD_FF = 2.0

# Switched capacitance of the kit's lv devices, printed by one run of
# tests/transparent/device_caps.sp at the typical corner (ngspice -b, PDK_ROOT
# set). Gate figures are per um2 of W L and per um of W, drain figures per um2
# of ad, per um of pd and per um of W. The PSP cards give only zero-bias
# junction figures, which the measured ones sit below as expected:
# sg13g2_moslv_parm.lib, sg13g2_lv_nmos_psp, cjorbot = 0.976 fF/um2 and
# cjorsti = 0.0253 fF/um, and sg13g2_lv_pmos_psp, cjorbot = 0.863 fF/um2 and
# cjorsti = 0.0319 fF/um. The gate's charge over a swing follows from toxo only
# through the whole PSP core, so it is measured. The PMOS width term comes out
# negative, because the fit over two lengths sees a channel shorter than drawn,
# so it holds only beside the area term and for lengths of 0.13 to 0.39 um.
DEVICES = {
    "sg13_lv_nmos": {"gate_area": 9.1674, "gate_width": 0.0820, "drain_area": 0.8270, "drain_perimeter": 0.01989, "drain_width": 0.4809},
    "sg13_lv_pmos": {"gate_area": 9.1175, "gate_width": -0.2661, "drain_area": 0.7216, "drain_perimeter": 0.02697, "drain_width": 0.3374},
}

# Nets that swing with D while GATE1 and GATE2 are high: D and its inverse,
# the write path, the storage nodes, the output pair, and the stack nodes h4
# and h8, which the write discharges through MN3 and MN10 before n3 and n7
# follow. The other stack nodes and the clocked elements' inner nodes stay
# near a rail, or move by about half the supply at most (h11, h12). Every net
# counts with the full supply, although D and the nets it writes through pass
# devices are charged from the bench's source, and the stacked nodes and the
# write path's middle nodes swing 0.75 to 1 V. Short-circuit current in the
# edges is left out.
TOGGLING = [
    "D", "dn", "mq", "qs", "m4",
    "w1", "w2", "w3", "w4", "w5", "w6",
    "n1", "n2", "n3", "n4", "n5", "n6", "n7", "n8", "n9", "n10", "n11",
    "h4", "h8", "qn", "Q",
]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.I)


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def read_netlist(path, cell=CELL):
    """Devices and capacitors of one .subckt. Any other card fails, because its
    capacitance would go uncounted."""
    if not path.is_file():
        raise InputError(f"{path}: no such file (run make extract)")
    devices, capacitors = [], []
    inside = found = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        where = f"{path}:{number}"
        if card == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found |= inside
            continue
        if not inside:
            continue
        if card == ".ends":
            inside = False
        elif card.startswith("+"):
            raise InputError(f"{where}: continuation lines are not read")
        elif card.startswith("x"):
            if len(words) < 6 or words[5] not in DEVICES:
                raise InputError(f"{where}: '{line.strip()}' is no lv transistor of the kit")
            values = {}
            for word in words[6:]:
                key, equals, text = word.partition("=")
                if not equals:
                    raise InputError(f"{where}: '{word}' is not key=value")
                values[key.lower()] = text
            size = {}
            for key in ("w", "l", "ad", "pd", "as", "ps"):
                if key not in values:
                    raise InputError(f"{where}: {words[0]} has no {key}")
                try:
                    size[key] = spice_number(values[key])
                except ValueError:
                    raise InputError(f"{where}: {words[0]} {key}={values[key]} is not a number") from None
            drain, gate, source = words[1:4]
            devices.append({"name": words[0], "model": words[5], "drain": drain, "gate": gate, "source": source, **size})
        elif card.startswith("c"):
            if len(words) != 4:
                raise InputError(f"{where}: '{line.strip()}' is not a two-net capacitor")
            try:
                farads = spice_number(words[3])
            except ValueError:
                raise InputError(f"{where}: {words[0]} = {words[3]} is not a number") from None
            capacitors.append((words[1], words[2], farads))
        else:
            raise InputError(f"{where}: '{words[0]}' is a card this check does not read")
    if not found:
        raise InputError(f"{path}: no .subckt {cell}")
    if not devices:
        raise InputError(f"{path}: {cell} has no transistors")
    return devices, capacitors


def net_capacitance_ff(net, devices, capacitors):
    """Wire capacitance to every other net, and the gates and diffusions on the net."""
    wire = sum(farads for a, b, farads in capacitors if net in (a, b) and a != b) * 1e15
    device = 0.0
    for d in devices:
        figures = DEVICES[d["model"]]
        width, length = d["w"] * 1e6, d["l"] * 1e6
        if d["gate"] == net:
            device += figures["gate_area"] * width * length + figures["gate_width"] * width
        for side, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if d[side] == net:
                device += (figures["drain_area"] * d[area] * 1e12 + figures["drain_perimeter"] * d[perimeter] * 1e6
                           + figures["drain_width"] * width)
    return wire, device


def switched_capacitance(devices, capacitors, path, nets=TOGGLING):
    known = {n for a, b, _ in capacitors for n in (a, b)} | {d[k] for d in devices for k in ("drain", "gate", "source")}
    missing = [net for net in nets if net not in known]
    if missing:
        raise InputError(f"{path}: no net {', '.join(missing)}")
    table = {net: net_capacitance_ff(net, devices, capacitors) for net in nets}
    return table, sum(wire + device for wire, device in table.values()) + Q_LOAD_FF


# ------------------------------------------------------------------------------
# Simulated current
# ------------------------------------------------------------------------------

def read_run(log):
    """The current and the supply of one signoff sim run of the bench, from its
    log and the deck beside it."""
    deck = log.with_name("run.sp")
    for path in (log, deck):
        if not path.is_file():
            raise InputError(f"{path}: no such file (run signoff sim signoff/crest.toml transparent --corner {CORNER})")
    values = re.findall(r"^\s*current_ua\s*=\s*(\S+)", log.read_text(), re.M)
    if len(values) != 1:
        raise InputError(f"{log}: {len(values)} lines of current_ua, not one")
    try:
        current = spice_number(values[0])
    except ValueError:
        raise InputError(f"{log}: current_ua = '{values[0]}' is not a number") from None
    if current <= 0:
        raise InputError(f"{log}: current_ua = {current} is not a current drawn from VDD")
    header = deck.read_text()
    corner = re.search(r"^\* run at (\w+), ([0-9.]+) V, ([-0-9.]+) C", header, re.M)
    if not corner or corner.group(1) != "tt" or float(corner.group(3)) != 25.0:
        raise InputError(f"{deck}: not a run at the typical corner, whose device figures this check holds")
    return current, float(corner.group(2))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def agrees(current_ua, estimate_ua):
    ratio = current_ua / estimate_ua
    return 1.0 / TOLERANCE <= ratio <= TOLERANCE, ratio


def check(netlist, log, quiet=False):
    devices, capacitors = read_netlist(netlist)
    table, total_ff = switched_capacitance(devices, capacitors, netlist)
    current, vdd = read_run(log)
    estimate = total_ff * 1e-15 * vdd * FREQUENCY_HZ * 1e6
    ok, ratio = agrees(current, estimate)
    if not quiet:
        print(f"{'net':<6} {'wire fF':>8} {'device fF':>10}")
        for net, (wire, device) in table.items():
            print(f"{net:<6} {wire:8.3f} {device:10.3f}")
        print(f"{'load':<6} {Q_LOAD_FF:8.3f}")
        print(f"switched {total_ff:.2f} fF at {vdd} V and {FREQUENCY_HZ / 1e6:.0f} MHz: C V f = {estimate:.3f} uA")
        print(f"simulated {current:.3f} uA, ratio {ratio:.3f} (limits {1 / TOLERANCE:.3f} to {TOLERANCE})")
        print(f"transparent hand check: {'agrees' if ok else 'DISAGREES'}")
    return ok


def main():
    parser = argparse.ArgumentParser(description="Compare the transparent supply current of crt_tnul_x1 with C V f of its switched nets.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted" / f"{CELL}.spice")
    parser.add_argument("--log", type=Path, default=ROOT / "build/transparent/spec/transparent" / CORNER / "run.log")
    options = parser.parse_args()
    return 0 if check(options.netlist, options.log) else 1


# ------------------------------------------------------------------------------
# Tests of the check itself (python3 -m unittest hand_check)
# ------------------------------------------------------------------------------

def sample_netlist():
    """One inverter and one wire capacitor for every toggling net."""
    lines = [f".subckt {CELL} D GATE1 GATE2 Q VDD VSS"]
    for index, net in enumerate(TOGGLING):
        lines.append(f"X{2 * index} {net} D VSS VSS sg13_lv_nmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.42u l=0.13u pre_layout=0")
        lines.append(f"X{2 * index + 1} {net} D VDD VDD sg13_lv_pmos ad=79.5f pd=1.3u as=0.3p ps=2.2u w=0.64u l=0.13u pre_layout=0")
        lines.append(f"C{index} {net} VSS 1.5f")
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n"


def sample_run(folder, current, header="* run at tt, 1.2 V, 25 C"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"{header}\n.param vdd=1.2\n")
    (folder / "run.log").write_text(f"No. of Data Rows : 24252\ncurrent_ua          =  {current} from=  4.100000e-08 to=  2.410000e-07\n")
    return folder / "run.log"


class Limits(unittest.TestCase):
    def setUp(self):
        scratch = tempfile.TemporaryDirectory()
        self.addCleanup(scratch.cleanup)
        self.folder = Path(scratch.name)
        self.netlist = self.folder / f"{CELL}.spice"
        self.netlist.write_text(sample_netlist())
        devices, capacitors = read_netlist(self.netlist)
        self.estimate = switched_capacitance(devices, capacitors, self.netlist)[1] * 1e-15 * 1.2 * FREQUENCY_HZ * 1e6

    def run_with(self, current, **options):
        return check(self.netlist, sample_run(self.folder / "run", f"{current:.9e}", **options), quiet=True)

    def test_just_inside_and_just_past_each_bound(self):
        self.assertTrue(self.run_with(1.49 * self.estimate))
        self.assertTrue(self.run_with(self.estimate / 1.49))
        self.assertFalse(self.run_with(1.51 * self.estimate))
        self.assertFalse(self.run_with(self.estimate / 1.51))

    def test_capacitance_by_hand(self):
        nmos, pmos = DEVICES["sg13_lv_nmos"], DEVICES["sg13_lv_pmos"]
        drains = (nmos["drain_area"] * 0.2 + nmos["drain_perimeter"] * 1.8 + nmos["drain_width"] * 0.42
                  + pmos["drain_area"] * 0.0795 + pmos["drain_perimeter"] * 1.3 + pmos["drain_width"] * 0.64)
        devices, capacitors = read_netlist(self.netlist)
        wire, device = net_capacitance_ff("n4", devices, capacitors)
        self.assertAlmostEqual(wire, 1.5, places=9)
        self.assertAlmostEqual(device, drains, places=9)
        gates = len(TOGGLING) * (nmos["gate_area"] * 0.42 * 0.13 + nmos["gate_width"] * 0.42
                                 + pmos["gate_area"] * 0.64 * 0.13 + pmos["gate_width"] * 0.64)
        self.assertAlmostEqual(net_capacitance_ff("D", devices, capacitors)[1], drains + gates, places=9)
        total = switched_capacitance(devices, capacitors, self.netlist)[1]
        self.assertAlmostEqual(total, len(TOGGLING) * (1.5 + drains) + gates + 2.0, places=9)

    def test_netlists_that_cannot_be_read(self):
        good = sample_netlist()
        for broken, message in [
            (good.replace("w=0.42u l=0.13u", "w=0.42u", 1), "has no l"),
            (good.replace("ad=0.2p", "ad=plenty", 1), "is not a number"),
            (good.replace("1.5f", "1.5x", 1), "is not a number"),
            (good.replace("sg13_lv_nmos", "sg13_hv_nmos", 1), "no lv transistor"),
            (good.replace("C0 D VSS 1.5f", "R0 D VSS 10"), "does not read"),
            (good.replace("pre_layout=0\n", "\n+ pre_layout=0\n", 1), "continuation"),
            (good.replace(f".subckt {CELL}", ".subckt other"), "no .subckt"),
        ]:
            self.netlist.write_text(broken)
            with self.assertRaisesRegex(InputError, message):
                check(self.netlist, sample_run(self.folder / "run", "1.0e+01"), quiet=True)
        with self.assertRaisesRegex(InputError, "no such file"):
            read_netlist(self.folder / "none.spice")

    def test_a_missing_net_fails(self):
        text = "\n".join(line for line in sample_netlist().splitlines() if " h8 " not in f" {line} ") + "\n"
        self.netlist.write_text(text)
        with self.assertRaisesRegex(InputError, "no net h8"):
            check(self.netlist, sample_run(self.folder / "run", "1.0e+01"), quiet=True)

    def test_runs_that_cannot_be_read(self):
        with self.assertRaisesRegex(InputError, "no such file"):
            check(self.netlist, self.folder / "none" / "run.log", quiet=True)
        for value, message in [("garbled", "not a number"), ("nan", "not a number"), ("-1.3e+01", "not a current")]:
            with self.assertRaisesRegex(InputError, message):
                self.run_with_text(value)
        log = sample_run(self.folder / "run", "1.0e+01")
        log.write_text("No. of Data Rows : 24252\n")
        with self.assertRaisesRegex(InputError, "0 lines of current_ua"):
            check(self.netlist, log, quiet=True)
        log.write_text("current_ua = 1.0e+01\ncurrent_ua = 1.1e+01\n")
        with self.assertRaisesRegex(InputError, "2 lines of current_ua"):
            check(self.netlist, log, quiet=True)
        with self.assertRaisesRegex(InputError, "typical corner"):
            self.run_with(self.estimate, header="* run at ss, 1.08 V, 125 C")
        (self.folder / "run" / "run.sp").unlink()
        with self.assertRaisesRegex(InputError, "no such file"):
            check(self.netlist, log, quiet=True)

    def run_with_text(self, value):
        return check(self.netlist, sample_run(self.folder / "run", value), quiet=True)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except InputError as error:
        print(f"transparent hand check: {error}", file=sys.stderr)
        sys.exit(2)
