"""Unit tests of the cross-check's Liberty parser, compare and fault logic, the macro's ports and the
files written per macro, and its runner's command and progress line (no simulation).
Run: python3 -m unittest discover -s benches/xcheck -p 'test_*.py'"""

import os
import re
import tempfile
import unittest

import xcheck

FIXTURES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "fixtures")
FIXTURE = os.path.join(FIXTURES, "small.lib")
M8 = xcheck.Macro("attile_sram_8x8_m1", 3, 8)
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
        vals, errs, _ = xcheck.read_results({"static": (log, 1.0, 0)}, M8)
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
        vals, errs, _ = xcheck.read_results({"read": (log, 1.0, 0)}, M8)
        m = exact_measured(fixture())
        m["errors"] = errs
        got = failing(xcheck.compare(fixture(), m))
        # search 0 of the read deck is addr[1] rising: its two rows fail, no other
        self.assertEqual(set(got), {"constraint/addr/setup_rising/rise", "constraint/addr/hold_rising/rise"})
        self.assertTrue(got["constraint/addr/setup_rising/rise"].startswith("FAIL: measurement error"))
        # a deck that ends without its end line spoils every row it measures
        vals, errs, _ = xcheck.read_results({"clock": ("XC clk min_pulse_width rise 1.3E-09", 1.0, 1)}, M8)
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

    def test_corner(self):
        self.assertEqual(xcheck.parse_corner("ss_n40C_1v62"), ("ss", -40, 1.62))
        with self.assertRaisesRegex(xcheck.XcheckError, "corner"):
            xcheck.parse_corner("nokit_25C")


def subckt(name, a, w, ports=None):
    """A .subckt line as the compiler and Magic write it, wrapped with '+' continuations."""
    ports = xcheck.expected_ports(a, w) if ports is None else ports
    text = f".subckt {name} " + " ".join(ports)
    lines, cur = [], ""
    for word in text.split(" "):
        if len(cur) + len(word) > 90:
            lines.append(cur)
            cur = "+"
        cur += ("" if cur in ("", "+") else " ") + word
    return "\n".join(lines + [cur]) + "\n"


class Ports(unittest.TestCase):
    def netlist(self, d, text, name="n.spice"):
        path = os.path.join(d, name)
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_8x8_extraction(self):
        with tempfile.TemporaryDirectory() as d:
            path = self.netlist(d, "* x\n" + subckt("attile_sram_8x8_m1", 3, 8)
                                + "X0 a b c d sky130_fd_pr__nfet_01v8 ad=0.1 w=0.42 l=0.15\n.ends\n")
            m = xcheck.check_netlist(path)
        self.assertEqual(m, M8)
        self.assertEqual(m.class_pins(), {"ce": [0], "we": [1], "addr": [2, 3, 4], "din": list(range(5, 13))})

    def test_16x16_schematic_takes_the_top_subckt(self):
        # the compiler's netlist defines its leaf cells and the array first; the macro instantiates them
        text = (".subckt attile_dff d clk q vdd vss\n.ends\n"
                ".subckt attile_sram_16x16_m2_array wlin[0] din[0] vdd vss\n.ends\n"
                + subckt("attile_sram_16x16_m2", 5, 8)
                + "Xarray w0 d0 vdd vss attile_sram_16x16_m2_array\nXq0 d clk q vdd vss attile_dff\n.ends\n")
        with tempfile.TemporaryDirectory() as d:
            m = xcheck.check_netlist(self.netlist(d, text))
        self.assertEqual(m, xcheck.Macro("attile_sram_16x16_m2", 5, 8))
        self.assertEqual((m.words, m.sources), (32, 15))
        self.assertEqual(m.class_pins()["din"], list(range(7, 15)))
        xcheck.check_deck_limits(m)

    def test_wrong_order_is_named(self):
        ports = xcheck.expected_ports(3, 8)
        ports[1], ports[2] = ports[2], ports[1]
        with tempfile.TemporaryDirectory() as d:
            path = self.netlist(d, subckt("attile_sram_8x8_m1", 3, 8, ports) + ".ends\n")
            with self.assertRaisesRegex(xcheck.XcheckError, r"n\.spice: \.subckt attile_sram_8x8_m1 ports are "
                                        r"clk we ce .*expect clk ce we addr\[0\.\.A-1\]"):
                xcheck.check_netlist(path)

    def test_missing_bus_bit_is_named(self):
        ports = [p for p in xcheck.expected_ports(5, 8) if p != "addr[3]"]
        with tempfile.TemporaryDirectory() as d:
            path = self.netlist(d, subckt("attile_sram_16x16_m2", 5, 8, ports) + ".ends\n")
            with self.assertRaisesRegex(xcheck.XcheckError, r"addr\[2\] addr\[4\] din\[0\].*here clk ce we "
                                        r"addr\[0\] addr\[1\] addr\[2\] addr\[3\] din\[0\]"):
                xcheck.check_netlist(path)
        # a dout bit missing: din and dout must be as wide
        ports = [p for p in xcheck.expected_ports(3, 8) if p != "dout[7]"]
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(xcheck.XcheckError, "dout\\[6\\] vdd vss; the decks expect"):
                xcheck.check_netlist(self.netlist(d, subckt("m", 3, 8, ports) + ".ends\n"))

    def test_too_narrow_is_refused(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(xcheck.XcheckError, "A >= 2, W >= 1"):
                xcheck.check_netlist(self.netlist(d, subckt("m", 1, 2) + ".ends\n"))

    def test_several_tops_or_none(self):
        with tempfile.TemporaryDirectory() as d:
            with self.assertRaisesRegex(xcheck.XcheckError, "cannot tell which is the macro"):
                xcheck.check_netlist(self.netlist(d, subckt("a", 3, 8) + ".ends\n" + subckt("b", 3, 8) + ".ends\n"))
            with self.assertRaisesRegex(xcheck.XcheckError, "has no .subckt"):
                xcheck.check_netlist(self.netlist(d, "R1 a b 1\n"))

    def test_cell_name_must_match_the_liberty(self):
        with self.assertRaisesRegex(xcheck.XcheckError, "Liberty names cell attile_sram_8x8_m1, the netlist's "
                                    r"\.subckt is attile_sram_16x16_m2"):
            xcheck.Liberty(fixture(), "attile_sram_16x16_m2")
        self.assertEqual(xcheck.Liberty(fixture(), "attile_sram_8x8_m1").name, "attile_sram_8x8_m1")
        self.assertEqual(xcheck.Liberty(fixture()).name, "attile_sram_8x8_m1")

    def test_bus_widths_must_match_the_liberty(self):
        lib = xcheck.Liberty(fixture(), "attile_sram_8x8_m1")
        self.assertEqual([lib.bus_width(c) for c in ("addr", "din", "dout", "clk")], [3, 8, 8, None])
        lib.check_widths(M8)
        with self.assertRaisesRegex(xcheck.XcheckError, r"bus addr is 3 bits wide, the netlist's \.subckt has "
                                    r"addr\[0\.\.4\] \(5 bits\)"):
            lib.check_widths(xcheck.Macro("attile_sram_8x8_m1", 5, 8))

    def test_deck_limits(self):
        xcheck.check_deck_limits(M8)
        xcheck.check_deck_limits(xcheck.Macro("m", 6, 16))      # 64 words: the static deck still fits
        for a, w, why in ((2, 8, "words 0..7"), (3, 2, "4 bits or more"), (7, 8, "at most 64 words"),
                          (6, 64, "at most 53")):
            with self.assertRaisesRegex(xcheck.XcheckError, why):
                xcheck.check_deck_limits(xcheck.Macro("m", a, w))


class Generated(unittest.TestCase):
    def fixture_text(self, name):
        with open(os.path.join(FIXTURES, name)) as f:
            return f.read()

    def test_8x8_is_the_hand_written_text(self):
        # dut_8x8.inc and meters_8x8.inc are the hand-written files the decks ran with for the 8x8
        self.assertEqual(xcheck.dut_text(M8), self.fixture_text("dut_8x8.inc"))
        self.assertEqual(xcheck.meters_text(M8), self.fixture_text("meters_8x8.inc"))

    def test_16x16(self):
        m = xcheck.Macro("attile_sram_16x16_m2", 5, 8)
        lines = xcheck.dut_text(m).splitlines()
        self.assertEqual([ln.split()[1] for ln in lines if ln.startswith("Vp")],
                         ["ce", "we", "a0", "a1", "a2", "a3", "a4"] + [f"d{i}" for i in range(8)])
        self.assertEqual([ln for ln in lines if ln.startswith("Cq")], [f"Cq{i} q{i} 0 {{load}}" for i in range(8)])
        xdut = [ln.split() for ln in lines if ln.startswith("Xdut")]
        self.assertEqual(xdut, [["Xdut", "clk", "ce", "we", "a0", "a1", "a2", "a3", "a4"]
                                + [f"d{i}" for i in range(8)] + [f"q{i}" for i in range(8)]
                                + ["vdd", "vss", "attile_sram_16x16_m2"]])
        self.assertIn("vp2..vp6 addr[0..4], vp7..vp14 din[0..7]", lines[1])
        meters = xcheck.meters_text(m)
        self.assertEqual(re.findall(r"^Fm(\w+) 0 qm\w+ (\w+) 1$", meters, re.M),
                         [(str(k), f"vp{k}") for k in range(15)] + [("c", "vclk")])
        ctl = dict(re.findall(r"^let (g_\w+) = (\d+)$", xcheck.macro_ctl(m), re.M))
        self.assertEqual({k: ctl[k] for k in ("g_na", "g_nd", "g_nw", "g_np", "g_pd")},
                         {"g_na": "5", "g_nd": "8", "g_nw": "32", "g_np": "15", "g_pd": "7"})

    def test_data_words(self):
        # the 8-bit words the decks were written with, and what they become at other widths
        self.assertEqual(xcheck.data_words(8), {"ff": 0xff, "55": 0x55, "aa": 0xaa, "0f": 0x0f, "f0": 0xf0,
                                                "33": 0x33, "3c": 0x3c, "c3": 0xc3})
        self.assertEqual(xcheck.data_words(16)["33"], 0x0f0f)
        for w in (4, 8, 16, 32):
            d = xcheck.data_words(w)
            read = [0, d["ff"], d["0f"], d["f0"], d["33"]]
            for i, x in enumerate(read):
                for y in read[i + 1:]:
                    self.assertGreaterEqual(bin(x ^ y).count("1"), w // 2, (w, x, y))
            self.assertEqual(d["aa"] + d["55"], d["ff"])
            self.assertEqual(d["3c"] + d["c3"], d["ff"])

    def test_16x16_results_read_every_bit_and_pin(self):
        # read_results takes the bit count and the pin sources from the macro: a 16x16's din is vp7..vp14
        m = xcheck.Macro("attile_sram_16x16_m2", 5, 8)
        log = "\n".join([f"XC bit {b} {k} 1e-9" for b in range(8) for k in
                         ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                        + [f"XC cap pin {p} {s} {(20 if p >= 7 else 10) * 1e-15}" for p in range(15)
                           for s in ("low", "high")] + ["XC cap clk rise 3e-15", "XC leakage 5e-8", "XC end"])
        vals, errs, _ = xcheck.read_results({"static": (log, 1.0, 0)}, m)
        self.assertEqual(errs, {})
        self.assertAlmostEqual(vals["cap/din"], 0.020)
        self.assertAlmostEqual(vals["cap/addr"], 0.010)
        self.assertIn("dout/cell_rise", vals)
        # with a dout bit missing the bus has no slowest bit: no value
        log9 = "\n".join(ln for ln in log.splitlines() if not ln.startswith("XC bit 7 cell_rise"))
        vals, _, _ = xcheck.read_results({"static": (log9, 1.0, 0)}, m)
        self.assertNotIn("dout/cell_rise", vals)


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
