//! The MOS devices the compiler may instantiate, and their legal sizes.

use units::Length;

/// Every name the kit defines (devices, models, standard cells) starts with
/// this; a subcircuit of ours so named would shadow the kit's.
pub const KIT_NAMESPACE: &str = "sky130_";

/// A name in the kit's namespace (SPICE names are case-insensitive).
pub fn is_kit_name(name: &str) -> bool {
    name.get(..KIT_NAMESPACE.len()).is_some_and(|p| p.eq_ignore_ascii_case(KIT_NAMESPACE))
}

/// A sky130_fd_pr logic MOSFET. Only ordinary 1.8 V logic devices are used.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosModel {
    Nfet01v8,
    Pfet01v8,
}

impl MosModel {
    pub const ALL: [MosModel; 2] = [MosModel::Nfet01v8, MosModel::Pfet01v8];

    /// The subcircuit name in the kit's SPICE library.
    pub fn spice_name(self) -> &'static str {
        match self {
            MosModel::Nfet01v8 => "sky130_fd_pr__nfet_01v8",
            MosModel::Pfet01v8 => "sky130_fd_pr__pfet_01v8",
        }
    }

    pub fn from_spice_name(name: &str) -> Option<MosModel> {
        Self::ALL.into_iter().find(|m| m.spice_name().eq_ignore_ascii_case(name))
    }

    /// Smallest finger width covered by a model bin (nfet 0.36, pfet 0.42 um).
    pub fn w_min(self) -> Length {
        match self {
            MosModel::Nfet01v8 => Length::nm(360),
            MosModel::Pfet01v8 => Length::nm(420),
        }
    }

    /// Largest finger width covered by a model bin (100 um).
    pub fn w_max(self) -> Length {
        Length::nm(100_000)
    }

    /// Shortest drawn gate (0.15 um for both).
    pub fn l_min(self) -> Length {
        Length::nm(150)
    }

    /// Longest gate covered by a model bin (100 um).
    pub fn l_max(self) -> Length {
        Length::nm(100_000)
    }

    /// Diffusion extension used for ad/as/pd/ps, as the kit's xschem symbols compute it (0.29 um).
    pub fn diff_ext(self) -> Length {
        Length::nm(290)
    }

    pub fn is_nmos(self) -> bool {
        matches!(self, MosModel::Nfet01v8)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_names_are_the_kit_namespace() {
        for m in MosModel::ALL {
            assert!(is_kit_name(m.spice_name()), "{m:?}");
        }
        assert!(is_kit_name("SKY130_FD_PR__NFET_01V8"));
        for n in ["attile_bitcell", "sky13", "my_sky130_fd_pr__nfet_01v8", "é"] {
            assert!(!is_kit_name(n), "{n}");
        }
    }
}
