//! Netlist hygiene: the quiet schematic errors that give a wrong answer with
//! no error, made loud. Every netlist the compiler writes or reads back goes
//! through [`check`]; any finding aborts the run.

use crate::circuit::{Device, Netlist};
use crate::reader;
use std::collections::BTreeMap;
use std::fmt;

/// Where the declared pin order of a cell comes from (its layout view, or
/// until then its one declared pin list).
pub trait PinSource {
    fn declared_pins(&self, cell: &str) -> Option<Vec<String>>;
}

/// No declared cells: pin order is not checked.
pub struct NoPins;
impl PinSource for NoPins {
    fn declared_pins(&self, _: &str) -> Option<Vec<String>> {
        None
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum HygieneError {
    InventedNet { subckt: String, instance: String, net: String },
    IsMissing { line: usize },
    FloatingNet { subckt: String, instance: String, net: String },
    PinOrder { subckt: String, netlist: Vec<String>, declared: Vec<String> },
    UndefinedSubckt { subckt: String, instance: String, cell: String },
    UnknownModel { subckt: String, instance: String, model: String },
    PinCount { subckt: String, instance: String, cell: String, got: usize, want: usize },
    ShadowsKit { subckt: String },
    Read(String),
}

impl fmt::Display for HygieneError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        use HygieneError::*;
        match self {
            InventedNet { subckt, instance, net } => write!(
                f,
                "subckt {subckt}, instance {instance}: net '{net}' is a name a netlister invents for an \
                 unnamed wire (a wire that stopped short of its pin); every net must be named"
            ),
            IsMissing { line } => write!(
                f,
                "line {line}: 'IS MISSING' - the schematic tool could not find a symbol; the netlist has holes"
            ),
            FloatingNet { subckt, instance, net } => write!(
                f,
                "subckt {subckt}, instance {instance}: net '{net}' has a single connection and is not a port \
                 (a floating gate or a wire that stops short)"
            ),
            PinOrder { subckt, netlist, declared } => write!(
                f,
                "subckt {subckt}: pin order '{}' differs from the cell's declared layout pin order '{}'; \
                 instances would be miswired silently",
                netlist.join(" "),
                declared.join(" ")
            ),
            UndefinedSubckt { subckt, instance, cell } => write!(
                f,
                "subckt {subckt}, instance {instance}: subcircuit '{cell}' is not defined"
            ),
            UnknownModel { subckt, instance, model } => write!(
                f,
                "subckt {subckt}, instance {instance}: unknown device model '{model}' \
                 (only sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 are used)"
            ),
            PinCount { subckt, instance, cell, got, want } => write!(
                f,
                "subckt {subckt}, instance {instance}: {got} connections to '{cell}', which has {want} pins"
            ),
            ShadowsKit { subckt } => write!(
                f,
                "subckt {subckt}: the name is in the kit's namespace ({}*); this subcircuit would shadow \
                 the kit's device or model of that name",
                tech::devices::KIT_NAMESPACE
            ),
            Read(e) => write!(f, "{e}"),
        }
    }
}

/// `net` followed by one or more digits, as xschem and others invent them.
pub fn is_invented_net(name: &str) -> bool {
    let lower = name.to_ascii_lowercase();
    let base = lower.rsplit(['.', ':', '/']).next().unwrap_or(&lower);
    match base.strip_prefix("net") {
        Some(d) => !d.is_empty() && d.chars().all(|c| c.is_ascii_digit()),
        None => false,
    }
}

fn is_ground(net: &str) -> bool {
    net == "0" || net.eq_ignore_ascii_case("gnd")
}

/// Check SPICE text; return the netlist it holds, or every finding.
pub fn check_text(text: &str, pins: &dyn PinSource) -> Result<Netlist, Vec<HygieneError>> {
    let mut errs: Vec<HygieneError> = vec![];
    for (n, line) in text.lines().enumerate() {
        if line.contains("IS MISSING") {
            errs.push(HygieneError::IsMissing { line: n + 1 });
        }
    }
    let parsed = reader::parse(text);
    errs.extend(parsed.errors.iter().cloned().map(HygieneError::Read));
    for (subckt, instance, cell) in &parsed.unresolved {
        errs.push(if cell.to_ascii_lowercase().starts_with("sky130_") {
            HygieneError::UnknownModel { subckt: subckt.clone(), instance: instance.clone(), model: cell.clone() }
        } else {
            HygieneError::UndefinedSubckt { subckt: subckt.clone(), instance: instance.clone(), cell: cell.clone() }
        });
    }
    errs.extend(check(&parsed.netlist, pins));
    if errs.is_empty() {
        Ok(parsed.netlist)
    } else {
        Err(errs)
    }
}

/// Structural checks on a netlist (built or read back).
pub fn check(n: &Netlist, pins: &dyn PinSource) -> Vec<HygieneError> {
    let mut errs = vec![];
    let scopes = n
        .subckts
        .iter()
        .map(|s| (s.name.as_str(), Some(&s.ports), &s.instances))
        .chain(std::iter::once(("(top level)", None, &n.top)));
    for (scope, ports, instances) in scopes {
        let mut uses: BTreeMap<&str, Vec<&str>> = BTreeMap::new();
        for i in instances {
            let iname = instance_label(i);
            for c in &i.conns {
                uses.entry(c.as_str()).or_default().push(iname);
                if is_invented_net(c) {
                    errs.push(HygieneError::InventedNet { subckt: scope.into(), instance: iname.into(), net: c.clone() });
                }
            }
            if let Device::Cell(cell) = &i.device {
                if let Some(def) = n.subckt(cell) {
                    if def.ports.len() != i.conns.len() {
                        errs.push(HygieneError::PinCount {
                            subckt: scope.into(),
                            instance: iname.into(),
                            cell: cell.clone(),
                            got: i.conns.len(),
                            want: def.ports.len(),
                        });
                    }
                }
            }
        }
        if let Some(ports) = ports {
            for p in ports {
                if is_invented_net(p) {
                    errs.push(HygieneError::InventedNet { subckt: scope.into(), instance: "(port list)".into(), net: p.clone() });
                }
            }
        }
        for (net, users) in &uses {
            let is_port = ports.is_some_and(|ps| ps.iter().any(|p| p == net));
            if users.len() == 1 && !is_port && !is_ground(net) {
                errs.push(HygieneError::FloatingNet { subckt: scope.into(), instance: users[0].into(), net: net.to_string() });
            }
        }
    }
    for s in &n.subckts {
        if tech::devices::is_kit_name(&s.name) {
            errs.push(HygieneError::ShadowsKit { subckt: s.name.clone() });
        }
        if let Some(declared) = pins.declared_pins(&s.name) {
            if declared != s.ports {
                errs.push(HygieneError::PinOrder { subckt: s.name.clone(), netlist: s.ports.clone(), declared });
            }
        }
    }
    errs
}

fn instance_label(i: &crate::circuit::Instance) -> &str {
    &i.name
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn invented_names() {
        for n in ["net1", "NET23", "x1.net7"] {
            assert!(is_invented_net(n), "{n}");
        }
        for n in ["net", "netx", "bl1", "q", "wl[3]", "net_a"] {
            assert!(!is_invented_net(n), "{n}");
        }
    }
}
