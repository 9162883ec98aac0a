//! Static CMOS gates for the macro's control and decoders: inverter, k-input
//! NAND, and k-input AND (NAND plus inverter; one input is a buffer). The
//! drive multiplies every width, so one gate family serves light and heavy nets.

pub mod sizing;

pub use sizing::LogicSizing;

use crate::Cell;
use netlist::Subckt;
use tech::MosModel::{Nfet01v8, Pfet01v8};
use units::Length;

/// Largest fan-in built (a 64-row decoder needs three predecoded groups plus the enable).
pub const MAX_INPUTS: usize = 4;

const INV_PINS: &[&str] = &["a", "y", "vdd", "vss"];
const IN_PINS: [&[&str]; MAX_INPUTS] = [
    &["a0", "y", "vdd", "vss"],
    &["a0", "a1", "y", "vdd", "vss"],
    &["a0", "a1", "a2", "y", "vdd", "vss"],
    &["a0", "a1", "a2", "a3", "y", "vdd", "vss"],
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateKind {
    Inv,
    Nand(usize),
    And(usize),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Gate {
    pub kind: GateKind,
    /// Width multiplier of the (output stage of the) gate.
    pub drive: u32,
    pub sizing: LogicSizing,
    name: String,
}

impl Gate {
    pub fn new(kind: GateKind, drive: u32) -> Result<Gate, String> {
        let k = match kind {
            GateKind::Inv => 1,
            GateKind::Nand(k) | GateKind::And(k) => k,
        };
        if k == 0 || k > MAX_INPUTS || kind == GateKind::Nand(1) {
            return Err(format!("gate: {kind:?} is not built (1 to {MAX_INPUTS} inputs; a 1-input NAND is an inverter)"));
        }
        if drive == 0 {
            return Err("gate: drive must be at least 1".into());
        }
        let name = match kind {
            GateKind::Inv => format!("attile_inv_x{drive}"),
            GateKind::Nand(k) => format!("attile_nand{k}_x{drive}"),
            GateKind::And(1) => format!("attile_buf_x{drive}"),
            GateKind::And(k) => format!("attile_and{k}_x{drive}"),
        };
        Ok(Gate { kind, drive, sizing: LogicSizing::DEFAULT, name })
    }

    pub fn inv(drive: u32) -> Gate {
        Gate::new(GateKind::Inv, drive).expect("inverter")
    }

    pub fn and(k: usize, drive: u32) -> Result<Gate, String> {
        Gate::new(GateKind::And(k), drive)
    }

    pub fn inputs(&self) -> usize {
        match self.kind {
            GateKind::Inv => 1,
            GateKind::Nand(k) | GateKind::And(k) => k,
        }
    }
}

fn scaled(w: Length, by: u32) -> Length {
    Length::nm(w.as_nm() * by as i64)
}

/// A k-input NAND (k >= 2) or inverter (k = 1) from inputs `ins` to `y`.
pub(crate) fn nand_into(c: &mut Subckt, prefix: &str, s: &LogicSizing, ins: &[&str], y: &str, drive: u32) {
    let k = ins.len();
    let wp = scaled(s.p.w, drive);
    // Series NMOS widened by the stack height so the pull-down matches an inverter's.
    let wn = scaled(s.n.w, drive * k as u32);
    for (i, a) in ins.iter().enumerate() {
        c.mos(&format!("{prefix}P{i}"), netlist::Mos::new(Pfet01v8, wp, s.p.l), y, a, "vdd", "vdd");
        let top = if i == 0 { y.to_string() } else { format!("{prefix}s{i}") };
        let bot = if i + 1 == k { "vss".to_string() } else { format!("{prefix}s{}", i + 1) };
        c.mos(&format!("{prefix}N{i}"), netlist::Mos::new(Nfet01v8, wn, s.n.l), &top, a, &bot, "vss");
    }
}

/// A k-input NOR from `ins` to `y` (series PMOS widened by the stack height).
pub(crate) fn nor_into(c: &mut Subckt, prefix: &str, s: &LogicSizing, ins: &[&str], y: &str, drive: u32) {
    let k = ins.len();
    let wp = scaled(s.p.w, drive * k as u32);
    let wn = scaled(s.n.w, drive);
    for (i, a) in ins.iter().enumerate() {
        c.mos(&format!("{prefix}N{i}"), netlist::Mos::new(Nfet01v8, wn, s.n.l), y, a, "vss", "vss");
        let top = if i == 0 { "vdd".to_string() } else { format!("{prefix}t{i}") };
        let bot = if i + 1 == k { y.to_string() } else { format!("{prefix}t{}", i + 1) };
        c.mos(&format!("{prefix}P{i}"), netlist::Mos::new(Pfet01v8, wp, s.p.l), &bot, a, &top, "vdd");
    }
}

impl Cell for Gate {
    fn name(&self) -> &str {
        &self.name
    }
    fn pins(&self) -> &'static [&'static str] {
        match self.kind {
            GateKind::Inv => INV_PINS,
            GateKind::Nand(k) | GateKind::And(k) => IN_PINS[k - 1],
        }
    }
    fn schematic(&self) -> Subckt {
        let mut c = Subckt::new(&self.name, self.pins());
        let s = &self.sizing;
        match self.kind {
            GateKind::Inv => nand_into(&mut c, "M", s, &["a"], "y", self.drive),
            GateKind::Nand(k) => {
                let ins: Vec<&str> = self.pins()[..k].to_vec();
                nand_into(&mut c, "M", s, &ins, "y", self.drive);
            }
            GateKind::And(k) => {
                let ins: Vec<&str> = self.pins()[..k].to_vec();
                // First stage at unit drive keeps the input load small.
                nand_into(&mut c, "MA", s, &ins, "yb", 1);
                nand_into(&mut c, "MB", s, &["yb"], "y", self.drive);
            }
        }
        c
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn gates_have_their_devices_and_refuse_bad_shapes() {
        assert_eq!(Gate::inv(1).schematic().instances.len(), 2);
        assert_eq!(Gate::new(GateKind::Nand(3), 1).unwrap().schematic().instances.len(), 6);
        assert_eq!(Gate::and(4, 2).unwrap().schematic().instances.len(), 10);
        assert_eq!(Gate::and(1, 2).unwrap().name(), "attile_buf_x2");
        assert!(Gate::and(5, 1).is_err());
        assert!(Gate::new(GateKind::Nand(1), 1).is_err());
        let n = netlist::Netlist { subckts: vec![Gate::and(3, 4).unwrap().schematic()], top: vec![] };
        assert!(netlist::check(&n, &netlist::NoPins).is_empty());
    }
}
