import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "bench"))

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


class LogicPorts(unittest.TestCase):
    registers = {"n_sel": 1, "gear5_kp_select": 0, "start_gear": 3, "preset_fine": 0x8001, "preset_band": 16,
                 "lock_threshold": 4, "lock_window": 16, "shift_threshold": 4, "gear_min_cycles": 10,
                 "ki_codes": 0x24_59B}

    def test_widths_and_order(self):
        ports = loop.logic_ports(self.registers)
        self.assertEqual(len(ports), 31 + 27 + 20)
        self.assertEqual(ports[:2], ["lo", "hi"])
        self.assertEqual(ports[6:22], ["hi"] + ["lo"] * 14 + ["hi"])
        self.assertEqual(ports[27:31], ["dearly", "drst", "ddiv4", "dref"])
        self.assertEqual(ports[-4:], ["hi", "lo", "hi", "hi"])

    def test_value_too_wide_fails(self):
        with self.assertRaises(BenchError):
            loop.logic_ports(dict(self.registers, preset_band=32))
        with self.assertRaises(BenchError):
            loop.logic_ports(dict(self.registers, start_gear=-1))


class ReferenceEdges(unittest.TestCase):
    def rises(self, text):
        values = text.split()
        points = [(float(values[index]), values[index + 1]) for index in range(0, len(values), 2)]
        # the end of each rising ramp
        return [time for (time, level), (_, previous) in zip(points[1:], points) if level == "{vdd}"
                and previous == "0"]

    def test_fourth_edge_after_release_is_the_first_decision(self):
        first = 14.3206e-9
        rises = self.rises(loop.reference_points(first, first + 3 * loop.REFERENCE_PERIOD))
        after = [time for time in rises if time > loop.RELEASE]
        self.assertAlmostEqual(after[loop.DECISION_EDGE - 1] - loop.EDGE / 2, first, delta=1e-15)
        self.assertAlmostEqual(after[1] - after[0], loop.REFERENCE_PERIOD, delta=1e-15)
        self.assertLess(rises[0], loop.RELEASE)

    def test_probe_has_only_the_start_pulse(self):
        self.assertEqual(len(self.rises(loop.reference_points(None, 1e-6))), 1)

    def test_decision_too_early_fails(self):
        with self.assertRaises(BenchError):
            loop.reference_points(loop.RELEASE + 2 * loop.REFERENCE_PERIOD, 1e-6)


if __name__ == "__main__":
    unittest.main()
