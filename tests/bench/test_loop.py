import re
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import dco  # noqa: E402
import loop  # noqa: E402
from common import BenchError  # noqa: E402

NETLIST = """
* two levels
.subckt leaf vdd vss a y
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends leaf
.subckt pair vdd vss a y
x1 vdd vss a m leaf
x2 vdd vss m y leaf
Nkeep y y vss vss nmos_lvt l=20n nfin=1
Cm m vss 1f
.ends pair
"""


def deck_lines():
    """The committed loop deck with continuation lines joined."""
    lines = []
    for line in loop.DECK.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def bracket_lists(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


class TransistorCount(unittest.TestCase):
    def test_counts_through_instances(self):
        self.assertEqual(loop.count_transistors(NETLIST, ["leaf"]), 2)
        self.assertEqual(loop.count_transistors(NETLIST, ["pair"]), 5)
        self.assertEqual(loop.count_transistors(NETLIST, ["pair", "leaf"]), 7)

    def test_missing_subcircuit_fails(self):
        with self.assertRaises(BenchError):
            loop.count_transistors(NETLIST, ["nowhere"])
        with self.assertRaises(BenchError):
            loop.count_transistors(NETLIST.replace(".subckt leaf", ".subckt other"), ["pair"])


class Registers(unittest.TestCase):
    registers = {"n_sel": 1, "gear5_kp_select": 0, "start_gear": 3, "preset_fine": 0x8001, "preset_band": 16,
                 "lock_threshold": 4, "lock_window": 16, "shift_threshold": 4, "gear_min_cycles": 10,
                 "ki_codes": 0x24_59B}

    def test_fields_and_gears(self):
        values = loop.register_values(self.registers)
        self.assertEqual(values["preset_fine"], 0x8001)
        self.assertEqual(values["n_sel"], 1)
        self.assertEqual([values[f"ki_gear{gear}"] for gear in range(1, 6)], [0xB, 0x9, 0x5, 0x4, 0x2])
        self.assertNotIn("ki_codes", values)

    def test_value_too_wide_fails(self):
        with self.assertRaises(BenchError):
            loop.register_values(dict(self.registers, preset_band=32))
        with self.assertRaises(BenchError):
            loop.register_values(dict(self.registers, start_gear=-1))

    def test_port_order(self):
        ports = loop.logic_ports()
        self.assertEqual(len(ports), 31 + 27 + 20)
        self.assertEqual(ports[:3], ["dn_sel1", "dn_sel0", "dgear5_kp_select0"])
        self.assertEqual(ports[27:31], ["dearly", "dreset_source", "ddiv4", "dref"])
        self.assertEqual(ports[31], "dlock_threshold6")
        self.assertEqual(ports[-1], "dki_codes0")


class Deck(unittest.TestCase):
    def test_title_and_end(self):
        lines = loop.DECK.read_text().splitlines()
        self.assertFalse(lines[0].startswith(("*", ".")))
        self.assertEqual(lines[-1].lower(), ".end")

    def test_logic_ports_match(self):
        lines = deck_lines()
        logic = next(line for line in lines if line.startswith("alogic "))
        inputs, outputs = bracket_lists(logic)
        self.assertEqual(inputs, loop.logic_ports())
        self.assertEqual(outputs, [f"d{port}" for port in loop.OUTPUTS])
        bridge = next(line for line in lines if line.startswith("aoutputs "))
        self.assertEqual(bracket_lists(bridge), [outputs, loop.OUTPUTS])

    def test_every_register_bit_has_its_level(self):
        lines = deck_lines()
        levels = {}
        for line in lines:
            match = re.fullmatch(r"v(\w+) (\w+) 0 \{vdd\*bit\((\w+), (\d+)\)\}", line)
            if match:
                self.assertEqual(match.group(1), match.group(2))
                levels[match.group(2)] = (match.group(3), int(match.group(4)))
        expected = {}
        for name, width in loop.FIELDS:
            if name in loop.SIGNALS:
                continue
            for bit in range(width):
                expected[f"{name}{bit}"] = (f"ki_gear{bit // 4 + 1}", bit % 4) if name == "ki_codes" else (name, bit)
        self.assertEqual(levels, expected)
        bridge = next(line for line in lines if line.startswith("aregisters "))
        analog, digital = bracket_lists(bridge)
        self.assertEqual(sorted(analog), sorted(expected))
        self.assertEqual(digital, [f"d{node}" for node in analog])


class Timing(unittest.TestCase):
    def test_fourth_edge_after_release_is_the_first_decision(self):
        first = 14.3206e-9
        values = loop.timing(first, first + 3 * loop.REFERENCE_PERIOD)
        rises = [values["reference_delay"] + index * values["reference_period"] for index in range(8)]
        after = [time for time in rises if time > loop.RELEASE]
        self.assertAlmostEqual(after[loop.DECISION_EDGE - 1] + loop.EDGE / 2, first, delta=1e-15)
        self.assertEqual(values["reference_on"], 1)

    def test_probe_has_no_periodic_edges(self):
        values = loop.timing(None, 20e-9)
        self.assertEqual(values["reference_on"], 0)
        self.assertGreater(values["reference_delay"], 20e-9)

    def test_decision_too_early_fails(self):
        with self.assertRaises(BenchError):
            loop.timing(loop.RELEASE + 2 * loop.REFERENCE_PERIOD, 1e-6)


class StartState(unittest.TestCase):
    vdd = 0.7

    def netlist(self, cell):
        return (ROOT / "spice" / f"{cell}.sp").read_text()

    def test_every_divider_and_detector_net_has_a_level(self):
        held, guessed = loop.divider_state(self.vdd, {"prescaler", "counter", "bbpd"})
        self.assertFalse(set(held) & set(guessed))
        state = {**held, **guessed}
        for net in dco.local_nets(self.netlist("prescaler"), "prescaler"):
            self.assertIn(f"xprescaler.{net}", state)
        counter = self.netlist("counter")
        for net in dco.local_nets(counter, "counter"):
            self.assertIn(f"xcounter.{net}", state)
        for flop in ("xa", "xb", "xc"):
            for net in dco.local_nets(counter, "counter_tspc"):
                self.assertIn(f"xcounter.{flop}.{net}", state)
        for net in dco.local_nets(self.netlist("bbpd"), "bbpd"):
            self.assertIn(f"xdetector.{net}", state)

    def test_levels_agree_with_the_gates(self):
        held, _ = loop.divider_state(self.vdd, {"prescaler", "counter"})
        level = lambda net: held[net] > self.vdd / 2
        # prescaler feedback and the /4 counter's next-state logic
        self.assertEqual(level("xprescaler.fb"), not level("xprescaler.o2"))
        self.assertEqual(level("div4"), level("xprescaler.o2"))
        self.assertEqual(level("xcounter.da"), not (level("xcounter.oc") or level("xcounter.ob")))
        self.assertEqual(level("div"), not level("xcounter.oa"))
        self.assertEqual(level("div_b"), not level("div"))

    def test_models_drop_their_blocks(self):
        held, guessed = loop.divider_state(self.vdd, {"bbpd"})
        self.assertFalse([net for net in held if net.startswith(("xprescaler.", "xcounter."))])
        self.assertIn("xdetector.q", guessed)


if __name__ == "__main__":
    unittest.main()
