"""Unit tests of the cross-check's Liberty parser, compare and fault logic, and its runner's command
and progress line (no simulation).
Run: python3 -m unittest discover -s benches/xcheck -p 'test_*.py'"""

import os
import re
import tempfile
import unittest

import xcheck

FIXTURE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixtures", "small.lib")
POINT = {"input_net_transition": 0.05, "total_output_net_capacitance": 0.05,
         "constrained_pin_transition": 0.05, "related_pin_transition": 0.05}


def fixture():
    with open(FIXTURE) as f:
        return f.read()


def exact_measured(text):
    """Measured values equal to the Liberty's own, at the point the runner would take."""
    lib = xcheck.Liberty(text)
    vals = {xcheck.key_name(k): lib.entry(k, POINT) for k, _, _ in xcheck.entries()}
    return {"index": {"slew_ns": 0.05, "load_pf": 0.05}, "values": vals, "errors": {}}


def failing(rows):
    return {r[1]: r[6] for r in rows if not r[7]}


class Compare(unittest.TestCase):
    def test_exact_match_passes(self):
        rows = xcheck.compare(fixture(), exact_measured(fixture()))
        self.assertEqual(len(rows), len(xcheck.entries()))
        self.assertEqual(failing(rows), {})

    def test_factor_two_is_caught_on_its_row(self):
        m = exact_measured(fixture())
        m["values"]["dout/cell_rise"] *= 2          # the Liberty claims half the delay
        m["values"]["cap/din"] /= 2                # the Liberty claims twice the capacitance
        self.assertEqual(failing(xcheck.compare(fixture(), m)),
                         {"dout/cell_rise": "FAIL: optimistic", "cap/din": "FAIL: pessimistic"})

    def test_tolerance_edges(self):
        # times: max(10 % of the independent value, 25 ps): just inside passes, just past fails
        for scale, ok in ((0.9001, True), (0.8999, False), (1.0999, True), (1.1001, False)):
            m = exact_measured(fixture())
            m["values"]["dout/cell_rise"] = 3.03156 / scale
            self.assertEqual("dout/cell_rise" not in failing(xcheck.compare(fixture(), m)), ok, scale)
        # small times: the 25 ps floor (hold 0.22 ns: 10 % would be 22 ps)
        for delta, ok in ((0.0249, True), (0.0251, False)):
            m = exact_measured(fixture())
            m["values"]["constraint/ce/hold_rising/fall"] = 0.22 + delta
            self.assertEqual("constraint/ce/hold_rising/fall" not in failing(xcheck.compare(fixture(), m)), ok)
        # leakage 20 %, capacitance 10 %
        for key, lib_v, rel in (("leakage", 47.0, 0.20), ("cap/ce", 0.015, 0.10)):
            for f, ok in ((1 - rel * 0.99, True), (1 - rel * 1.01, False)):
                m = exact_measured(fixture())
                m["values"][key] = lib_v / f
                self.assertEqual(key not in failing(xcheck.compare(fixture(), m)), ok, (key, f))

    def test_rise_fall_swap_is_caught(self):
        text = xcheck.plant(fixture(), "rise/fall constraints swapped", "din", "hold_rising")
        self.assertEqual(set(failing(xcheck.compare(text, exact_measured(fixture())))),
                         {"constraint/din/hold_rising/rise", "constraint/din/hold_rising/fall"})

    def test_min_for_max_is_caught(self):
        # per-bit clk->dout and per-state capacitance as the decks print them: the Liberty must hold the
        # slowest bit and the larger clock state; a Liberty with the fastest bit / smaller state fails
        bits = [3.03156 - 0.05 * b for b in range(8)]
        log = "\n".join([f"XC bit {b} cell_rise {v * 1e-9}" for b, v in enumerate(bits)]
                        + [f"XC bit {b} {k} 1e-10" for b in range(8) for k in
                           ("cell_fall", "rise_transition", "fall_transition")]
                        + [f"XC cap pin {p} {s} {c}" for p in range(13) for s, c in
                           (("low", 0.030e-12), ("high", 0.015e-12))]
                        + ["XC cap clk rise 3.3e-15", "XC leakage 4.7e-08", "XC end"])
        vals, errs, _ = xcheck.read_results({"static": (log, 1.0, 0)})
        self.assertEqual(errs, {})
        self.assertAlmostEqual(vals["dout/cell_rise"], max(bits))
        self.assertAlmostEqual(vals["cap/din"], 0.030)
        m = exact_measured(fixture())
        m["values"].update(vals)
        text = fixture().replace('cell_rise(delay_tmpl) { values("2.97978, 3.03156")',
                                 'cell_rise(delay_tmpl) { values("2.60000, %.5f")' % min(bits))
        text = text.replace("capacitance : 0.02000", "capacitance : 0.01500")
        got = failing(xcheck.compare(text, m))
        self.assertEqual(got.get("dout/cell_rise"), "FAIL: optimistic")
        self.assertEqual(got.get("cap/din"), "FAIL: optimistic")

    def test_missing_entry_is_named(self):
        text = xcheck.plant(fixture(), "setup_rising -> setup_falling", "we")
        got = failing(xcheck.compare(text, exact_measured(fixture())))
        self.assertEqual(got, {"constraint/we/setup_rising/rise": "FAIL: missing in Liberty",
                               "constraint/we/setup_rising/fall": "FAIL: missing in Liberty"})

    def test_measurement_error_fails_its_rows(self):
        log = "XC addr setup_rising rise -2.8E-10\nXC error search 0: a bracket end never observed\nXC end"
        vals, errs, _ = xcheck.read_results({"read": (log, 1.0, 0)})
        m = exact_measured(fixture())
        m["errors"] = errs
        got = failing(xcheck.compare(fixture(), m))
        # search 0 of the read deck is addr[1] rising: its two rows fail, no other
        self.assertEqual(set(got), {"constraint/addr/setup_rising/rise", "constraint/addr/hold_rising/rise"})
        self.assertTrue(got["constraint/addr/setup_rising/rise"].startswith("FAIL: measurement error"))
        # a deck that ends without its end line spoils every row it measures
        vals, errs, _ = xcheck.read_results({"clock": ("XC clk min_pulse_width rise 1.3E-09", 1.0, 1)})
        self.assertEqual(set(errs), {"pulse/rise", "pulse/fall", "period"})


class Faults(unittest.TestCase):
    def test_every_fault_caught_on_its_entry(self):
        frows, base = xcheck.run_faults(fixture(), exact_measured(fixture()))
        self.assertTrue(all(r[7] for r in base))
        self.assertEqual([r[0] for r in frows], ["cell_rise/cell_fall swapped", "capacitance halved",
                                                 "setup/hold swapped", "setup_rising -> setup_falling",
                                                 "rise/fall constraints swapped"])
        for r in frows:
            self.assertTrue(r[4], r)

    def test_equal_rise_fall_cannot_be_caught(self):
        # a Liberty with one value for both edges: the swap changes nothing and must be reported
        text = re.sub(r'(rise_constraint\(constraint_tmpl\) \{ values\("([^"]+)"\); \}\s*'
                      r'fall_constraint\(constraint_tmpl\) \{ values\(")[^"]+', r'\g<1>\g<2>', fixture())
        self.assertNotIn("-0.21000", text)
        m = exact_measured(fixture())
        frows, _ = xcheck.run_faults(text, m)
        swap = [r for r in frows if r[0] == "rise/fall constraints swapped"][0]
        self.assertFalse(swap[4])
        self.assertIn("no new failing row", swap[3])


class Inputs(unittest.TestCase):
    def test_thresholds_other_than_the_decks_are_refused(self):
        text = fixture().replace("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10")
        with self.assertRaisesRegex(xcheck.XcheckError, "slew_lower_threshold_pct_rise"):
            xcheck.compare(text, exact_measured(fixture()))

    def test_index_point_must_be_in_the_table(self):
        m = exact_measured(fixture())
        m["index"]["load_pf"] = 0.02
        with self.assertRaisesRegex(xcheck.XcheckError, "lacks 0.02"):
            xcheck.compare(fixture(), m)

    def test_netlist_ports(self):
        ports = " ".join(xcheck.PORTS)
        with tempfile.TemporaryDirectory() as d:
            good = os.path.join(d, "good.spice")
            with open(good, "w") as f:
                f.write(f"* x\n.subckt attile_sram_8x8_m1 {ports[:40]}\n+ {ports[40:]}\nM1 a b c d n\n.ends\n")
            xcheck.check_netlist(good)
            bad = os.path.join(d, "bad.spice")
            with open(bad, "w") as f:
                f.write(f"* x\n.subckt attile_sram_8x8_m1 {ports.replace('ce we', 'we ce')}\n.ends\n")
            with self.assertRaisesRegex(xcheck.XcheckError, "ports are clk we ce"):
                xcheck.check_netlist(bad)

    def test_corner(self):
        self.assertEqual(xcheck.parse_corner("ss_n40C_1v62"), ("ss", -40, 1.62))
        with self.assertRaisesRegex(xcheck.XcheckError, "corner"):
            xcheck.parse_corner("nokit_25C")


class Runner(unittest.TestCase):
    def test_launcher_prefix_goes_in_front_of_ngspice(self):
        for env in ({}, {"SIM_LAUNCHER": ""}, {"SIM_LAUNCHER": " \t"}):
            self.assertEqual(xcheck.deck_command(xcheck.launcher_prefix(env)), ["ngspice", "-b", "deck.sp"])
        self.assertEqual(xcheck.deck_command(xcheck.launcher_prefix({"SIM_LAUNCHER": " srun  -n1 -c1"})),
                         ["srun", "-n1", "-c1", "ngspice", "-b", "deck.sp"])
        with self.assertRaisesRegex(xcheck.XcheckError, "SIM_LAUNCHER"):
            xcheck.launcher_prefix({"SIM_LAUNCHER": "srun '-n1"})

    def test_launcher_runs_in_the_deck_folder(self):
        # a stand-in launcher that records what it was asked to run and where, and runs nothing
        with tempfile.TemporaryDirectory() as d:
            script = os.path.join(d, "launch.sh")
            with open(script, "w") as f:
                f.write('#!/bin/sh\nprintf \'args %s\\ncwd %s\\n\' "$*" "$(pwd -P)" > launched.txt\n')
            os.chmod(script, 0o755)
            deck = os.path.join(d, "write")
            os.makedirs(deck)
            with open(os.path.join(deck, "deck.log"), "w") as log:
                p = xcheck.start_deck([script], deck, log, os.environ)
            self.assertEqual(p.wait(), 0)
            with open(os.path.join(deck, "launched.txt")) as f:
                self.assertEqual(f.read(), f"args ngspice -b deck.sp\ncwd {os.path.realpath(deck)}\n")

    def test_missing_launcher_program_is_named(self):
        with tempfile.TemporaryDirectory() as d, open(os.path.join(d, "deck.log"), "w") as log:
            with self.assertRaisesRegex(xcheck.XcheckError, "SIM_LAUNCHER: cannot start 'attile-no-such-launcher'"):
                xcheck.start_deck(["attile-no-such-launcher", "-n1"], d, log, os.environ)

    def test_progress_line(self):
        self.assertEqual(xcheck.progress_line([("write", 370.4), ("clock", 355)], 1, 4, 372),
                         "xcheck: 2 running (write 6m10s, clock 5m55s), 1 of 4 done; 6m12s so far")
        for secs, want in ((0, "0s"), (59.9, "59s"), (60, "1m00s"), (3599, "59m59s"), (3720, "1h02m")):
            self.assertEqual(xcheck.clock(secs), want)


if __name__ == "__main__":
    unittest.main()
