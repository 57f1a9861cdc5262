import re
import sys
import tempfile
import types
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

import dco  # noqa: E402
import fit  # noqa: E402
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
    registers = {"n_sel": 1, "gear5_kp_select": 0, "start_state": 2, "start_gear": 3, "preset_fine": 0x8001,
                 "preset_band": 16,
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
        self.assertEqual(len(ports), 31 + 29 + 20)
        self.assertEqual(ports[:3], ["dn_sel1", "dn_sel0", "dgear5_kp_select0"])
        self.assertEqual(ports[27:31], ["dearly", "dreset_source", "ddiv4", "dref"])
        self.assertEqual(ports[31:34], ["dstart_state1", "dstart_state0", "dlock_threshold6"])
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
        self.assertEqual(bracket_lists(bridge), [outputs, [f"{port}_drive" for port in loop.OUTPUTS]])

    def test_every_output_drives_through_a_resistor(self):
        resistors = {}
        for line in deck_lines():
            match = re.fullmatch(r"rdrive_(\w+) (\w+)_drive (\w+) \{500\*rscale\}", line)
            if match:
                self.assertEqual(len({match.group(1), match.group(2), match.group(3)}), 1)
                resistors[match.group(1)] = True
        self.assertEqual(sorted(resistors), sorted(loop.OUTPUTS))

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


class Probe(unittest.TestCase):
    def test_state_nodes_match_the_deck(self):
        line = next(line for line in deck_lines() if line.strip().startswith("wrdata state.txt"))
        self.assertEqual(line.split()[2:], [f"v({node})" for node in loop.SETTLED_NODES])

    def test_settled_state_reads_the_last_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "state.txt"
            names = [f"v({node})" for node in loop.SETTLED_NODES]
            path.write_text(" ".join(["time", *names]) + "\n"
                            + " ".join(["0"] * (len(names) + 1)) + "\n"
                            + " ".join(["1e-9", *[str(0.01 * index) for index in range(len(names))]]) + "\n")
            state = loop.settled_state(path)
            self.assertEqual(state["vbp"], 0.0)
            self.assertAlmostEqual(state["xdco.vr"], 0.01)
            path.write_text("time v(vbp)\n0 0.5\n")
            with self.assertRaises(BenchError):
                loop.settled_state(path)

    def test_drift_is_the_largest_departure_from_the_mean(self):
        rises = [1e-9, 5.0004e-9, 9.0006e-9, 13.0006e-9, 17.0005e-9]
        drift, mean = loop.drift_per_cycle(rises, 0.5e-9, periods=3)
        self.assertAlmostEqual(mean, 12.0001e-9 / 3, delta=1e-18)
        self.assertAlmostEqual(drift, 0.16667e-12, delta=1e-16)
        # the same periods in the other order
        backwards = [1e-9, 5.0001e-9, 9.0000e-9, 13.0000e-9, 17.0002e-9]
        self.assertAlmostEqual(loop.drift_per_cycle(backwards, 0.5e-9, periods=3)[0], 0.16667e-12, delta=1e-16)
        self.assertAlmostEqual(loop.drift_per_cycle([1e-9, 5e-9, 9e-9, 13e-9], 0, periods=3)[0], 0, delta=1e-20)

    def test_too_few_divider_periods_fail(self):
        with self.assertRaises(BenchError):
            loop.drift_per_cycle([1e-9, 5e-9, 9e-9, 13e-9], 2e-9, periods=3)
        with self.assertRaises(BenchError):
            loop.drift_per_cycle([], 0)


class Options(unittest.TestCase):
    def test_defaults_of_each_run(self):
        step = loop.parse([])
        self.assertEqual((step.whole, step.cycles, step.phase_error), (False, 13, 50))
        whole = loop.parse(["--whole"])
        self.assertEqual((whole.whole, whole.cycles, whole.phase_error), (True, 60, 15))

    def test_models_need_the_whole_loop(self):
        with self.assertRaises(BenchError):
            loop.parse(["--models", "prescaler,counter"])
        self.assertEqual(loop.parse(["--whole", "--models", "prescaler,counter"]).models, {"prescaler", "counter"})

    def test_behavioural_dco_is_the_settling_runs(self):
        for models in ("dco", "bias", "dco,bias"):
            with self.assertRaises(BenchError):
                loop.parse(["--whole", "--models", models])


class StepRun(unittest.TestCase):
    period = loop.REFERENCE_PERIOD
    neutral = 1 / 5e9

    def run_of(self, decisions, periods=None, extra_div=None, first=14e-9, cycles=6):
        """Edges of a run whose DCO period after decision k is neutral * (1 - 0.002 * sign)."""
        refs = [first + index * self.period for index in range(cycles + 3)]
        divs = [ref + 30e-12 for ref in refs]
        if extra_div is not None:
            divs = sorted(divs + [extra_div])
        div4 = []
        time = first
        while time < refs[-1]:
            index = int((time - first) / self.period - loop.APPLIED_FROM + 1e-9)
            if periods is not None:
                dco_period = periods(time)
            elif index < 0:
                dco_period = self.neutral
            else:
                dco_period = self.neutral * (1 + 0.002 * (1 if decisions[min(index, len(decisions) - 1)] else -1))
            time += 4 * dco_period
            div4.append(time)
        early = lambda time: decisions[min(int((time - first) / self.period), len(decisions) - 1)]  # noqa: E731
        return refs, divs, div4, early

    def test_right_moves_pass(self):
        decisions = [0, 0, 0, 1, 0, 1]
        refs, divs, div4, early = self.run_of(decisions)
        rows = loop.step_cycles(refs, divs, div4, early, 14e-9, 6, self.neutral)
        self.assertEqual([row["count"] for row in rows], [1] * 6)
        self.assertEqual([row["early"] for row in rows], decisions)
        self.assertTrue(all(row["right"] for row in rows))
        self.assertAlmostEqual(rows[0]["period"], self.neutral * 0.998, delta=1e-16)
        self.assertAlmostEqual(rows[3]["period"], self.neutral * 1.002, delta=1e-16)
        self.assertTrue(loop.step_verdict(rows, 0.1e-12))
        self.assertFalse(loop.step_verdict(rows, 0.3e-12))

    def test_swapped_decision_fails(self):
        refs, divs, div4, _ = self.run_of([0, 0, 0, 1, 0, 1])
        flipped = lambda time: 1 - self.run_of([0, 0, 0, 1, 0, 1])[3](time)  # noqa: E731
        rows = loop.step_cycles(refs, divs, div4, flipped, 14e-9, 6, self.neutral)
        self.assertFalse(any(row["right"] for row in rows))
        self.assertFalse(loop.step_verdict(rows, 0.0))

    def test_one_wrong_move_fails(self):
        refs, divs, div4, early = self.run_of([0, 0, 0, 1, 0, 1])
        wrong = lambda time: 0 if int((time - 14e-9) / self.period) == 3 else early(time)  # noqa: E731
        rows = loop.step_cycles(refs, divs, div4, wrong, 14e-9, 6, self.neutral)
        self.assertEqual([row["right"] for row in rows], [True, True, True, False, True, True])
        self.assertFalse(loop.step_verdict(rows, 0.0))

    def test_extra_divider_edge_fails(self):
        refs, divs, div4, early = self.run_of([0, 0, 0, 1, 0, 1], extra_div=14e-9 + 2 * self.period + 1.2e-9)
        rows = loop.step_cycles(refs, divs, div4, early, 14e-9, 6, self.neutral)
        self.assertEqual([row["count"] for row in rows], [1, 1, 2, 1, 1, 1])
        self.assertFalse(loop.step_verdict(rows, 0.0))

    def test_last_decisions_past_the_run_are_not_judged(self):
        refs, divs, div4, early = self.run_of([0] * 6, cycles=6)
        rows = loop.step_cycles(refs, divs, [rise for rise in div4 if rise < 14e-9 + 6.5 * self.period], early,
                                14e-9, 6, self.neutral)
        self.assertEqual([row["right"] is None for row in rows], [False] * 5 + [True])
        self.assertTrue(loop.step_verdict(rows, 0.0))
        self.assertFalse(loop.step_verdict([dict(row, right=None) for row in rows], 0.0))

    def test_short_run_fails(self):
        refs, divs, div4, early = self.run_of([0] * 6)
        with self.assertRaises(BenchError):
            loop.step_cycles(refs[:4], divs, div4, early, 14e-9, 6, self.neutral)
        begin = 14e-9 + (2 + loop.APPLIED_FROM) * self.period
        gap = [rise for rise in div4 if not begin - 1e-9 < rise < begin + 3.5e-9]
        with self.assertRaises(BenchError):
            loop.step_cycles(refs, divs, gap, early, 14e-9, 6, self.neutral)

    def test_step_registers_hold_gear_3_in_track(self):
        options = loop.parse([])
        registers = loop.step_registers(options, (19, 27.5), 20)
        self.assertEqual(registers["start_state"], loop.STATE_TRACK)
        self.assertEqual(registers["start_gear"], 3)
        self.assertEqual(registers["gear_min_cycles"], 255)
        self.assertEqual(registers["preset_fine"], 27.5 * 1024)
        self.assertEqual(loop.loop_registers(options, (19, 27.5), 20)["start_state"], loop.STATE_ACQUIRE)
        loop.register_values(registers)

    def test_level_reader(self):
        with tempfile.TemporaryDirectory() as folder:
            wave = Path(folder) / "wave.txt"
            wave.write_text("time v(ref) v(early)\n0 0 0\n1e-9 0 0.7\n2e-9 0 0.1\n")
            level = loop.level_reader(wave, "v(early)", 0.35)
            self.assertEqual([level(0.5e-9), level(1.5e-9), level(2e-9)], [0, 1, 0])
            with self.assertRaises(BenchError):
                level(3e-9)
            with self.assertRaises(BenchError):
                loop.level_reader(wave, "v(late)", 0.35)
            wave.write_text("time v(early)\n0 x\n")
            with self.assertRaises(BenchError):
                loop.level_reader(wave, "v(early)", 0.35)


class Timing(unittest.TestCase):
    def test_fourth_edge_after_release_is_the_first_decision(self):
        first = 14.3206e-9
        values = loop.timing(first, first + 3 * loop.REFERENCE_PERIOD, 2e-12)
        rises = [values["reference_delay"] + index * values["reference_period"] for index in range(8)]
        after = [time for time in rises if time > loop.RELEASE]
        self.assertAlmostEqual(after[loop.DECISION_EDGE - 1] + loop.EDGE / 2, first, delta=1e-15)
        self.assertEqual(values["reference_on"], 1)

    def test_probe_has_no_periodic_edges(self):
        values = loop.timing(None, 20e-9, 2e-12)
        self.assertEqual(values["reference_on"], 0)
        self.assertGreater(values["reference_delay"], 20e-9)

    def test_decision_too_early_fails(self):
        with self.assertRaises(BenchError):
            loop.timing(loop.RELEASE + 2 * loop.REFERENCE_PERIOD, 1e-6, 2e-12)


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


class ModelRun(unittest.TestCase):
    registers = {"n_sel": 1, "gear5_kp_select": 1, "start_state": 2, "start_gear": 3, "preset_fine": 28572,
                 "preset_band": 19,
                 "lock_threshold": 4, "lock_window": 16, "shift_threshold": 5, "gear_min_cycles": 7,
                 "ki_codes": 11 | 9 << 4 | 3 << 8 | 6 << 12 | 5 << 16}

    def options(self, arguments):
        return dict(zip(arguments[1::2], arguments[2::2]))

    def test_arguments_carry_the_loop_start(self):
        arguments = loop.model_arguments(self.registers, 20, 16.47e-12, 52)
        self.assertEqual(arguments[0], "step")
        given = self.options(arguments)
        self.assertEqual(given["--ki-codes"], "11,9,3,6,5")
        self.assertEqual(float(given["--word"]), 28572 / 1024)
        self.assertEqual(given["--band"], "19")
        self.assertAlmostEqual(float(given["--phase-error-ps"]), 16.47, places=9)
        self.assertEqual((given["--n"], given["--gear"], given["--cycles"]), ("20", "3", "52"))
        self.assertEqual((given["--lock-window"], given["--lock-threshold"]), ("16", "4"))
        self.assertEqual((given["--gear-min-cycles"], given["--shift-threshold"]), ("7", "5"))
        self.assertEqual(given["--gear5-step"], "1")

    def test_late_start_keeps_its_sign(self):
        given = self.options(loop.model_arguments(self.registers, 24, -9.5e-12, 52))
        self.assertAlmostEqual(float(given["--phase-error-ps"]), -9.5, places=9)

    def test_unusable_start_fails(self):
        for error, cycles in ((0.0, 52), (float("nan"), 52), (15e-12, 1)):
            with self.assertRaises(BenchError):
                loop.model_arguments(self.registers, 20, error, cycles)

    def test_model_reads_the_bench_parameter_file(self):
        # the behavioural DCO's round numbers as a table, with the loop bench's quiet noise keys
        table = {(band, fine): 1 / (3.0e9 * 1.035 ** band * (1 + 0.0017 * fine))
                 for band in range(fit.BANDS) for fine in range(fit.FINE_MAX + 1)}
        values = {"corner": "tt", "vdd_v": 0.7, "temperature_c": 25, "bias_settle_s": 50e-9,
                  "detector_offset_s": 1.5e-12, "detector_window_s": 0.02e-12, "dco_dither_unit": 1.0,
                  "dco_pushing_dc": 0.02, "dco_pushing_100mhz": 0.07, "dco_fit_error_pct": 0.05,
                  **loop.QUIET_NOISE}
        self.assertTrue(loop.MODEL.is_file(), f"{loop.MODEL} is missing: build the model first")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            parameters = folder / "model_parameters.txt"
            parameters.write_text(fit.parameter_text(values, table))
            band, fine = 13, (5e9 / (3.0e9 * 1.035 ** 13) - 1) / 0.0017
            registers = dict(self.registers, preset_band=band, preset_fine=round(fine * 1024))
            arguments = loop.model_arguments(registers, 20, 12.5e-12, 30)
            series = folder / "series.csv"
            figures = loop.run_model(types.SimpleNamespace(dir=folder), "step",
                                     [arguments[0], "--params", parameters, *arguments[1:], "--series", series],
                                     ("first_error_ps", "lock_cycle"))
            self.assertAlmostEqual(figures["first_error_ps"], 12.5, places=6)
            rows = series.read_text().splitlines()
            self.assertEqual(rows[0].split(",")[:2], ["cycle", "phase_error_s"])
            self.assertEqual(len(rows), 31)

    def test_failed_or_silent_model_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            bench = types.SimpleNamespace(dir=Path(folder))
            for program in ("/bin/false", "/bin/true"):
                with mock.patch.object(loop, "MODEL", Path(program)):
                    with self.assertRaises(BenchError):
                        loop.run_model(bench, "compare", ["compare"], ("model_error_pct",))
            with mock.patch.object(loop, "MODEL", Path(folder) / "missing_model"):
                with self.assertRaises(BenchError):
                    loop.run_model(bench, "compare", ["compare"], ("model_error_pct",))


if __name__ == "__main__":
    unittest.main()


class ProbeScale(unittest.TestCase):
    table = {(19, 27): 200e-12, (19, 28): 199.7e-12}

    def test_scale_at_the_held_code(self):
        # a probe 0.1 % slower than the fit at fine 27 scales every period by 1.001
        self.assertAlmostEqual(loop.probe_scale(self.table, 19, 27.0, 1 / 200.2e-12), 1.001, places=9)
        self.assertAlmostEqual(loop.probe_scale(self.table, 19, 28.0, 1 / 199.5e-12), 199.5 / 199.7, places=9)

    def test_fractional_or_unknown_code_fails(self):
        for band, code in ((19, 27.5), (18, 27.0)):
            with self.assertRaises(BenchError):
                loop.probe_scale(self.table, band, code, 5e9)

    def test_bad_frequency_fails(self):
        for frequency in (0.0, -5e9, float("nan")):
            with self.assertRaises(BenchError):
                loop.probe_scale(self.table, 19, 27.0, frequency)


def local_points(coefficients, bands, codes):
    return [(band, fine, loop.local_period(coefficients, bands, band, fine)) for band, fine in codes]


class ReducedFit(unittest.TestCase):
    bands = (18, 19, 20)
    # 200 ps at band 19 with every fine element out, 6 ps a band, 0.3 ps a fine unit at band 19 with a
    # bend of 1e-4 ps a unit squared
    known = [206e-12, 200e-12, 194e-12, 0.31e-12, 0.30e-12, 0.29e-12, 1e-16]
    codes = ([(band, fine) for band in (18, 20) for fine in loop.NEIGHBOUR_FINES]
             + [(19, fine) for fine in loop.CENTRE_FINES])

    def test_neighbours_inside_the_bank(self):
        self.assertEqual(loop.neighbourhood(19), (18, 19, 20))
        self.assertEqual(loop.neighbourhood(0), (0, 1, 2))
        self.assertEqual(loop.neighbourhood(31), (29, 30, 31))
        for band in (-1, 32, 1.5):
            with self.assertRaises(BenchError):
                loop.neighbourhood(band)

    def test_widened_only_at_an_inner_edge(self):
        self.assertEqual(loop.widened((18, 19, 20), 18), (17, 18, 19, 20))
        self.assertEqual(loop.widened((18, 19, 20), 20), (18, 19, 20, 21))
        self.assertEqual(loop.widened((18, 19, 20), 19), (18, 19, 20))
        self.assertEqual(loop.widened((0, 1, 2), 0), (0, 1, 2))
        self.assertEqual(loop.widened((29, 30, 31), 31), (29, 30, 31))

    def test_band_from_the_anchors(self):
        # periods falling 10 ps a band from 400 ps at band 0: 5 GHz lies at band 20
        mid = {band: 400e-12 - 10e-12 * band for band in dco.ANCHORS}
        self.assertEqual(loop.band_estimate(mid, 5e9), 20)
        self.assertEqual(loop.band_estimate(mid, 2.5e9), 0)
        self.assertEqual(loop.band_estimate(mid, 1 / 251e-12), 15)
        self.assertEqual(loop.band_estimate(dict(reversed(list(mid.items()))), 5e9), 20)

    def test_garbled_anchors_fail(self):
        for mid in ({16: 240e-12}, {0: 400e-12, 16: float("nan")}, {0: 240e-12, 16: 400e-12},
                    {0: 400e-12, 16: -1e-12}, {0: 400e-12, 40: 100e-12}):
            with self.subTest(mid=mid), self.assertRaises(BenchError):
                loop.band_estimate(mid, 5e9)

    def test_known_table_recovered(self):
        coefficients = loop.fit_local(local_points(self.known, self.bands, self.codes), self.bands)
        table = loop.local_table(coefficients, self.bands)
        self.assertAlmostEqual(table[(19, 63)] / 200e-12, 1, places=9)
        self.assertAlmostEqual(table[(19, 0)] / (200e-12 + 63 * 0.30e-12 + 63 ** 2 * 1e-16), 1, places=9)
        self.assertAlmostEqual(table[(20, 31)] / (194e-12 + 32 * 0.29e-12 + 32 ** 2 * 1e-16), 1, places=9)
        self.assertEqual(len(table), 3 * 64)

    def test_worst_error_in_both_orders(self):
        points = local_points(self.known, self.bands, self.codes)
        coefficients = loop.fit_local(points, self.bands)
        # the fit reads 0.2 % high at one point and 0.4 % low at another
        points[1] = (*points[1][:2], points[1][2] / 1.002)
        points[4] = (*points[4][:2], points[4][2] / 0.996)
        for order in (points, list(reversed(points))):
            error, band, fine = loop.local_worst_error(coefficients, self.bands, order)
            self.assertAlmostEqual(error, -0.4, places=6)
            self.assertEqual((band, fine), points[4][:2])

    def test_factor_of_two_in_the_fine_slope_is_seen(self):
        doubled = self.known[:3] + [2 * value for value in self.known[3:6]] + self.known[6:]
        coefficients = loop.fit_local(local_points(self.known, self.bands, self.codes), self.bands)
        error, _, fine = loop.local_worst_error(coefficients, self.bands,
                                                local_points(doubled, self.bands, self.codes))
        self.assertLess(error, -5)
        self.assertEqual(fine, 0)

    def test_swapped_fine_sign_fails(self):
        swapped = self.known[:3] + [-value for value in self.known[3:6]] + [0.0]
        coefficients = loop.fit_local(local_points(swapped, self.bands, self.codes), self.bands)
        with self.assertRaises(BenchError):
            loop.local_table(coefficients, self.bands)

    def test_unusable_points_fail(self):
        points = local_points(self.known, self.bands, self.codes)
        for bad in (points + [(21, 31, 190e-12)], points[:8], points + [(19, 5, float("nan"))],
                    [point for point in points if point[0] != 20]):
            with self.subTest(count=len(bad)), self.assertRaises(BenchError):
                loop.fit_local(bad, self.bands)

    def test_code_nearest_mid_fine_within_the_bands(self):
        table = loop.local_table(self.known, self.bands)
        band, fine = fit.nearest_code(table, 1 / 210e-12, self.bands)
        self.assertEqual(band, 19)
        self.assertLess(abs(table[(band, fine)] - 210e-12), 0.2e-12)
        # 206 ps lies near fine 22 of band 20, 43 of band 19 and 63 of band 18
        self.assertEqual(fit.nearest_code(table, 1 / 206e-12, self.bands), (20, 22))
        with self.assertRaises(BenchError):
            fit.nearest_code(table, 1 / 300e-12, self.bands)

    def test_other_bands_filled_from_the_measured_mid_periods(self):
        table = loop.local_table(self.known, self.bands)
        mid = {0: 400e-12, 16: 240e-12, 31: 120e-12}
        full = loop.filled_table(table, self.bands, 19, mid)
        self.assertEqual(set(full), {(band, fine) for band in range(fit.BANDS) for fine in range(fit.FINE_MAX + 1)})
        for code in table:
            self.assertEqual(full[code], table[code])
        self.assertAlmostEqual(full[(8, fit.FINE_MID)] / 320e-12, 1, places=9)
        # band 24 lies between band 20's fitted mid period and band 31's
        middle = table[(20, fit.FINE_MID)] + 4 / 11 * (120e-12 - table[(20, fit.FINE_MID)])
        shape = table[(19, 0)] / table[(19, fit.FINE_MID)]
        self.assertAlmostEqual(full[(24, 0)] / (middle * shape), 1, places=9)
        self.assertTrue(all(full[(band, fit.FINE_MID)] > full[(band + 1, fit.FINE_MID)] for band in range(31)))

    def test_filled_table_needs_the_whole_bank(self):
        table = loop.local_table(self.known, self.bands)
        with self.assertRaises(BenchError):
            loop.filled_table(table, self.bands, 19, {0: 400e-12, 16: 240e-12})
        with self.assertRaises(BenchError):
            loop.filled_table(table, self.bands, 19, {0: 400e-12, 16: 240e-12, 31: 250e-12})


class UnjudgedParts(unittest.TestCase):
    def test_lines_of_the_comparison(self):
        log = ("dart_model compare --model a --transistor b\n"
               "not judged: reversal interval, the model phase error reverses 1 times in the last 20 cycles\n"
               "model_error_pct = 3.2\nmodel_error_peak_to_peak_pct = 12\n")
        self.assertEqual(loop.unjudged_parts(log), [log.splitlines()[1]])
        self.assertEqual(loop.unjudged_parts("model_error_pct = 3.2\n"), [])


class ReducedFitRuns(unittest.TestCase):
    """LoopFit.run on a synthetic DCO whose rail is linear in band and fine."""

    @staticmethod
    def period(band, fine):
        return 1 / (3.0e9 * 1.035 ** band * (1 + 0.0017 * fine))

    @staticmethod
    def rail(band, fine):
        return 0.46 - 20e-6 * band + 16e-6 * fine

    def run_fit(self, target):
        test = self
        requested = []

        class Sweep:
            slope = -1 / 7
            prefix = "fit_"
            bias = {"nominal": {"vbp": 0.5}}

            def deck(self, band, fine, supply, rail, period, stop):
                return band, fine, rail

            def measure(self, folder, supply):
                band, fine, rail = folder
                return {"freq": 1 / test.period(band, fine), "drift": self.slope * (rail - test.rail(band, fine))}

            def run(self, requests, power=False):
                requested.append(requests)
                # dither moves the period by exactly one fine unit
                return {key: {"freq": 1 / test.period(band, fine + (supply == "dither")), "preset": rail,
                              "drift": self.slope * (rail - test.rail(band, fine))}
                        for key, (band, fine, supply, rail, _) in requests.items()}

        dco_fit = loop.LoopFit.__new__(loop.LoopFit)
        dco_fit.bench = types.SimpleNamespace(run_points=lambda points: [point[1] for point in points])
        dco_fit.sweep, dco_fit.results = Sweep(), {}
        with mock.patch.object(fit, "rail_finder", lambda sweep: 0.46):
            dco_fit.run(target=target)
        return dco_fit, requested

    def test_bench_band_and_neighbours_only(self):
        table = {(band, fine): self.period(band, fine) for band in range(fit.BANDS) for fine in range(64)}
        for target in (4e9, 5e9, 6e9):
            with self.subTest(target=target):
                dco_fit, requested = self.run_fit(target)
                self.assertEqual(dco_fit.code, fit.nearest_code(table, target))
                band = dco_fit.code[0]
                self.assertIn(band, dco_fit.bands[1:-1] if 0 < band < fit.BANDS - 1 else dco_fit.bands)
                codes = {key[:2] for requests in requested for key in requests}
                self.assertTrue(all(code[0] in dco_fit.bands for code in codes))
                self.assertLess(abs(dco_fit.error[0]), 0.01)
                self.assertAlmostEqual(dco_fit.dither_unit, 1.0, delta=0.01)
                self.assertEqual(len(dco_fit.table), fit.BANDS * 64)

    def test_settled_rails_preset_the_later_points(self):
        _, requested = self.run_fit(5e9)
        for requests in requested[1:]:
            for band, fine, _, rail, _ in requests.values():
                self.assertAlmostEqual(rail, self.rail(band, fine), delta=1e-9)
