use super::*;
use crate::Cell as _;

fn all_cells() -> Vec<Box<dyn crate::Cell>> {
    crate::MACRO_CELL_LAYOUTS.iter().map(|n| crate::macro_cell(n).unwrap().unwrap()).collect()
}

#[test]
fn every_cell_has_its_pins_the_frame_height_and_separated_pads() {
    for cell in all_cells() {
        let c = layout(&cell.schematic()).unwrap_or_else(|e| panic!("{e}"));
        assert_eq!(c.pin_names(), cell.pins(), "{}", cell.name());
        assert_eq!(c.boundary.height().as_nm(), HEIGHT, "{}", cell.name());
        let mut pads: Vec<Rect> = c.pins.iter().filter(|p| p.layer == MET3).map(|p| p.rect).collect();
        assert_eq!(pads.len(), cell.pins().len() - 2, "{}: one pad per signal port", cell.name());
        pads.sort_by_key(|r| r.x0);
        for w in pads.windows(2) {
            let gap = (w[1].x0 - w[0].x1).as_nm();
            assert!(gap >= v(r::M3_SPACE), "{}: pads {:?} and {:?} only {gap} nm apart", cell.name(), w[0], w[1]);
            assert_eq!((w[0].y0, w[0].y1), (w[1].y0, w[1].y1), "{}: pads at different y", cell.name());
        }
        // Nothing but full-width layers comes closer than EDGE to the sides.
        let wdt = c.boundary.width().as_nm();
        for s in &c.shapes {
            let full = [MET1, NWELL, PSDM, NSDM, NPC].contains(&s.layer) && s.rect.x0.as_nm() == 0 && s.rect.x1.as_nm() == wdt;
            if !full {
                assert!(s.rect.x0.as_nm() >= v(r::M1_SPACE) / 2 && s.rect.x1.as_nm() <= wdt - v(r::M1_SPACE) / 2, "{}: {s:?}", cell.name());
            }
            assert!(s.rect.y0.as_nm() >= 0 && s.rect.y1.as_nm() <= HEIGHT, "{}: {s:?} outside the boundary", cell.name());
            assert!(s.layer != tech::layers::MET4 && s.layer != tech::layers::VIA3, "{}: {s:?}", cell.name());
            if s.layer == MET3 {
                assert!(pads.contains(&s.rect), "{}: met3 {s:?} is not a pad", cell.name());
            }
        }
    }
}

#[test]
fn refuses_what_it_cannot_draw() {
    let mut s = crate::logic::Gate::inv(1).schematic();
    s.cell("X1", "attile_inv_x1", &["a", "y", "vdd", "vss"]);
    let e = layout(&s).unwrap_err();
    assert!(e.contains("X1") && e.contains("not a MOS"), "{e}");

    let mut s = crate::logic::Gate::inv(1).schematic();
    s.instances[0].conns[3] = "a".into();
    let e = layout(&s).unwrap_err();
    assert!(e.contains("body is 'a'"), "{e}");

    let mut s = crate::logic::Gate::inv(1).schematic();
    s.ports.retain(|p| p != "vss");
    assert!(layout(&s).unwrap_err().contains("no 'vss' port"));
}

#[test]
fn wide_devices_are_split_into_band_sized_fingers() {
    let s = crate::read_out::ReadOut::default().schematic();
    let d = devices(&s).unwrap();
    for (i, dev) in s.instances.iter().zip(&d) {
        let Device::Mos(m) = &i.device else { unreachable!() };
        assert_eq!(dev.finger_w * dev.fingers, m.w.as_nm(), "{}", i.name);
        assert!(dev.finger_w <= if dev.nmos { N_BAND } else { P_BAND }, "{}", i.name);
        assert_eq!(dev.fingers % m.nf as i64, 0, "{}", i.name);
    }
    assert!(d.iter().any(|dev| dev.fingers > 2), "the 2-finger output stage is split further");
}

#[test]
fn left_edge_packs_disjoint_intervals_on_one_track() {
    assert_eq!(left_edge(&[(0, 100), (300, 400), (50, 350)]), vec![0, 0, 1]);
    assert_eq!(left_edge(&[(0, 100), (240, 400)]), vec![0, 0]);
    assert_eq!(left_edge(&[(0, 100), (150, 400)]), vec![0, 1], "m2.2 between intervals on one track");
}

#[test]
fn stacking_and_sharing_narrow_cells() {
    let width = |s: &Subckt, stack: bool, share: bool| {
        place_and_route(s, order(devices(s).unwrap(), stack, share)).map(|c| c.boundary.width().as_nm())
    };
    let nand = crate::logic::Gate::new(crate::logic::GateKind::Nand(2), 1).unwrap().schematic();
    let inv = crate::logic::Gate::inv(1).schematic();
    let dff = crate::dff::Dff::default().schematic();
    for cell in [&nand, &inv, &dff] {
        let (dense, plain) = (width(cell, true, true).unwrap(), width(cell, false, false).unwrap());
        assert!(dense < plain, "{}: dense {dense} nm, plain {plain} nm", cell.name);
        assert_eq!(layout(cell).unwrap().boundary.width().as_nm(), dense, "{}", cell.name);
    }
    // nand2: both pmos share y, both nmos the stack node; the inverter's pair stacks.
    let places = |s: &Subckt| order(devices(s).unwrap(), true, true).into_iter().map(|(_, p)| p).collect::<Vec<_>>();
    assert_eq!(places(&nand).iter().filter(|p| **p == Place::Shared).count(), 2);
    assert_eq!(places(&inv), vec![Place::Own, Place::Stacked]);
    // A placement whose nets overflow the tracks is refused by name (the next one is then tried).
    let ctrl = crate::ctrl::Ctrl::default().schematic();
    assert!(width(&ctrl, false, true).unwrap_err().contains("met2 tracks"));
}

#[test]
fn only_true_complements_stack() {
    let inv = devices(&crate::logic::Gate::inv(1).schematic()).unwrap();
    let (n, p) = complementary(&inv[1], &inv[0]).expect("inverter pair");
    assert!(n.nmos && !p.nmos && n.first == "vss" && p.first == "vdd" && n.other == "y");
    let nand = devices(&crate::logic::Gate::new(crate::logic::GateKind::Nand(2), 1).unwrap().schematic()).unwrap();
    // P0 (y, a0, vdd) and N0 (y, a0, s1): the nmos has no supply side.
    assert!(complementary(&nand[0], &nand[1]).is_none());
    // Different gate nets never stack.
    assert!(complementary(&nand[0], &nand[3]).is_none());
}
