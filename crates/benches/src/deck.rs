//! A bench deck: model library section, temperature, the circuit under test
//! (written by the netlister), bench-only sources, and a `.control` script.
//! Every deck passes the hygiene check before ngspice sees it.

use netlist::{check_text, Netlist, PinSource};
use std::path::Path;

/// ngspice's KLU sparse solver in place of its default (SPARSE 1.3): the
/// same matrices solved another way, the same figures to every printed digit
/// (the 8x8 macro's delay deck, 122 figures), and faster on the macro's and
/// the block's thousands of nodes (toolchain notes: 1.6x on one transient of
/// the 16x16). The bitcell decks, a few nodes each, keep the default.
pub const KLU: &str = ".options klu";

pub struct Deck {
    pub title: String,
    /// Library section of sky130.lib.spice (`tt`, `ss_mm`, ...).
    pub section: String,
    pub temp_c: f64,
    /// Subcircuits and instances written by the netlister.
    pub circuit: Netlist,
    /// Bench-only elements (sources, loads) and options, one per line.
    pub bench: Vec<String>,
    /// Body of the `.control` block.
    pub control: Vec<String>,
}

impl Deck {
    pub fn new(title: &str, section: &str, temp_c: f64) -> Deck {
        Deck {
            title: title.into(),
            section: section.into(),
            temp_c,
            circuit: Netlist::default(),
            bench: vec![],
            control: vec![],
        }
    }

    pub fn text(&self) -> String {
        let mut t = format!("* {}\n{}\n.temp {}\n", self.title, ngspice::lib_line(&self.section), self.temp_c);
        t.push_str(&netlist::spice::write(&self.circuit));
        for l in &self.bench {
            t.push_str(l);
            t.push('\n');
        }
        t.push_str(".control\n");
        for l in &self.control {
            t.push_str(l);
            t.push('\n');
        }
        t.push_str(".endc\n.end\n");
        t
    }

    /// Check the deck's netlist, then run it under `build/sim/<name>`.
    pub fn run(&self, build: &Path, name: &str, pins: &dyn PinSource) -> Result<ngspice::Run, String> {
        let text = self.text();
        if let Err(errs) = check_text(&text, pins) {
            let msgs: Vec<String> = errs.iter().map(|e| e.to_string()).collect();
            return Err(format!("bench {name}: netlist hygiene failed:\n  {}", msgs.join("\n  ")));
        }
        ngspice::run(build, name, &text).map_err(|e| e.to_string())
    }
}
