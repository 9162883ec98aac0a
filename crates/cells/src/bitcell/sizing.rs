//! Bitcell sizing: the one place its W and L are written. Cell ratio and
//! pull-up ratio are computed from these, never typed separately.

use tech::MosModel;
use units::Length;

/// One device's drawn size.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fet {
    pub w: Length,
    pub l: Length,
}

impl Fet {
    pub const fn new(w_nm: i64, l_nm: i64) -> Fet {
        Fet { w: Length::nm(w_nm), l: Length::nm(l_nm) }
    }

    /// Drawn W/L.
    pub fn aspect(&self) -> f64 {
        self.w.as_um() / self.l.as_um()
    }

    pub fn mos(&self, model: MosModel) -> netlist::Mos {
        netlist::Mos::new(model, self.w, self.l)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct BitcellSizing {
    /// NMOS pull-down (driver).
    pub pull_down: Fet,
    /// NMOS access (pass gate).
    pub access: Fet,
    /// PMOS pull-up (load).
    pub pull_up: Fet,
}

impl BitcellSizing {
    /// The signed-off sizing (docs/bitcell-milestone.md). Every device nf=1.
    /// Cell ratio 2 for read stability. The pull-up is long (0.35 um): a
    /// pfet_01v8 at L=0.15 leaks 13 nA off at ff 85 C 1.98 V, at L=0.35 10 pA,
    /// which the 1 nA per-cell leakage limit needs; the weaker load also eases writing.
    pub const DEFAULT: BitcellSizing = BitcellSizing {
        pull_down: Fet::new(840, 150),
        access: Fet::new(420, 150),
        pull_up: Fet::new(420, 350),
    };

    /// The planted fault `cell-ratio-1`: pull-down narrowed to the access device's W/L.
    pub fn with_cell_ratio_one(&self) -> BitcellSizing {
        let w_nm = self.access.w.as_nm() * self.pull_down.l.as_nm() / self.access.l.as_nm();
        BitcellSizing { pull_down: Fet { w: Length::nm(w_nm), l: self.pull_down.l }, ..*self }
    }

    /// Cell ratio beta = (W/L)pull-down / (W/L)access: sets read stability.
    pub fn cell_ratio(&self) -> f64 {
        self.pull_down.aspect() / self.access.aspect()
    }

    /// Pull-up ratio = (W/L)pull-up / (W/L)access: sets writability.
    pub fn pull_up_ratio(&self) -> f64 {
        self.pull_up.aspect() / self.access.aspect()
    }

    /// Sizes each device against the kit's model bins.
    pub fn validate(&self) -> Result<(), String> {
        for (role, fet, model) in [
            ("pull_down", self.pull_down, MosModel::Nfet01v8),
            ("access", self.access, MosModel::Nfet01v8),
            ("pull_up", self.pull_up, MosModel::Pfet01v8),
        ] {
            fet.mos(model).validate().map_err(|e| format!("bitcell {role}: {e}"))?;
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ratios_follow_the_sizes() {
        let s = BitcellSizing::DEFAULT;
        assert!((s.cell_ratio() - s.pull_down.aspect() / s.access.aspect()).abs() < 1e-12);
        let mut narrow = s;
        narrow.pull_down = s.access;
        assert!((narrow.cell_ratio() - 1.0).abs() < 1e-12);
        s.validate().unwrap();
        let fault = s.with_cell_ratio_one();
        assert!((fault.cell_ratio() - 1.0).abs() < 1e-9);
        assert!(fault.pull_down.w < s.pull_down.w);
        fault.validate().unwrap();
    }
}
