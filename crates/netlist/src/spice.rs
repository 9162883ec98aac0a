//! The SPICE writer: the one place a [`units::Length`] becomes text, always as
//! unitless microns, with diffusion geometry computed by [`DiffGeometry`].

use crate::circuit::{Device, Instance, Mos, Netlist, Subckt};
use crate::geometry::{fmt_num, DiffGeometry};

/// One transistor line, e.g.
/// `XM1 d g 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1`.
pub fn mos_line(name: &str, m: &Mos, conns: &[String]) -> String {
    let g = DiffGeometry::of(m);
    format!(
        "X{name} {} {} L={} W={} nf={} ad={} as={} pd={} ps={} nrd={} nrs={} sa=0 sb=0 sd=0 mult={}",
        conns.join(" "),
        m.model.spice_name(),
        m.l.to_um_string(),
        m.w.to_um_string(),
        m.nf,
        fmt_num(g.ad),
        fmt_num(g.as_),
        fmt_num(g.pd),
        fmt_num(g.ps),
        fmt_num(g.nrd),
        fmt_num(g.nrs),
        m.mult
    )
}

fn instance_line(i: &Instance) -> String {
    match &i.device {
        Device::Mos(m) => mos_line(&i.name, m, &i.conns),
        Device::Cell(c) => format!("X{} {} {}", i.name, i.conns.join(" "), c),
        Device::Other(text) => text.clone(),
    }
}

pub fn write_subckt(s: &Subckt) -> String {
    let mut out = format!(".subckt {} {}\n", s.name, s.ports.join(" "));
    for i in &s.instances {
        out.push_str(&instance_line(i));
        out.push('\n');
    }
    out.push_str(&format!(".ends {}\n", s.name));
    out
}

/// All subcircuits, then any top-level instances.
pub fn write(n: &Netlist) -> String {
    let mut out = String::new();
    for s in &n.subckts {
        out.push_str(&write_subckt(s));
    }
    for i in &n.top {
        out.push_str(&instance_line(i));
        out.push('\n');
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use tech::MosModel;
    use units::Length;

    #[test]
    fn nf2_geometry_follows_the_symbol() {
        let m = Mos::new(MosModel::Nfet01v8, Length::nm(2000), Length::nm(150)).fingers(2);
        let line = mos_line("M1", &m, &["d".into(), "g".into(), "s".into(), "b".into()]);
        assert!(
            line.contains("nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0.145 nrs=0.145"),
            "{line}"
        );
    }

    #[test]
    fn nf3_geometry_follows_the_symbol() {
        let m = Mos::new(MosModel::Pfet01v8, Length::nm(3000), Length::nm(150)).fingers(3);
        let line = mos_line("M1", &m, &["d".into(), "g".into(), "s".into(), "b".into()]);
        // drains int(4/2)=2, sources int(5/2)=2 fingers of 1 um
        assert!(
            line.contains("nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.096667 nrs=0.096667"),
            "{line}"
        );
    }
}
