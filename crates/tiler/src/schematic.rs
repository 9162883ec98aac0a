//! The array's schematic: every leaf cell the floorplan uses, then one
//! subcircuit instancing each slot.

use crate::floorplan::Floorplan;
use cells::Cell;
use netlist::{Netlist, Subckt};

pub fn netlist(fp: &Floorplan, lib: &cells::Library) -> Result<Netlist, String> {
    let mut n = Netlist::default();
    let mut used: Vec<&str> = vec![];
    for s in &fp.slots {
        if !used.contains(&s.cell.as_str()) {
            used.push(&s.cell);
        }
    }
    for name in used {
        let cell: &dyn Cell = lib
            .0
            .iter()
            .find(|c| c.name() == name)
            .map(|c| c.as_ref())
            .ok_or_else(|| format!("library: no leaf cell '{name}'"))?;
        n.add(cell.schematic());
    }
    let ports: Vec<&str> = fp.ports.iter().map(String::as_str).collect();
    let mut top = Subckt::new(&fp.config.name(), &ports);
    for s in &fp.slots {
        let conns: Vec<&str> = s.conns.iter().map(String::as_str).collect();
        top.cell(&s.instance, &s.cell, &conns);
    }
    n.add(top);
    Ok(n)
}
