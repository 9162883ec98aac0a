//! Who sits where: one slot per leaf-cell instance, with its logical place
//! (row, column, group) and the nets on its pins. The schematic writes these
//! slots; a layout view places the same slots on a grid.

use crate::config::Config;
use crate::nets;
use cells::col_mux::ColMux;
use cells::Cell;

/// A slot's cell and logical place.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Role {
    Bitcell { row: usize, col: usize },
    WlDriver { row: usize },
    Precharge { col: usize },
    ColMux { group: usize },
    WriteDriver { group: usize },
}

#[derive(Clone, Debug, PartialEq)]
pub struct Slot {
    pub role: Role,
    pub instance: String,
    pub cell: String,
    /// Nets in the cell's declared pin order.
    pub conns: Vec<String>,
}

pub struct Floorplan {
    pub config: Config,
    /// The array's ports, in order.
    pub ports: Vec<String>,
    pub slots: Vec<Slot>,
}

impl Floorplan {
    pub fn new(cfg: &Config, lib: &cells::Library) -> Result<Floorplan, String> {
        cfg.validate()?;
        let (rows, cols, mux, groups) = (cfg.rows, cfg.cols, cfg.mux, cfg.groups());
        let cell_name = |want: &str| -> Result<String, String> {
            lib.0
                .iter()
                .find(|c| c.name() == want)
                .map(|c| c.name().to_string())
                .ok_or_else(|| format!("library: no leaf cell '{want}'"))
        };
        let bitcell = cell_name("attile_bitcell")?;
        let wld = cell_name("attile_wl_driver")?;
        let pch = cell_name("attile_precharge")?;
        let wd = cell_name("attile_write_driver")?;
        let cm = cell_name(ColMux::new(mux)?.name())?;

        let mut slots = Vec::with_capacity(rows * cols + rows + cols + 2 * groups);
        for r in 0..rows {
            slots.push(Slot {
                role: Role::WlDriver { row: r },
                instance: nets::wl_driver_instance(r),
                cell: wld.clone(),
                conns: vec![nets::wlin(r), nets::wl(r), nets::VDD.into(), nets::VSS.into()],
            });
            for c in 0..cols {
                slots.push(Slot {
                    role: Role::Bitcell { row: r, col: c },
                    instance: nets::bit_instance(r, c),
                    cell: bitcell.clone(),
                    conns: vec![nets::bl(c), nets::br(c), nets::wl(r), nets::VDD.into(), nets::VSS.into()],
                });
            }
        }
        for c in 0..cols {
            slots.push(Slot {
                role: Role::Precharge { col: c },
                instance: nets::precharge_instance(c),
                cell: pch.clone(),
                conns: vec![nets::bl(c), nets::br(c), nets::PCHB.into(), nets::VDD.into()],
            });
        }
        for g in 0..groups {
            let mut conns = vec![];
            for s in 0..mux {
                conns.push(nets::bl(cfg.column(g, s)));
                conns.push(nets::br(cfg.column(g, s)));
            }
            conns.extend((0..mux).map(nets::sel));
            conns.extend([nets::dl(g), nets::dlb(g), nets::VSS.into()]);
            slots.push(Slot { role: Role::ColMux { group: g }, instance: nets::col_mux_instance(g), cell: cm.clone(), conns });
            slots.push(Slot {
                role: Role::WriteDriver { group: g },
                instance: nets::write_driver_instance(g),
                cell: wd.clone(),
                conns: vec![nets::din(g), nets::WEN.into(), nets::dl(g), nets::dlb(g), nets::VDD.into(), nets::VSS.into()],
            });
        }

        let mut ports: Vec<String> = (0..rows).map(nets::wlin).collect();
        ports.extend([nets::PCHB.to_string(), nets::WEN.to_string()]);
        ports.extend((0..mux).map(nets::sel));
        ports.extend((0..groups).map(nets::din));
        ports.extend((0..groups).map(nets::dl));
        ports.extend((0..groups).map(nets::dlb));
        ports.extend([nets::VDD.to_string(), nets::VSS.to_string()]);
        let fp = Floorplan { config: cfg.clone(), ports, slots };
        fp.check_word_line_supplies()?;
        Ok(fp)
    }

    /// Every word-line driver must run on its row's cell supplies. The bounce
    /// row of the specification holds only so (docs/bitcell-milestone.md): a
    /// word line on a quiet supply overdrives the access device of a cell
    /// whose rails have collapsed.
    pub fn check_word_line_supplies(&self) -> Result<(), String> {
        let net = |s: &Slot, pins: &[&str], pin: &str| -> String {
            pins.iter().position(|p| *p == pin).and_then(|i| s.conns.get(i)).cloned().unwrap_or_default()
        };
        for d in &self.slots {
            let Role::WlDriver { row } = d.role else { continue };
            for c in self.slots.iter().filter(|s| matches!(s.role, Role::Bitcell { row: r, .. } if r == row)) {
                for pin in ["vdd", "vss"] {
                    let (dn, cn) = (net(d, cells::wl_driver::PINS, pin), net(c, cells::bitcell::PINS, pin));
                    if dn != cn {
                        return Err(format!(
                            "word-line driver {} of row {row}: {pin} is '{dn}' but cell {} of that row is on '{cn}'; \
                             word-line drivers must share the array's supplies (the bounce margin assumes it)",
                            d.instance, c.instance
                        ));
                    }
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_word_line_driver_on_another_supply_is_refused() {
        let lib = cells::Library::standard();
        let mut fp = Floorplan::new(&Config::new(8, 8, 2, None).unwrap(), &lib).unwrap();
        assert!(fp.check_word_line_supplies().is_ok());
        for pin in ["vdd", "vss"] {
            let at = cells::wl_driver::PINS.iter().position(|p| *p == pin).unwrap();
            let mut bad = fp.slots.clone();
            let d = bad.iter_mut().find(|s| s.role == Role::WlDriver { row: 5 }).unwrap();
            d.conns[at] = format!("{pin}_quiet");
            std::mem::swap(&mut fp.slots, &mut bad);
            let e = fp.check_word_line_supplies().unwrap_err();
            assert!(e.contains("row 5") && e.contains(&format!("{pin} is '{pin}_quiet'")), "{e}");
            std::mem::swap(&mut fp.slots, &mut bad);
        }
    }
}
