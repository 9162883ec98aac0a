#!/usr/bin/env python3
"""Independent ngspice cross-check of the macro's Liberty (make xcheck, make xcheck-faults).

Fills the deck templates beside this file with the netlist, the corner and one index point taken from
the Liberty's own tables, runs them (at most JOBS at once, one thread each, behind the command prefix
SIM_LAUNCHER if set), reads their "XC" lines, parses the Liberty with its own small parser and compares
entry by entry. Standard library only; it shares no code with the characterizer (crates/sram).
"""

import argparse
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
DECKS = ["write", "clock", "read", "static"]  # longest first, so JOBS=2 finishes soonest
# copied into every deck folder as they are; dut.inc, meters.inc and macro.ctl are written per macro
INCLUDES = ["init.ctl", "cyc.ctl", "engine.ctl", "nominal.ctl", "xdout.ctl", "differ.ctl", "joint.ctl",
            "bisect.ctl", "caps.ctl"]
MODEL_LIB = "libs.tech/ngspice/sky130.lib.spice"
SPINIT = "libs.tech/ngspice/spinit"
# the pin measured for timing per bus class
TIMED_BIT = {"addr": 1, "din": 0}
CONSTRAINT_PINS = ["addr", "din", "ce", "we"]
# tolerances: times max(10 %, 25 ps); capacitance 10 %; leakage 20 % (README says why)
TIME_REL, TIME_ABS_NS, CAP_REL, LEAK_REL = 0.10, 0.025, 0.10, 0.20
PROGRESS_EVERY = 60  # seconds between progress lines while decks run: a long run shows it is alive


class XcheckError(Exception):
    pass


# ---------------------------------------------------------------- Liberty parsing

class Group:
    def __init__(self, kind, args):
        self.kind, self.args = kind, args
        self.attrs = {}      # simple attribute: name -> value string
        self.complex = {}    # complex attribute: name -> list of argument strings
        self.groups = []

    def find(self, kind, arg=None):
        return [g for g in self.groups if g.kind == kind and (arg is None or (g.args and g.args[0] == arg))]


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    for m in re.finditer(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', text):
        yield m.group(0)


def parse_liberty(text):
    """The library group as a tree of Groups; raises XcheckError on malformed text."""
    toks = list(_tokens(text))
    pos = 0

    def take(expect=None):
        nonlocal pos
        if pos >= len(toks):
            raise XcheckError("Liberty: unexpected end of file")
        t = toks[pos]
        if expect is not None and t != expect:
            raise XcheckError(f"Liberty: expected '{expect}' near token {pos} ('{t}')")
        pos += 1
        return t

    def args():
        take("(")
        out, cur = [], []
        while toks[pos] != ")":
            t = take()
            if t == ",":
                out.append(" ".join(cur))
                cur = []
            else:
                cur.append(t.strip('"'))
        take(")")
        if cur or out:
            out.append(" ".join(cur))
        return out

    def body(group):
        nonlocal pos
        while toks[pos] != "}":
            name = take()
            if toks[pos] == ":":
                take(":")
                val = []
                while toks[pos] != ";":
                    val.append(take().strip('"'))
                take(";")
                group.attrs[name] = " ".join(val)
            elif toks[pos] == "(":
                a = args()
                if pos < len(toks) and toks[pos] == "{":
                    take("{")
                    g = Group(name, a)
                    body(g)
                    take("}")
                    group.groups.append(g)
                else:
                    if pos < len(toks) and toks[pos] == ";":
                        take(";")
                    group.complex[name] = a
            else:
                raise XcheckError(f"Liberty: cannot read '{name}' near token {pos}")

    if not toks or toks[0] != "library":
        raise XcheckError("Liberty: the file does not start with a library group")
    take("library")
    lib = Group("library", args())
    take("{")
    body(lib)
    take("}")
    return lib


def numbers(s):
    return [float(x) for x in re.split(r"[\s,]+", s.strip()) if x]


class Liberty:
    """The entries the cross-check compares, looked up in a parsed library."""

    def __init__(self, text, cell=None):
        """cell: the name the netlist's .subckt gives the macro; None takes the library's only cell."""
        self.lib = parse_liberty(text)
        names = [g.args[0] for g in self.lib.find("cell") if g.args]
        if cell is None:
            if len(names) != 1:
                raise XcheckError(f"Liberty: {len(names)} cells ({', '.join(names) or 'none'}); the compare "
                                  "needs one, or the netlist's name for it")
            cell = names[0]
        elif cell not in names:
            raise XcheckError(f"Liberty names cell {' / '.join(names) or '(none)'}, the netlist's .subckt is "
                              f"{cell}: not the same macro")
        self.name = cell
        self.cell = self.lib.find("cell", cell)[0]
        self.templates = {g.args[0]: g for g in self.lib.find("lu_table_template")}

    def bus_width(self, cls):
        """Bits of bus cls from its bus_type (a type group in the cell or the library); None when the
        file does not say (a plain pin, no type, no bit_width)."""
        g = self._pin_group(cls)
        if g is None or g.kind != "bus" or "bus_type" not in g.attrs:
            return None
        for scope in (self.cell, self.lib):
            for t in scope.find("type", g.attrs["bus_type"]):
                if "bit_width" in t.attrs:
                    return int(float(t.attrs["bit_width"]))
                if "bit_from" in t.attrs and "bit_to" in t.attrs:
                    return abs(int(float(t.attrs["bit_from"])) - int(float(t.attrs["bit_to"]))) + 1
        return None

    def check_widths(self, macro):
        """The Liberty's buses must be as wide as the netlist's (where the file gives a width)."""
        for cls, n in (("addr", macro.addr_bits), ("din", macro.data_bits), ("dout", macro.data_bits)):
            w = self.bus_width(cls)
            if w is not None and w != n:
                raise XcheckError(f"Liberty: {self.name} bus {cls} is {w} bits wide, the netlist's .subckt "
                                  f"has {cls}[0..{n - 1}] ({n} bits)")

    def threshold(self, name, default):
        v = self.lib.attrs.get(name)
        return default if v is None else float(v)

    def check_thresholds(self):
        """The decks time at 50 % and take the slew (index and dout) between 20 and 80 %."""
        want = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
                "output_threshold_pct_rise": 50, "output_threshold_pct_fall": 50,
                "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
                "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
                "slew_derate_from_library": 1}
        for k, v in want.items():
            got = self.threshold(k, v)
            if abs(got - v) > 1e-9:
                raise XcheckError(f"Liberty: {k} is {got}, the decks measure at {v}: cannot compare")

    def delay_index(self):
        """(slews, loads) of the dout delay tables, from their template or their own index."""
        t = self._dout_timing()
        table = t.find("cell_rise")
        if not table:
            raise XcheckError("Liberty: dout has no cell_rise table")
        idx = self._index(table[0])
        slew = [v for n, v in idx if n == "input_net_transition"]
        load = [v for n, v in idx if n == "total_output_net_capacitance"]
        if not slew or not load:
            raise XcheckError("Liberty: dout cell_rise template lacks input_net_transition or "
                              "total_output_net_capacitance")
        return slew[0], load[0]

    def _index(self, table):
        tmpl = self.templates.get(table.args[0]) if table.args else None
        out = []
        for k in (1, 2, 3):
            var = None if tmpl is None else tmpl.attrs.get(f"variable_{k}")
            if var is None:
                break
            src = table.complex.get(f"index_{k}") or tmpl.complex.get(f"index_{k}")
            if src is None:
                raise XcheckError(f"Liberty: template {tmpl.args[0]} has no index_{k}")
            out.append((var, numbers(src[0])))
        return out

    def _value(self, table, point):
        """The table's value at the index point {variable: value}; no interpolation."""
        idx = self._index(table)
        rows = [numbers(r) for r in table.complex.get("values", [])]
        if not rows:
            raise XcheckError(f"Liberty: {table.kind} has no values")
        pos = []
        for var, vals in idx:
            if var not in point:
                raise XcheckError(f"Liberty: {table.kind} is indexed by {var}, which the decks do not set")
            hits = [i for i, v in enumerate(vals) if abs(v - point[var]) <= 1e-9 * max(1.0, abs(v))]
            if not hits:
                raise XcheckError(f"Liberty: {table.kind} index {var} {vals} lacks {point[var]}")
            pos.append(hits[0])
        if not pos:
            return rows[0][0]
        if len(pos) == 1:
            flat = [v for r in rows for v in r]
            return flat[pos[0]]
        return rows[pos[0]][pos[1]]

    def _pin_group(self, cls):
        """The group of a pin class (a pin, or a bus with its bits)."""
        for kind in ("pin", "bus"):
            g = self.cell.find(kind, cls)
            if g:
                return g[0]
        return None

    def _dout_timing(self):
        g = self._pin_group("dout")
        if g is None:
            raise XcheckError("Liberty: no dout bus")
        for t in g.find("timing"):
            if t.attrs.get("timing_type", "combinational") == "rising_edge":
                return t
        raise XcheckError("Liberty: dout has no rising_edge timing group")

    def entry(self, key, point):
        """The Liberty value of one compared entry (ns, pF or nW); None when the file lacks it."""
        kind = key[0]
        if kind == "dout":
            try:
                t = self._dout_timing()
            except XcheckError:
                return None
            tab = t.find(key[1])
            return self._value(tab[0], point) if tab else None
        if kind == "constraint":
            _, cls, ttype, edge = key
            groups = []
            g = self._pin_group(cls)
            if g is not None:
                bit = TIMED_BIT.get(cls)
                if bit is not None:
                    groups += g.find("pin", f"{cls}[{bit}]")
                groups.append(g)
            for grp in groups:
                for t in grp.find("timing"):
                    if t.attrs.get("timing_type") == ttype and t.attrs.get("related_pin") == "clk":
                        tab = t.find(f"{edge}_constraint")
                        if tab:
                            return self._value(tab[0], point)
            return None
        if kind == "pulse":
            g = self._pin_group("clk")
            if g is None:
                return None
            attr = {"rise": "min_pulse_width_high", "fall": "min_pulse_width_low"}[key[1]]
            if attr in g.attrs:
                return float(g.attrs[attr])
            for t in g.find("timing"):
                if t.attrs.get("timing_type") == "min_pulse_width":
                    tab = t.find(f"{key[1]}_constraint")
                    if tab:
                        return self._value(tab[0], point)
            return None
        if kind == "period":
            g = self._pin_group("clk")
            if g is None:
                return None
            if "min_period" in g.attrs:
                return float(g.attrs["min_period"])
            vals = []
            for t in g.find("timing"):
                if t.attrs.get("timing_type") == "minimum_period":
                    vals += [self._value(tab, point) for e in ("rise", "fall") for tab in t.find(f"{e}_constraint")]
            return max(vals) if vals else None
        if kind == "cap":
            g = self._pin_group(key[1])
            if g is None or "capacitance" not in g.attrs:
                return None
            return float(g.attrs["capacitance"])
        if kind == "leakage":
            v = self.cell.attrs.get("cell_leakage_power")
            return None if v is None else float(v)
        raise XcheckError(f"unknown entry {key}")

    def units(self):
        """Scale factors from the Liberty's units to ns, pF and nW."""
        tu = self.lib.attrs.get("time_unit", "1ns").strip('"')
        m = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(ps|ns|us)", tu)
        if not m:
            raise XcheckError(f"Liberty: time_unit {tu} not understood")
        t = float(m.group(1)) * {"ps": 1e-3, "ns": 1.0, "us": 1e3}[m.group(2)]
        cl = self.lib.complex.get("capacitive_load_unit", ["1", "pf"])
        c = float(cl[0]) * {"pf": 1.0, "ff": 1e-3}[cl[1].strip().lower()]
        lu = self.lib.attrs.get("leakage_power_unit", "1nW").strip('"')
        m = re.fullmatch(r"(\d+(?:\.\d*)?)\s*(pW|nW|uW|mW)", lu)
        if not m:
            raise XcheckError(f"Liberty: leakage_power_unit {lu} not understood")
        p = float(m.group(1)) * {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}[m.group(2)]
        return t, c, p


# ---------------------------------------------------------------- the rows compared

def entries():
    """Every compared entry: (key, label, quantity). Labels name the Liberty entry."""
    out = []
    for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out.append((("dout", k), f"dout {k}", "time"))
    for cls in CONSTRAINT_PINS:
        for ttype in ("setup_rising", "hold_rising"):
            for edge in ("rise", "fall"):
                out.append((("constraint", cls, ttype, edge), f"{cls} {ttype} {edge}_constraint", "time"))
    out.append((("pulse", "rise"), "clk min_pulse_width rise_constraint (high)", "time"))
    out.append((("pulse", "fall"), "clk min_pulse_width fall_constraint (low)", "time"))
    out.append((("period",), "clk minimum_period", "time"))
    for cls in ["clk"] + CONSTRAINT_PINS:
        out.append((("cap", cls), f"{cls} capacitance", "cap"))
    out.append((("leakage",), "cell_leakage_power", "leak"))
    return out


def key_name(key):
    return "/".join(key)


def within(lib, ind, quantity):
    if quantity == "time":
        return abs(lib - ind) <= max(TIME_REL * abs(ind), TIME_ABS_NS) + 1e-12
    rel = CAP_REL if quantity == "cap" else LEAK_REL
    return abs(lib - ind) <= rel * abs(ind) + 1e-15


def compare(lib_text, measured):
    """Rows (label, key, index, liberty, independent, ratio, verdict, ok) for a Liberty text."""
    lib = Liberty(lib_text, measured.get("cell"))
    lib.check_thresholds()
    tu, cu, pu = lib.units()
    point = {"input_net_transition": measured["index"]["slew_ns"],
             "total_output_net_capacitance": measured["index"]["load_pf"],
             "constrained_pin_transition": measured["index"]["slew_ns"],
             "related_pin_transition": measured["index"]["slew_ns"]}
    # the Liberty's own units: the index point in them, values back to ns / pF / nW
    upoint = {k: v / (cu if "capacitance" in k else tu) for k, v in point.items()}
    vals, errs = measured["values"], measured.get("errors", {})
    rows = []
    for key, label, q in entries():
        name = key_name(key)
        if key[0] == "dout":
            index = f"slew {point['input_net_transition']} ns, load {point['total_output_net_capacitance']} pF"
        elif key[0] == "constraint":
            index = f"slew {point['constrained_pin_transition']} ns"
        else:
            index = "-"
        scale = {"time": tu, "cap": cu, "leak": pu}[q]
        lv = lib.entry(key, upoint)
        lv = None if lv is None else lv * scale
        iv = vals.get(name)
        if lv is None:
            verdict, ok = "FAIL: missing in Liberty", False
        elif iv is None:
            verdict, ok = "FAIL: not measured" + (f" ({errs[name]})" if name in errs else ""), False
        elif name in errs:
            verdict, ok = f"FAIL: measurement error ({errs[name]})", False
        elif within(lv, iv, q):
            verdict, ok = "pass", True
        else:
            verdict, ok = "FAIL: " + ("optimistic" if lv < iv else "pessimistic"), False
        ratio = None if (lv is None or iv is None or iv == 0) else lv / iv
        rows.append((label, name, index, lv, iv, ratio, verdict, ok))
    return rows


def fmt_value(v, name):
    if v is None:
        return "-"
    if name.startswith("cap/"):
        return f"{v * 1e3:.2f} fF"
    if name == "leakage":
        return f"{v:.2f} nW"
    return f"{v:.3f} ns"


def table(rows):
    head = ("entry", "index", "Liberty", "independent", "ratio", "verdict")
    body = [(r[0], r[2], fmt_value(r[3], r[1]), fmt_value(r[4], r[1]),
             "-" if r[5] is None else f"{r[5]:.3f}", r[6]) for r in rows]
    w = [max(len(str(x[i])) for x in [head] + body) for i in range(len(head))]
    lines = [" | ".join(str(x[i]).ljust(w[i]) for i in range(len(head))).rstrip() for x in [head] + body]
    lines.insert(1, "-+-".join("-" * n for n in w))
    return "\n".join(lines)


# ---------------------------------------------------------------- running the decks

def parse_corner(corner):
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", corner)
    if not m:
        raise XcheckError(f"corner '{corner}' is not of the form tt_025C_1v80")
    temp = -int(m.group(3)) if m.group(2) else int(m.group(3))
    return m.group(1), temp, int(m.group(4)) + int(m.group(5)) / 100


def check_corner(lib, corner):
    """The Liberty must be of the corner the decks run (or ran) at."""
    _, temp, vdd = parse_corner(corner)
    op = lib.lib.attrs
    for k, want in (("nom_temperature", temp), ("nom_voltage", vdd)):
        if k in op and abs(float(op[k]) - want) > 1e-6:
            raise XcheckError(f"Liberty {k} is {op[k]}, corner {corner} says {want}")


class Macro:
    """The macro as its .subckt shows it: cell name, address bits A and data bits W (ports in the order
    clk ce we addr[0..A-1] din[0..W-1] dout[0..W-1] vdd vss)."""

    def __init__(self, cell, addr_bits, data_bits):
        self.cell, self.addr_bits, self.data_bits = cell, addr_bits, data_bits

    def __eq__(self, other):
        return isinstance(other, Macro) and vars(self) == vars(other)

    def __repr__(self):
        return f"Macro({self.cell!r}, {self.addr_bits}, {self.data_bits})"

    @property
    def words(self):
        return 2 ** self.addr_bits

    @property
    def sources(self):
        """PWL pin sources vp0..vp<n-1>: ce, we, addr[0..A-1], din[0..W-1]."""
        return 2 + self.addr_bits + self.data_bits

    def class_pins(self):
        """The pin sources (vp<k>) of each input class."""
        a, w = self.addr_bits, self.data_bits
        return {"ce": [0], "we": [1], "addr": list(range(2, 2 + a)), "din": list(range(2 + a, 2 + a + w))}

    def ports(self):
        return expected_ports(self.addr_bits, self.data_bits)

    def as_dict(self):
        return {"cell": self.cell, "addr_bits": self.addr_bits, "data_bits": self.data_bits}


def expected_ports(a, w):
    return (["clk", "ce", "we"] + [f"addr[{i}]" for i in range(a)] + [f"din[{i}]" for i in range(w)]
            + [f"dout[{i}]" for i in range(w)] + ["vdd", "vss"])


PORT_FORM = "clk ce we addr[0..A-1] din[0..W-1] dout[0..W-1] vdd vss (A >= 2, W >= 1)"


def _logical_lines(text):
    """SPICE lines with '+' continuations joined, comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line)
    return out


def top_subckt(path):
    """(name, ports) of the netlist's top .subckt: the one no other .subckt of the file instantiates
    (the compiler's netlist defines the leaf cells first, an extraction only the macro)."""
    if not os.path.isfile(path):
        raise XcheckError(f"netlist {path} does not exist")
    with open(path, errors="replace") as f:
        lines = _logical_lines(f.read())
    def names(tok):
        """Node and subcircuit names: parameters (a=b, and all after "params:") left out."""
        low = [t.lower() for t in tok]
        if "params:" in low:
            tok = tok[:low.index("params:")]
        return [t for t in tok if "=" not in t]

    defs, used = {}, set()
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt" and len(tok) >= 2:
            defs[tok[1]] = names(tok[2:])
        elif tok[0][0] in "xX" and names(tok[1:]):
            used.add(names(tok[1:])[-1])
    tops = [n for n in defs if n not in used]
    if not tops:
        raise XcheckError(f"netlist {path} has no .subckt")
    if len(tops) > 1:
        raise XcheckError(f"netlist {path}: {len(tops)} .subckt that nothing instantiates ({', '.join(tops)}): "
                          "cannot tell which is the macro")
    return tops[0], defs[tops[0]]


def macro_from_ports(path, cell, ports):
    """A and W from the port list; a list not of the decks' form is an error naming what was found."""
    count = {c: sum(1 for p in ports if p.startswith(c + "[")) for c in ("addr", "din")}
    a, w = count["addr"], count["din"]
    if a < 2 or w < 1 or ports != expected_ports(a, w):
        raise XcheckError(f"netlist {path}: .subckt {cell} ports are {' '.join(ports)}; the decks expect "
                          f"{PORT_FORM}" + (f", here {' '.join(expected_ports(a, w))}" if a >= 2 and w >= 1 else ""))
    return Macro(cell, a, w)


def check_netlist(path):
    """The macro in the netlist (its top .subckt), with exactly the ports the decks wire."""
    cell, ports = top_subckt(path)
    return macro_from_ports(path, cell, ports)


def check_deck_limits(m):
    """What the decks as written can run: words 0..7 (the read, write and clock decks' fixed words),
    data words of at least 4 bits (five read-deck words pairwise 2+ bits apart), the static deck's
    write of every word at the 9 ns scout cycle inside the 1 us time grid, and pin words exact in a
    double (2 + A + W bits, the engine's encoding)."""
    why = []
    if m.addr_bits < 3:
        why.append(f"{m.words} words: the decks use words 0..7 (A >= 3)")
    if m.data_bits < 4:
        why.append(f"{m.data_bits}-bit words: the read deck needs 4 bits or more")
    if m.words > 64:
        why.append(f"{m.words} words: the static deck writes every word at 9 ns a cycle and must end "
                   "before 1 us (at most 64 words)")
    if m.sources > 53:
        why.append(f"{m.sources} input bits: the engine's pin word must be exact in a double (at most 53)")
    if why:
        raise XcheckError(f"{m.cell} (A = {m.addr_bits}, W = {m.data_bits}): " + "; ".join(why))


# ---------------------------------------------------------------- what is written per macro

def data_words(w):
    """The data words the decks write, named by their 8-bit form; at W bits: ff every bit, 55 the even
    bits and aa the odd ones, 0f the low half and f0 the high half, 33 the low half of each half, 3c
    the middle half and c3 the outer quarters. Each of 00, ff, 0f, f0, 33 differs from every other in
    W/2 bits or more (4 at 8 bits)."""
    def word(bit):
        return sum(1 << i for i in range(w) if bit(i))
    h, q = w // 2, w // 4
    return {"ff": word(lambda i: True), "55": word(lambda i: i % 2 == 0), "aa": word(lambda i: i % 2 == 1),
            "0f": word(lambda i: i < h), "f0": word(lambda i: i >= h), "33": word(lambda i: i % h < q),
            "3c": word(lambda i: q <= i < w - q), "c3": word(lambda i: not q <= i < w - q)}


def dut_text(m):
    """dut.inc: the macro, its supplies, one PWL source per input and one load per dout bit."""
    a, w = m.addr_bits, m.data_bits
    lines = ["* dut.inc: the macro under test, its supplies, one PWL source per input (the engine rewrites them each",
             f"* round) and the dout load. Pin sources: vp0 ce, vp1 we, vp2..vp{1 + a} addr[0..{a - 1}], "
             f"vp{2 + a}..vp{1 + a + w} din[0..{w - 1}].",
             "Vvdd vdd 0 {vdd}", "Vvss vss 0 0", "Vclk clk 0 pwl(0 0)"]
    nodes = ["ce", "we"] + [f"a{i}" for i in range(a)] + [f"d{i}" for i in range(w)]
    lines += [f"Vp{k} {n} 0 pwl(0 0)" for k, n in enumerate(nodes)]
    lines.append("Xdut clk " + " ".join(nodes) + " " + " ".join(f"q{i}" for i in range(w)) + f" vdd vss {m.cell}")
    lines += [f"Cq{i} q{i} 0 {{load}}" for i in range(w)]
    return "\n".join(lines) + "\n"


def meters_text(m):
    """meters.inc: a charge meter on every pin source and the clock (the read deck's capacitance runs)."""
    lines = ["* meters.inc: charge meters: a current-controlled source copies each input source's current into 1 nF, so the node",
             "* voltage x 1 nF is the charge that source delivered, integrated the way the simulator integrates its",
             "* own charges (an integral of the sampled current is not: the current jumps at every ramp corner).",
             "* 1 MOhm keeps the node defined at DC (time constant 1 ms); with 1 F the 1e-14 V steps were lost."]
    for k in [str(i) for i in range(m.sources)] + ["c"]:
        src = "vclk" if k == "c" else f"vp{k}"
        lines += [f"Fm{k} 0 qm{k} {src} 1", f"Cm{k} qm{k} 0 1n", f"Rm{k} qm{k} 0 1e6"]
    return "\n".join(lines) + "\n"


def macro_ctl(m):
    """macro.ctl: the widths the decks loop over and the data words they write."""
    d = data_words(m.data_bits)
    lines = [f"* macro.ctl: written by xcheck.py for {m.cell} from its .subckt ports: address and data widths,",
             "* pin-source numbers and the data words the decks write, named by their 8-bit form (xcheck.py",
             "* data_words: at W bits 55/aa are the even/odd bits, 0f/f0 the low/high half, 33 the low half of",
             "* each half, 3c the middle half, c3 the outer quarters).",
             f"let g_na = {m.addr_bits}", f"let g_nd = {m.data_bits}", f"let g_nw = {m.words}",
             "* pin sources: vp0 ce, vp1 we, vp2.. addr, vp<g_pd>.. din; g_np of them",
             f"let g_np = {m.sources}", f"let g_pd = {2 + m.addr_bits}"]
    lines += [f"let g_{k} = {v}" for k, v in d.items()]
    return "\n".join(lines) + "\n"


def fill(template, fields):
    with open(os.path.join(HERE, template)) as f:
        text = f.read()
    for k, v in fields.items():
        text = text.replace(f"@{k}@", str(v))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise XcheckError(f"{template}: unfilled fields {sorted(set(left))}")
    return text


def launcher_prefix(environ=os.environ):
    """SIM_LAUNCHER (e.g. "srun -n1 -c1") split as the shell would; unset or blank is no prefix."""
    try:
        return shlex.split(environ.get("SIM_LAUNCHER", ""))
    except ValueError as e:
        raise XcheckError(f"SIM_LAUNCHER: cannot split {environ['SIM_LAUNCHER']!r}: {e}")


def deck_command(prefix):
    """The command that runs a deck in its folder: ngspice behind the launcher prefix, if any."""
    return prefix + ["ngspice", "-b", "deck.sp"]


def start_deck(prefix, cwd, log, env):
    """Start one deck; a program that cannot start is an error naming it (and SIM_LAUNCHER, if it is
    the prefix's), never a deck that silently did not run."""
    cmd = deck_command(prefix)
    try:
        return subprocess.Popen(cmd, cwd=cwd, stdout=log, stderr=subprocess.STDOUT, env=env)
    except OSError as e:
        if prefix:
            raise XcheckError(f"SIM_LAUNCHER: cannot start '{cmd[0]}' (of '{' '.join(prefix)}'): {e}")
        raise XcheckError(f"cannot start ngspice: {e}")


def clock(seconds):
    """42s, 4m10s, 1h02m."""
    s = int(seconds)
    if s < 60:
        return f"{s}s"
    if s < 3600:
        return f"{s // 60}m{s % 60:02d}s"
    return f"{s // 3600}h{s // 60 % 60:02d}m"


def progress_line(running, done, total, so_far):
    """running: [(deck, seconds it has run)], longest first."""
    names = ", ".join(f"{deck} {clock(t)}" for deck, t in running)
    return f"xcheck: {len(running)} running ({names}), {done} of {total} done; {clock(so_far)} so far"


def deck_fields(netlist, corner, slew_ns, load_pf):
    """What the templates' @FIELD@s are filled with: the kit's model library, the corner and the
    netlist, and the index point (slew ns, load pF)."""
    section, temp, vdd = parse_corner(corner)
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    fields = {"LIBFILE": os.path.join(pdk, MODEL_LIB), "SECTION": section, "TEMP": temp, "VDD": f"{vdd:.2f}",
              "NETLIST": os.path.abspath(netlist), "SLEW": f"{slew_ns:.6g}", "LOAD": f"{load_pf:.6g}"}
    if not os.path.isfile(fields["LIBFILE"]):
        raise XcheckError(f"PDK_ROOT/PDK: {fields['LIBFILE']} not found")
    return fields


def write_decks(out, fields, macro):
    """Each deck's folder: the filled template, the includes, the files written for this macro and the
    kit's spinit with one thread."""
    pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"))
    spinit = os.path.join(pdk, SPINIT)
    if not os.path.isfile(spinit):
        raise XcheckError(f"PDK_ROOT/PDK: {spinit} not found")
    with open(spinit) as f:
        kit = f.read()
    for deck in DECKS:
        d = os.path.join(out, deck)
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        with open(os.path.join(d, "deck.sp"), "w") as f:
            f.write(fill(f"{deck}.sp", fields))
        for inc in INCLUDES:
            shutil.copy(os.path.join(HERE, inc), d)
        for name, text in (("dut.inc", dut_text(macro)), ("meters.inc", meters_text(macro)),
                           ("macro.ctl", macro_ctl(macro))):
            with open(os.path.join(d, name), "w") as f:
                f.write(text)
        with open(os.path.join(d, ".spiceinit"), "w") as f:
            f.write(kit.rstrip("\n") + "\nset num_threads=1\n")


def run_decks(out, fields, jobs, macro):
    """Write and run every deck; returns {deck: (log text, seconds, exit code)}."""
    write_decks(out, fields, macro)
    prefix = launcher_prefix()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    pending, running, done = list(DECKS), {}, {}
    n = 0
    started = last_line = time.time()
    while pending or running:
        while pending and len(running) < jobs:
            deck = pending.pop(0)
            n += 1
            print(f"xcheck: deck {n} of {len(DECKS)}: {deck}", flush=True)
            d = os.path.join(out, deck)
            with open(os.path.join(d, "deck.log"), "w") as log:
                # the child holds its own copy of the log's descriptor
                p = start_deck(prefix, d, log, env)
            running[deck] = (p, time.time())
        for deck, (p, t0) in list(running.items()):
            if p.poll() is not None:
                with open(os.path.join(out, deck, "deck.log"), errors="replace") as f:
                    done[deck] = (f.read(), time.time() - t0, p.returncode)
                del running[deck]
                print(f"xcheck: {deck} done in {done[deck][1]:.0f} s", flush=True)
        now = time.time()
        if running and now - last_line >= PROGRESS_EVERY:
            ages = sorted(((deck, now - t0) for deck, (p, t0) in running.items()), key=lambda a: -a[1])
            print(progress_line(ages, len(done), len(DECKS), now - started), flush=True)
            last_line = now
        time.sleep(0.5)
    return done


# the pin and edge of each search in the read and write decks (their 'search N' messages)
SEARCHES = {"read": [("addr", "rise"), ("ce", "rise"), ("addr", "fall"), ("ce", "fall")],
            "write": [("din", "rise"), ("din", "fall"), ("we", "rise"), ("we", "fall")]}


def error_scope(deck, text, entries_of_deck):
    """The entries a deck's error message spoils (all of the deck's when it names none)."""
    m = re.match(r"search (\d)", text)
    if deck in SEARCHES and m:
        cls, edge = SEARCHES[deck][int(m.group(1))]
        return [("constraint", cls, t, edge) for t in ("setup_rising", "hold_rising")]
    if deck == "static" and text.startswith("leakage"):
        return [("leakage",)]
    if deck == "clock":
        for word, keys in (("clock-high", [("pulse", "rise"), ("period",)]),
                           ("clock-low", [("pulse", "fall"), ("period",)]), ("period", [("period",)])):
            if text.startswith(word):
                return keys
    return entries_of_deck


def read_results(done, macro):
    """measured values {entry: value in ns / pF / nW}, errors {entry: text}, and per-deck notes."""
    vals, errs, notes = {}, {}, {}
    per_bit, caps = {}, {}
    deck_entries = {"static": [("dout", k) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                      "fall_transition")] + [("leakage",)],
                    "read": [("constraint", c, t, e) for c in ("addr", "ce") for t in ("setup_rising", "hold_rising")
                             for e in ("rise", "fall")] + [("cap", c) for c in ["clk"] + CONSTRAINT_PINS],
                    "write": [("constraint", c, t, e) for c in ("din", "we") for t in ("setup_rising", "hold_rising")
                              for e in ("rise", "fall")],
                    "clock": [("pulse", "rise"), ("pulse", "fall"), ("period",)]}
    for deck, (log, secs, rc) in done.items():
        lines = [ln.split()[1:] for ln in log.splitlines() if ln.startswith("XC ")]
        problems = [" ".join(w[1:]) for w in lines if w and w[0] == "error"]
        if rc != 0 or not any(w == ["end"] for w in lines):
            problems.append(f"ngspice exit {rc}, no end line (see {deck}/deck.log)")
        notes[deck] = {"seconds": round(secs, 1), "errors": problems,
                       "lines": [" ".join(w) for w in lines if w and w[0] not in ("step", "bit", "cap")]}
        for w in lines:
            if len(w) == 4 and w[0] == "bit":
                per_bit.setdefault(w[2], []).append(float(w[3]) * 1e9)
            elif len(w) == 5 and w[0] == "cap":
                caps.setdefault(int(w[2]), []).append(float(w[4]) * 1e12)
            elif len(w) == 4 and w[0] == "cap" and w[1] == "clk":
                caps["clk"] = [float(w[3]) * 1e12]
            elif len(w) == 4 and w[0] in CONSTRAINT_PINS:
                vals[key_name(("constraint", w[0], w[1], w[2]))] = float(w[3]) * 1e9
            elif len(w) == 4 and w[0] == "clk" and w[1] == "min_pulse_width":
                vals[key_name(("pulse", w[2]))] = float(w[3]) * 1e9
            elif len(w) == 4 and w[0] == "clk" and w[1] == "minimum_period":
                vals["period"] = float(w[3]) * 1e9
            elif len(w) == 2 and w[0] == "leakage":
                vals["leakage"] = float(w[1]) * 1e9
            elif len(w) == 2 and w[0] == "leakage_drift":
                notes[deck]["leakage_drift"] = float(w[1])
        for text in problems:
            for key in error_scope(deck, text, deck_entries[deck]):
                errs.setdefault(key_name(key), f"{deck} deck: {text}")
    # the bus's table must cover its slowest bit; a pin class's capacitance its largest pin and state
    for k, v in per_bit.items():
        if len(v) == macro.data_bits and all(x > 0 for x in v):
            vals[key_name(("dout", k))] = max(v)
    for cls, pins in list(macro.class_pins().items()) + [("clk", ["clk"])]:
        got = [x for p in pins for x in caps.get(p, [])]
        if got and len(got) == (1 if cls == "clk" else 2 * len(pins)):
            vals[key_name(("cap", cls))] = max(got)
    notes["per_bit_ns"] = per_bit
    notes["caps_pf"] = {str(k): v for k, v in caps.items()}
    return vals, errs, notes


# ---------------------------------------------------------------- view faults

def _group_span(text, start):
    """End of the brace group whose '{' is the first one at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        depth += {"{": 1, "}": -1}.get(text[j], 0)
        if depth == 0:
            return j + 1
    raise XcheckError("Liberty: unbalanced braces")


def _pin_span(text, cls):
    m = re.search(r"\b(pin|bus)\s*\(\s*" + re.escape(cls) + r"\s*\)", text)
    if not m:
        raise XcheckError(f"Liberty: no pin or bus {cls} to plant a fault in")
    return m.start(), _group_span(text, m.end())


def _swap_words(s, a, b):
    return re.sub(r"\b(" + re.escape(a) + "|" + re.escape(b) + r")\b", lambda m: b if m.group(1) == a else a, s)


def _timing_spans(text, lo, hi, ttype):
    spans = []
    for m in re.finditer(r"timing\s*\(\s*\)", text[lo:hi]):
        a = lo + m.start()
        b = _group_span(text, a)
        if re.search(r"timing_type\s*:\s*" + ttype + r"\s*;", text[a:b]):
            spans.append((a, b))
    return spans


def plant(text, fault, cls=None, ttype=None):
    """A copy of the Liberty text with one view fault planted."""
    if fault == "cell_rise/cell_fall swapped":
        lo, hi = _pin_span(text, "dout")
        return text[:lo] + _swap_words(text[lo:hi], "cell_rise", "cell_fall") + text[hi:]
    lo, hi = _pin_span(text, cls)
    seg = text[lo:hi]
    if fault == "capacitance halved":
        m = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", seg)
        if not m:
            raise XcheckError(f"Liberty: {cls} has no capacitance")
        seg = seg[:m.start(1)] + repr(float(m.group(1)) / 2) + seg[m.end(1):]
    elif fault == "setup/hold swapped":
        seg = _swap_words(seg, "setup_rising", "hold_rising")
    elif fault == "setup_rising -> setup_falling":
        seg = re.sub(r"\bsetup_rising\b", "setup_falling", seg)
    elif fault == "rise/fall constraints swapped":
        spans = _timing_spans(text, lo, hi, ttype)
        if not spans:
            raise XcheckError(f"Liberty: {cls} has no {ttype} timing group")
        a, b = spans[0]
        return text[:a] + _swap_words(text[a:b], "rise_constraint", "fall_constraint") + text[b:]
    else:
        raise XcheckError(f"unknown fault {fault}")
    return text[:lo] + seg + text[hi:]


def fault_plan(rows, measured):
    """(fault, pin, timing type, entries it must fail on) for each view fault. A fault goes where the
    unfaulted row passes, when there is such a place, so a new failure can only be the fault's."""
    ok = {r[1]: r[7] for r in rows}
    vals = measured["values"]
    plan = [("cell_rise/cell_fall swapped", None, None, ["dout/cell_rise", "dout/cell_fall"])]
    caps = [c for c in ["clk"] + CONSTRAINT_PINS if ok.get(f"cap/{c}")] or ["clk"]
    plan.append(("capacitance halved", caps[0], None, [f"cap/{caps[0]}"]))

    def con(c, t, e):
        return key_name(("constraint", c, t, e))
    sh = [c for c in CONSTRAINT_PINS if all(ok.get(con(c, t, e)) for t in ("setup_rising", "hold_rising")
                                                for e in ("rise", "fall"))] or CONSTRAINT_PINS
    plan.append(("setup/hold swapped", sh[0], None,
                 [con(sh[0], t, e) for t in ("setup_rising", "hold_rising") for e in ("rise", "fall")]))
    plan.append(("setup_rising -> setup_falling", sh[0], None,
                 [con(sh[0], "setup_rising", e) for e in ("rise", "fall")]))
    # rise/fall swap: where the measured rise and fall constraints differ most
    best = max(((abs(vals.get(con(c, t, "rise"), 0) - vals.get(con(c, t, "fall"), 0)), c, t)
                for c in CONSTRAINT_PINS for t in ("setup_rising", "hold_rising")))
    plan.append(("rise/fall constraints swapped", best[1], best[2],
                 [con(best[1], best[2], e) for e in ("rise", "fall")]))
    return plan


def run_faults(lib_text, measured):
    """Rows (fault, where, entries, caught text, caught) and the unfaulted rows."""
    base = compare(lib_text, measured)
    failing0 = {r[1] for r in base if not r[7]}
    out = []
    for fault, cls, ttype, targets in fault_plan(base, measured):
        where = cls if ttype is None else f"{cls} {ttype}"
        try:
            rows = compare(plant(lib_text, fault, cls, ttype), measured)
        except XcheckError as e:
            out.append((fault, where or "dout", short(targets), f"no: {e}", False))
            continue
        new = {r[1] for r in rows if not r[7]} - failing0
        if not new:
            why = "no: no new failing row"
            if fault == "rise/fall constraints swapped":
                why += " (the Liberty's rise and fall values are within tolerance of each other)"
            out.append((fault, where or "dout", short(targets), why, False))
        elif not new <= set(targets):
            out.append((fault, where or "dout", short(targets),
                        "no: fails elsewhere: " + short(sorted(new - set(targets))), False))
        else:
            out.append((fault, where or "dout", short(targets), "yes: " + short(sorted(new)), True))
    return out, base


def short(names):
    """Entry keys as the table names them: constraint/addr/setup_rising/rise -> addr setup_rising rise."""
    return ", ".join(n.replace("constraint/", "").replace("/", " ") for n in names)


def fault_table(frows):
    head = ("fault", "pin", "entry", "caught")
    body = [r[:4] for r in frows]
    w = [max(len(str(x[i])) for x in [head] + body) for i in range(4)]
    lines = [" | ".join(str(x[i]).ljust(w[i]) for i in range(4)).rstrip() for x in [head] + body]
    lines.insert(1, "-+-".join("-" * n for n in w))
    return "\n".join(lines)


# ---------------------------------------------------------------- main

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--netlist", help="netlist of the macro (its top .subckt), e.g. its extraction")
    ap.add_argument("--lib", required=True, help="Liberty file to check")
    ap.add_argument("--corner", help="corner, e.g. tt_025C_1v80")
    ap.add_argument("--out", default="build/xcheck")
    ap.add_argument("--faults", action="store_true", help="plant view faults in the Liberty, no simulation")
    a = ap.parse_args(argv)
    try:
        if not os.path.isfile(a.lib):
            raise XcheckError(f"Liberty {a.lib} does not exist")
        with open(a.lib) as f:
            lib_text = f.read()
        mpath = os.path.join(a.out, "measured.json")
        if a.faults:
            if not os.path.isfile(mpath):
                raise XcheckError(f"{mpath} not found: run make xcheck first")
            with open(mpath) as f:
                measured = json.load(f)
            check_corner(Liberty(lib_text, measured.get("cell")), measured["corner"])
            frows, base = run_faults(lib_text, measured)
            base_ok = all(r[7] for r in base)
            text = (f"unfaulted {a.lib} against {mpath} ({measured['corner']}):\n\n" + table(base)
                    + "\n\n" + fault_table(frows) + "\n\nunfaulted Liberty: "
                    + ("passes" if base_ok else "FAILS on " + short(r[1] for r in base if not r[7])) + "\n")
            print(text, end="")
            with open(os.path.join(a.out, "xcheck_faults.txt"), "w") as f:
                f.write(text)
            return 0 if base_ok and all(r[4] for r in frows) else 1
        if not (a.netlist and a.corner):
            raise XcheckError("--netlist and --corner are required (or --faults)")
        parse_corner(a.corner)
        macro = check_netlist(a.netlist)
        lib = Liberty(lib_text, macro.cell)
        lib.check_widths(macro)
        check_deck_limits(macro)
        lib.check_thresholds()
        check_corner(lib, a.corner)
        tu, cu, _ = lib.units()
        slews, loads = lib.delay_index()
        slew, load = slews[0] * tu, loads[-1] * cu
        js = os.environ.get("JOBS") or str(len(os.sched_getaffinity(0)))
        if not js.isdigit() or int(js) < 1:
            raise XcheckError(f"JOBS={js}: must be a whole number of at least 1")
        jobs = int(js)
        fields = deck_fields(a.netlist, a.corner, slew, load)
        os.makedirs(a.out, exist_ok=True)
        for f in ("measured.json", "xcheck.txt"):
            if os.path.exists(os.path.join(a.out, f)):
                os.remove(os.path.join(a.out, f))
        t0 = time.time()
        done = run_decks(a.out, fields, jobs, macro)
        vals, errs, notes = read_results(done, macro)
        measured = {"cell": macro.cell, "macro": macro.as_dict(), "netlist": os.path.abspath(a.netlist),
                    "corner": a.corner, "index": {"slew_ns": slew, "load_pf": load}, "values": vals, "errors": errs,
                    "decks": notes, "jobs": jobs, "wall_seconds": round(time.time() - t0, 1)}
        with open(mpath, "w") as f:
            json.dump(measured, f, indent=1, sort_keys=True)
        rows = compare(lib_text, measured)
        text = (f"xcheck of {a.lib} ({macro.cell}: {macro.addr_bits} address bits, {macro.data_bits} data bits)"
                f"\n  against {a.netlist} at {a.corner}, slew {slew} ns, load {load} pF"
                f" ({len(DECKS)} decks, JOBS={jobs}, {measured['wall_seconds']} s)\n\n" + table(rows) + "\n")
        bad = [r for r in rows if not r[7]]
        text += f"\n{len(rows) - len(bad)} of {len(rows)} rows pass\n"
        print(text, end="")
        with open(os.path.join(a.out, "xcheck.txt"), "w") as f:
            f.write(text)
        return 1 if bad else 0
    except XcheckError as e:
        print(f"xcheck: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
