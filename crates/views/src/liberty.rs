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

/// A constraint per related (clock) slew... indexed by the constrained pin's slew, ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Constraint {
    pub setup: Vec<f64>,
    pub hold: Vec<f64>,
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
    /// Input pin capacitances, pF.
    pub cap_clk_pf: f64,
    pub cap_addr_pf: f64,
    pub cap_din_pf: f64,
    pub cap_ce_pf: f64,
    pub cap_we_pf: f64,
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

fn constraint(out: &mut String, kind: &str, values: &[f64]) {
    let _ = writeln!(
        out,
        "        timing() {{ related_pin : \"{CLK}\"; timing_type : {kind}_rising;\n          \
         rise_constraint(constraint_tmpl) {{ values(\"{v}\"); }}\n          \
         fall_constraint(constraint_tmpl) {{ values(\"{v}\"); }} }}",
        v = list(values)
    );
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
   area: {area_note} */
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
        pin ({CLK}) {{ direction : input; clock : true; capacitance : {cclk:.5};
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
        maxslew = ch.slews_ns.last().copied().unwrap_or(1.0),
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
        cclk = ch.cap_clk_pf,
        phigh = list(&vec![ch.min_pulse_high_ns; ch.slews_ns.len()]),
        plow = list(&vec![ch.min_pulse_low_ns; ch.slews_ns.len()]),
        period = list(&vec![ch.min_period_ns; ch.slews_ns.len()]),
    );
    for (pin, cap, con) in [(CE, ch.cap_ce_pf, &ch.ce), (WE, ch.cap_we_pf, &ch.we)] {
        let _ = writeln!(o, "        pin ({pin}) {{ direction : input; capacitance : {cap:.5};");
        let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
        constraint(&mut o, "setup", &con.setup);
        constraint(&mut o, "hold", &con.hold);
        let _ = writeln!(o, "        }}");
    }
    for (bus, ty, cap, con) in [(ADDR, "addr_bus", ch.cap_addr_pf, &ch.addr), (DIN, "data_bus", ch.cap_din_pf, &ch.din)] {
        let _ = writeln!(o, "        bus ({bus}) {{ bus_type : {ty}; direction : input; capacitance : {cap:.5};");
        let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
        constraint(&mut o, "setup", &con.setup);
        constraint(&mut o, "hold", &con.hold);
        let _ = writeln!(o, "        }}");
    }
    let _ = writeln!(o, "        bus ({DOUT}) {{ bus_type : data_bus; direction : output;");
    let _ = writeln!(o, "            related_power_pin : {VDD}; related_ground_pin : {VSS};");
    let _ = writeln!(o, "            max_capacitance : {:.5};", ch.loads_pf.last().copied().unwrap_or(0.1));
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
}
