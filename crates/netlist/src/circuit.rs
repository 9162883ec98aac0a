//! The circuit data model.

use tech::MosModel;
use units::Length;

/// A sky130 MOSFET. `w` is the total width over all fingers, as in the kit's symbols.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub model: MosModel,
    pub w: Length,
    pub l: Length,
    pub nf: u32,
    pub mult: u32,
}

impl Mos {
    pub fn new(model: MosModel, w: Length, l: Length) -> Mos {
        Mos { model, w, l, nf: 1, mult: 1 }
    }

    pub fn fingers(mut self, nf: u32) -> Mos {
        self.nf = nf;
        self
    }

    /// Width of one finger.
    pub fn finger_w(&self) -> f64 {
        self.w.as_um() / self.nf as f64
    }

    /// Sizes the kit's model bins cover, with a grid-clean finger width.
    pub fn validate(&self) -> Result<(), String> {
        let m = self.model;
        if self.nf == 0 || self.mult == 0 {
            return Err("nf and mult must be at least 1".into());
        }
        if self.w.as_nm() % (self.nf as i64 * units::GRID_NM) != 0 {
            return Err(format!(
                "W={} does not split into {} fingers on the 5 nm grid",
                self.w.to_um_string(),
                self.nf
            ));
        }
        let fw = Length::nm(self.w.as_nm() / self.nf as i64);
        if fw < m.w_min() || fw > m.w_max() {
            return Err(format!(
                "finger width {} is outside the {} model bins ({} to {} um)",
                fw.to_um_string(),
                m.spice_name(),
                m.w_min().to_um_string(),
                m.w_max().to_um_string()
            ));
        }
        if self.l < m.l_min() || self.l > m.l_max() {
            return Err(format!(
                "L={} is outside the {} model bins ({} to {} um)",
                self.l.to_um_string(),
                m.spice_name(),
                m.l_min().to_um_string(),
                m.l_max().to_um_string()
            ));
        }
        Ok(())
    }
}

/// What an instance is.
#[derive(Clone, Debug, PartialEq)]
pub enum Device {
    /// A kit transistor; terminals D G S B.
    Mos(Mos),
    /// An instance of another subcircuit, by name.
    Cell(String),
    /// A bench-only element read back from a deck (source, R, C, ...); never built by cells.
    Other(String),
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    /// The name without the SPICE element letter (`M1` is written `XM1`).
    pub name: String,
    pub device: Device,
    pub conns: Vec<String>,
}

#[derive(Clone, Debug, PartialEq, Default)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            instances: vec![],
        }
    }

    /// Add a transistor with terminals drain, gate, source, body.
    pub fn mos(&mut self, name: &str, mos: Mos, d: &str, g: &str, s: &str, b: &str) -> &mut Self {
        self.instances.push(Instance {
            name: name.into(),
            device: Device::Mos(mos),
            conns: vec![d.into(), g.into(), s.into(), b.into()],
        });
        self
    }

    /// Add an instance of another subcircuit, connections in its port order.
    pub fn cell(&mut self, name: &str, cell: &str, conns: &[&str]) -> &mut Self {
        self.instances.push(Instance {
            name: name.into(),
            device: Device::Cell(cell.into()),
            conns: conns.iter().map(|c| c.to_string()).collect(),
        });
        self
    }
}

/// Subcircuits in definition order (leaves first), plus top-level instances
/// for a deck that has them (benches, read-back files).
#[derive(Clone, Debug, PartialEq, Default)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
    pub top: Vec<Instance>,
}

impl Netlist {
    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name.eq_ignore_ascii_case(name))
    }

    /// Add a subcircuit unless one of that name is already present.
    pub fn add(&mut self, s: Subckt) {
        if self.subckt(&s.name).is_none() {
            self.subckts.push(s);
        }
    }
}
