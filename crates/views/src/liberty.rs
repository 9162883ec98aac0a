//! Liberty timing model of a macro at one corner, from characterization data
//! measured by ngspice (this module only formats what it is given).

use crate::interface::*;
use crate::MacroInterface;
use std::fmt::Write;

/// A characterization corner, named as the kit's standard-cell libraries are
/// (`tt_025C_1v80`, `ss_n40C_1v62`, ...).
#[derive(Clone, Debug, PartialEq)]
pub struct LibCorner {
    /// Library section of sky130.lib.spice (tt, ss, ff).
    pub process: String,
    pub temp_c: f64,
    pub vdd: f64,
}

impl LibCorner {
    pub fn new(process: &str, temp_c: f64, vdd: f64) -> LibCorner {
        LibCorner { process: process.into(), temp_c, vdd }
    }

    pub fn suffix(&self) -> String {
        let t = self.temp_c.round() as i64;
        let temp = if t < 0 { format!("n{}", -t) } else { format!("{t:03}") };
        let mv = (self.vdd * 100.0).round() as i64;
        format!("{}_{}C_{}v{:02}", self.process, temp, mv / 100, mv % 100)
    }

    /// The corners every compiled macro is characterized at.
    pub fn standard() -> Vec<LibCorner> {
        vec![
            LibCorner::new("tt", 25.0, 1.80),
            LibCorner::new("ss", -40.0, 1.62),
            LibCorner::new("ss", 125.0, 1.62),
            LibCorner::new("ff", -40.0, 1.98),
        ]
    }
}

/// A table indexed by input slew (rows) and output load (columns), in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Table2 {
    pub values: Vec<Vec<f64>>,
}

/// Thresholds the decks measure at, in % of the supply: delays from the
/// 50 % point of the input to the 50 % point of the output; transitions (the
/// slew index of every table too) between the 20 % and 80 % points.
pub const DELAY_PCT: f64 = 50.0;
pub const SLEW_LOWER_PCT: f64 = 20.0;
pub const SLEW_UPPER_PCT: f64 = 80.0;

/// One constraint for each edge of the constrained pin (`rise`: the pin
/// rising), indexed by that pin's slew, ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Edges {
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub setup: Edges,
    pub hold: Edges,
}

/// The clock's level while a pin capacitance was measured.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum ClockState {
    Low,
    High,
}

/// An input pin's capacitance: the largest over the clock's states and the
/// pin's two swings, and which state set it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCap {
    pub pf: f64,
    pub clock: ClockState,
    /// The pin was rising (else falling) when the largest was drawn.
    pub rising: bool,
}

impl PinCap {
    fn note(&self) -> String {
        let clock = match self.clock {
            ClockState::Low => "clock low",
            ClockState::High => "clock high",
        };
        format!("largest with the {clock}, pin {}", if self.rising { "rising" } else { "falling" })
    }
}

/// Everything measured for one corner.
#[derive(Clone, Debug, PartialEq)]
pub struct Characterization {
    pub corner: LibCorner,
    /// Input transition index, ns.
    pub slews_ns: Vec<f64>,
    /// Output load index, pF.
    pub loads_pf: Vec<f64>,
    pub clk_to_dout_rise: Table2,
    pub clk_to_dout_fall: Table2,
    pub dout_rise_transition: Table2,
    pub dout_fall_transition: Table2,
    /// Setup/hold of addr, din, ce, we against the clock, indexed by pin slew.
    pub addr: Constraint,
    pub din: Constraint,
    pub ce: Constraint,
    pub we: Constraint,
    /// Input pin capacitances.
    pub cap_clk: PinCap,
    pub cap_addr: PinCap,
    pub cap_din: PinCap,
    pub cap_ce: PinCap,
    pub cap_we: PinCap,
    /// Confirmed by a back-to-back run at this period (>= high + low).
    pub min_period_ns: f64,
    pub min_pulse_high_ns: f64,
    pub min_pulse_low_ns: f64,
    pub leakage_nw: f64,
    /// Averaging window of the leakage (ns after the start of the run) and
    /// the relative change of the current from the equal window before it.
    pub leakage_window_ns: (f64, f64),
    pub leakage_drift: f64,
    /// From the macro's layout; `None` (written as `area : 0`) when the caller has no layout.
    pub area_um2: Option<f64>,
    /// What was simulated (`schematic netlist`, `C-only extraction of the layout`):
    /// the library's `comment`, which the datasheet quotes.
    pub netlist: String,
    /// How long the tests that do not bisect the clock high held it, ns
    /// (sized per corner from a first read and write).
    pub clock_high_window_ns: f64,
}

impl Characterization {
    /// Physics checks: more load or a slower input never makes the output faster.
    pub fn check_monotonic(&self) -> Result<(), String> {
        for (name, t) in [
            ("clk->dout rise", &self.clk_to_dout_rise),
            ("clk->dout fall", &self.clk_to_dout_fall),
            ("dout rise transition", &self.dout_rise_transition),
            ("dout fall transition", &self.dout_fall_transition),
        ] {
            for (i, row) in t.values.iter().enumerate() {
                for j in 1..row.len() {
                    if row[j] < row[j - 1] {
                        return Err(format!(
                            "{}: {name} falls with load at slew {} ns: {} -> {} ns",
                            self.corner.suffix(),
                            self.slews_ns[i],
                            row[j - 1],
                            row[j]
                        ));
                    }
                }
            }
        }
        Ok(())
    }
}

fn list(v: &[f64]) -> String {
    v.iter().map(|x| format!("{x:.5}")).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, kind: &str, template: &str, t: &Table2) {
    let rows: Vec<String> = t.values.iter().map(|r| format!("\"{}\"", list(r))).collect();
    let _ = writeln!(out, "        {kind}({template}) {{ values({}); }}", rows.join(", \\\n            "));
}

fn constraint(out: &mut String, kind: &str, e: &Edges) {
    let _ = writeln!(
        out,
        "        timing() {{ related_pin : \"{CLK}\"; timing_type : {kind}_rising;\n          \
         rise_constraint(constraint_tmpl) {{ values(\"{}\"); }}\n          \
         fall_constraint(constraint_tmpl) {{ values(\"{}\"); }} }}",
        list(&e.rise),
        list(&e.fall)
    );
}

/// Transition limits, ns, rounded up to the picosecond: the inputs' is the
/// largest slew characterized (beyond it the tables would extrapolate);
/// dout's is its own largest transition in the tables (at max_capacitance),
/// so the macro's pins meet them at every characterized load.
fn up_to_ps(ns: f64) -> f64 {
    (ns * 1000.0).ceil() / 1000.0
}

impl Characterization {
    pub fn input_max_transition(&self) -> f64 {
        up_to_ps(self.slews_ns.iter().copied().fold(0.0, f64::max))
    }
    pub fn dout_max_transition(&self) -> f64 {
        let t = self.dout_rise_transition.values.iter().chain(&self.dout_fall_transition.values).flatten();
        up_to_ps(t.copied().fold(0.0, f64::max))
    }
}

/// The library name and file stem: `<macro>__<corner>`.
pub fn lib_name(m: &MacroInterface, c: &LibCorner) -> String {
    format!("{}__{}", m.name, c.suffix())
}

/// Where the minimum period came from: the bisected high + low, and the
/// back-to-back run that confirmed it.
fn period_note(ch: &Characterization) -> String {
    let sum = ch.min_pulse_high_ns + ch.min_pulse_low_ns;
    if ch.min_period_ns > sum * (1.0 + 1e-6) {
        format!(
            "{:.3} ns, confirmed by back-to-back reads and writes; min high + min low ({sum:.3} ns) failed that run (+{:.1} %).",
            ch.min_period_ns,
            100.0 * (ch.min_period_ns / sum - 1.0)
        )
    } else {
        format!("{:.3} ns = min high + min low, confirmed by back-to-back reads and writes at that period.", ch.min_period_ns)
    }
}

pub fn write(m: &MacroInterface, ch: &Characterization) -> String {
    let lib = lib_name(m, &ch.corner);
    let a = m.addr_bits();
    let w = m.word_bits;
    let s = list(&ch.slews_ns);
    let l = list(&ch.loads_pf);
    let mut o = String::new();
    let _ = write!(
        o,
        r#"/* {lib}: written by attile-sram from ngspice characterization of the compiled macro's {source}.
   minimum_period: {period_note}
   cell_leakage_power: supply current averaged {lw0}-{lw1} ns into a run from the operating point
     (clock low, chip disabled, registers holding 0), {drift:.2} % change from the equal window before.
   clock: the tests that do not bisect it hold the clock high {window} ns (1.5x the slower of a first
     read and write at this corner, at least 4 ns).
   area: {area_note}
   transitions: inputs are characterized up to {inmax} ns (their max_transition); dout's own largest
     transition, at max_capacitance, is {outmax} ns (its max_transition); default_max_transition is the
     larger of the two, so no pin of the macro violates a limit at a characterized load.
   capacitance: each input's is the largest charge / VDD over one full swing, rising and falling, with
     the clock low and high (the state that set it is noted at the pin); clk's over its rising swing.
   setup/hold: each edge of the constrained pin bisected on its own (rise_constraint: the pin rising);
     a read passes when every dout bit is right within 110 % of the nominal clk->dout, a write when
     every cell of the word has flipped within 110 % of the nominal write, and the words involved
     keep their data.
   min_pulse_width: high, reads and writes of ones and of zeros complete on every bit; low, a read of
     the opposite data right after a write in the same columns is right on every bit, both polarities. */
library ({lib}) {{
    comment : "characterized by ngspice on the {source}";
    delay_model : table_lookup;
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    capacitive_load_unit (1, pf);
    leakage_power_unit : "1nW";
    pulling_resistance_unit : "1kohm";
    nom_process : 1;
    nom_temperature : {temp};
    nom_voltage : {vdd};
    input_threshold_pct_rise : {dpct};
    input_threshold_pct_fall : {dpct};
    output_threshold_pct_rise : {dpct};
    output_threshold_pct_fall : {dpct};
    slew_lower_threshold_pct_rise : {lpct};
    slew_lower_threshold_pct_fall : {lpct};
    slew_upper_threshold_pct_rise : {upct};
    slew_upper_threshold_pct_fall : {upct};
    slew_derate_from_library : 1.0;
    default_max_transition : {maxslew};
    operating_conditions ("{corner}") {{ process : 1; temperature : {temp}; voltage : {vdd}; }}
    default_operating_conditions : "{corner}";
    voltage_map ({VDD}, {vdd});
    voltage_map ({VSS}, 0);
    lu_table_template (delay_tmpl) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
        index_1 ("{s}"); index_2 ("{l}"); }}
    lu_table_template (constraint_tmpl) {{ variable_1 : constrained_pin_transition;
        index_1 ("{s}"); }}
    type (addr_bus) {{ base_type : array; data_type : bit; bit_width : {a}; bit_from : {am1}; bit_to : 0; downto : true; }}
    type (data_bus) {{ base_type : array; data_type : bit; bit_width : {w}; bit_from : {wm1}; bit_to : 0; downto : true; }}
    cell ({name}) {{
        area : {area:.3};
        interface_timing : true;
        dont_touch : true;
        dont_use : true;
        cell_leakage_power : {leak:.4};
        pg_pin ({VDD}) {{ voltage_name : {VDD}; pg_type : primary_power; }}
        pg_pin ({VSS}) {{ voltage_name : {VSS}; pg_type : primary_ground; }}
        pin ({CLK}) {{ direction : input; clock : true; capacitance : {cclk:.5}; /* {cclk_note} */
            max_transition : {inmax};
            related_power_pin : {VDD}; related_ground_pin : {VSS};
            timing() {{ related_pin : "{CLK}"; timing_type : min_pulse_width;
                rise_constraint(constraint_tmpl) {{ values("{phigh}"); }}
                fall_constraint(constraint_tmpl) {{ values("{plow}"); }} }}
            timing() {{ related_pin : "{CLK}"; timing_type : minimum_period;
                rise_constraint(constraint_tmpl) {{ values("{period}"); }}
                fall_constraint(constraint_tmpl) {{ values("{period}"); }} }}
        }}
"#,
        source = ch.netlist,
        temp = ch.corner.temp_c,
        vdd = ch.corner.vdd,
        corner = ch.corner.suffix(),
        maxslew = ch.input_max_transition().max(ch.dout_max_transition()),
        inmax = ch.input_max_transition(),
        outmax = ch.dout_max_transition(),
        dpct = DELAY_PCT,
        lpct = SLEW_LOWER_PCT,
        upct = SLEW_UPPER_PCT,
        am1 = a - 1,
        wm1 = w - 1,
        name = m.name,
        area = ch.area_um2.unwrap_or(0.0),
        area_note = match ch.area_um2 {
            Some(_) => "from the macro's layout (um^2).",
            None => "no layout given, so 0 (no figure claimed).",
        },
        period_note = period_note(ch),
        lw0 = ch.leakage_window_ns.0,
        lw1 = ch.leakage_window_ns.1,
        drift = 100.0 * ch.leakage_drift,
        window = ch.clock_high_window_ns,
        leak = ch.leakage_nw,
        cclk = ch.cap_clk.pf,
        cclk_note = ch.cap_clk.note(),
        phigh = list(&vec![ch.min_pulse_high_ns; ch.slews_ns.len()]),
        plow = list(&vec![ch.min_pulse_low_ns; ch.slews_ns.len()]),
        period = list(&vec![ch.min_period_ns; ch.slews_ns.len()]),
    );
    let inmax = ch.input_max_transition();
    for (pin, cap, con) in [(CE, ch.cap_ce, &ch.ce), (WE, ch.cap_we, &ch.we)] {
        let _ = writeln!(o, "        pin ({pin}) {{ direction : input; capacitance : {:.5}; /* {} */", cap.pf, cap.note());
        let _ = writeln!(o, "            max_transition : {inmax};");
        let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
        constraint(&mut o, "setup", &con.setup);
        constraint(&mut o, "hold", &con.hold);
        let _ = writeln!(o, "        }}");
    }
    for (bus, ty, cap, con) in [(ADDR, "addr_bus", ch.cap_addr, &ch.addr), (DIN, "data_bus", ch.cap_din, &ch.din)] {
        let _ = writeln!(o, "        bus ({bus}) {{ bus_type : {ty}; direction : input; capacitance : {:.5}; /* {} */", cap.pf, cap.note());
        let _ = writeln!(o, "            max_transition : {inmax};");
        let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
        constraint(&mut o, "setup", &con.setup);
        constraint(&mut o, "hold", &con.hold);
        let _ = writeln!(o, "        }}");
    }
    let _ = writeln!(o, "        bus ({DOUT}) {{ bus_type : data_bus; direction : output;");
    let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
    let _ = writeln!(o, "            max_capacitance : {:.5}; max_transition : {};", ch.loads_pf.last().copied().unwrap_or(0.1), ch.dout_max_transition());
    let _ = writeln!(o, "        timing() {{ related_pin : \"{CLK}\"; timing_type : rising_edge; timing_sense : non_unate;");
    table(&mut o, "cell_rise", "delay_tmpl", &ch.clk_to_dout_rise);
    table(&mut o, "cell_fall", "delay_tmpl", &ch.clk_to_dout_fall);
    table(&mut o, "rise_transition", "delay_tmpl", &ch.dout_rise_transition);
    table(&mut o, "fall_transition", "delay_tmpl", &ch.dout_fall_transition);
    let _ = writeln!(o, "        }}\n        }}\n    }}\n}}");
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names_follow_the_kit() {
        let names: Vec<String> = LibCorner::standard().iter().map(|c| c.suffix()).collect();
        assert_eq!(names, ["tt_025C_1v80", "ss_n40C_1v62", "ss_125C_1v62", "ff_n40C_1v98"]);
    }

    fn sample() -> Characterization {
        let t = |a: f64| Table2 { values: vec![vec![a, a + 0.1]] };
        let c = Constraint {
            setup: Edges { rise: vec![-0.281], fall: vec![-0.201] },
            hold: Edges { rise: vec![0.325], fall: vec![0.225] },
        };
        let cap = |pf: f64, clock: ClockState| PinCap { pf, clock, rising: false };
        Characterization {
            corner: LibCorner::new("tt", 25.0, 1.8),
            slews_ns: vec![0.05],
            loads_pf: vec![0.005, 0.05],
            clk_to_dout_rise: t(2.9),
            clk_to_dout_fall: t(2.3),
            dout_rise_transition: t(0.0912),
            dout_fall_transition: t(0.1504),
            addr: c.clone(),
            din: c.clone(),
            ce: c.clone(),
            we: c,
            cap_clk: cap(0.0033, ClockState::High),
            cap_addr: cap(0.019, ClockState::Low),
            cap_din: cap(0.02, ClockState::Low),
            cap_ce: cap(0.018, ClockState::Low),
            cap_we: cap(0.018, ClockState::Low),
            min_period_ns: 2.7,
            min_pulse_high_ns: 1.4,
            min_pulse_low_ns: 1.3,
            leakage_nw: 47.0,
            leakage_window_ns: (9.0, 10.0),
            leakage_drift: 0.001,
            area_um2: None,
            netlist: "schematic netlist".into(),
            clock_high_window_ns: 4.5,
        }
    }

    #[test]
    fn each_edge_carries_its_own_constraint() {
        let m = MacroInterface::new("m", 8, 8, 1).unwrap();
        let lib = write(&m, &sample());
        let setup = lib.split("timing_type : setup_rising;").nth(1).unwrap();
        assert!(setup.trim_start().starts_with("rise_constraint(constraint_tmpl) { values(\"-0.28100\"); }"), "{setup}");
        assert!(setup.contains("fall_constraint(constraint_tmpl) { values(\"-0.20100\"); }"), "{setup}");
        let hold = lib.split("timing_type : hold_rising;").nth(1).unwrap();
        assert!(hold.contains("rise_constraint(constraint_tmpl) { values(\"0.32500\"); }"), "{hold}");
        assert!(hold.contains("fall_constraint(constraint_tmpl) { values(\"0.22500\"); }"), "{hold}");
        assert!(lib.contains("capacitance : 0.01900; /* largest with the clock low, pin falling */"), "{lib}");
        assert!(lib.contains("capacitance : 0.00330; /* largest with the clock high, pin falling */"), "{lib}");
    }

    #[test]
    fn transition_limits_cover_the_pins_own_slews_and_the_thresholds_are_declared() {
        let m = MacroInterface::new("m", 8, 8, 1).unwrap();
        let ch = sample();
        // dout's largest transition is 0.2504 ns (fall, heavy load): the limit rounds up, never down.
        assert_eq!((ch.input_max_transition(), ch.dout_max_transition()), (0.05, 0.251));
        let lib = write(&m, &ch);
        assert!(lib.contains("default_max_transition : 0.251;"), "{lib}");
        assert!(lib.contains("max_capacitance : 0.05000; max_transition : 0.251;"), "{lib}");
        assert_eq!(lib.matches("max_transition : 0.05;").count(), 5, "{lib}");
        for t in ["input_threshold_pct_rise : 50", "output_threshold_pct_fall : 50", "slew_lower_threshold_pct_rise : 20", "slew_upper_threshold_pct_fall : 80", "slew_derate_from_library : 1.0"] {
            assert!(lib.contains(t), "{t} missing");
        }
    }
}
