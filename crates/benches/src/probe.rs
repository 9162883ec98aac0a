//! The single-device reference bench: one nfet_01v8 at Vgs = Vds = 1.8 V, tt,
//! 27 C, compared with the course reference currents (another ngspice
//! version produced those, so they are reported, not pass marks).

use crate::Deck;
use netlist::{Device, Instance, Mos};
use std::path::Path;
use tech::MosModel;
use units::Length;

/// One measured case beside its reference.
#[derive(Debug, Clone)]
pub struct ProbeCase {
    pub label: &'static str,
    pub measured_ua: f64,
    pub reference_ua: f64,
}

impl ProbeCase {
    pub fn deviation_pct(&self) -> f64 {
        100.0 * (self.measured_ua - self.reference_ua) / self.reference_ua
    }
}

/// References as printed by the course (`tests/fixtures/reference_currents.txt`).
#[derive(Debug, Clone, Copy)]
pub struct References {
    pub bare_w1_ua: f64,
    pub xschem_w1_ua: f64,
    pub drawn_w2_ua: f64,
}

impl References {
    pub fn parse(text: &str) -> Result<References, String> {
        let get = |k: &str| -> Result<f64, String> {
            text.lines()
                .find_map(|l| l.strip_prefix(k)?.trim().parse().ok())
                .ok_or_else(|| format!("reference '{k}' missing"))
        };
        Ok(References {
            bare_w1_ua: get("bare_w1_uA")?,
            xschem_w1_ua: get("xschem_w1_uA")?,
            drawn_w2_ua: get("drawn_w2_uA")?,
        })
    }
}

fn nfet(w_nm: i64) -> Mos {
    Mos::new(MosModel::Nfet01v8, Length::nm(w_nm), Length::nm(150))
}

/// The deck: (a) the bare W=1 line with no diffusion geometry, as the course's
/// hand-written deck; (b) W=1 and (c) W=2 with geometry computed by the netlister.
pub fn deck() -> Deck {
    let mut d = Deck::new("attile-sram probe: nfet_01v8 at Vgs=Vds=1.8 V", "tt", 27.0);
    let bare = format!("XMBARE d_bare g 0 0 {} L=0.15 W=1", MosModel::Nfet01v8.spice_name());
    d.circuit.top.push(Instance { name: "MBARE".into(), device: Device::Other(bare), conns: vec![] });
    for (name, w, drain) in [("MW1", 1000, "d_w1"), ("MW2", 2000, "d_w2")] {
        d.circuit.top.push(Instance {
            name: name.into(),
            device: Device::Mos(nfet(w)),
            conns: vec![drain.into(), "g".into(), "0".into(), "0".into()],
        });
    }
    d.bench = vec![
        "Vgs g 0 1.8".into(),
        "Vbare d_bare 0 1.8".into(),
        "Vw1 d_w1 0 1.8".into(),
        "Vw2 d_w2 0 1.8".into(),
    ];
    d.control = vec![
        "op".into(),
        "let ibare = -i(vbare)*1e6".into(),
        "let iw1 = -i(vw1)*1e6".into(),
        "let iw2 = -i(vw2)*1e6".into(),
        "echo RESULT id_bare_w1_ua $&ibare".into(),
        "echo RESULT id_w1_ua $&iw1".into(),
        "echo RESULT id_w2_ua $&iw2".into(),
    ];
    d
}

pub fn run(build: &Path, refs: &References) -> Result<Vec<ProbeCase>, String> {
    let r = deck().run(build, "probe", &cells::Library::standard())?;
    let get = |k: &str| r.get(k).map_err(|e| e.to_string());
    Ok(vec![
        ProbeCase { label: "W=1 L=0.15, bare deck (no geometry)", measured_ua: get("id_bare_w1_ua")?, reference_ua: refs.bare_w1_ua },
        ProbeCase { label: "W=1 L=0.15, computed geometry", measured_ua: get("id_w1_ua")?, reference_ua: refs.xschem_w1_ua },
        ProbeCase { label: "W=2 L=0.15, computed geometry", measured_ua: get("id_w2_ua")?, reference_ua: refs.drawn_w2_ua },
    ])
}
