//! LEF from the layout: the abstract builder on the tiler's block (pins equal
//! the layout's, no obstruction covers a pin, every drawn shape is blocked or
//! a pin), the `compile` command's LEF read by OpenROAD with the kit's
//! technology LEF, and a malformed LEF that the same check must refuse.

use layout::{Cell, Library, Rect};
use std::path::{Path, PathBuf};
use std::process::Command;
use views::abstraction::{from_layout, ROUTING_LAYERS};
use views::lef::{LayerRect, PinKind};

fn block(rows: usize, cols: usize, mux: usize) -> Library {
    tiler::layout::block(&tiler::Config::new(rows, cols, mux, None).unwrap(), None).unwrap()
}

fn nm(r: &LayerRect) -> Rect {
    Rect::new(r.x0, r.y0, r.x1, r.y1)
}

#[test]
fn abstract_of_the_block_keeps_pins_and_blocks_the_rest() {
    for (r, c, m) in [(8, 8, 2), (16, 16, 4), (4, 64, 4)] {
        let lib = block(r, c, m);
        let top = lib.top();
        let abs = from_layout(&lib, &top.name, &sram::array_pin_kinds(&top.pin_names())).unwrap();
        assert_eq!((abs.width, abs.height), (top.boundary.width(), top.boundary.height()));
        // Pins: the same names, layers and rectangles as the layout's.
        let mut want: Vec<(String, &str, Rect)> = top.pins.iter().map(|p| (p.name.clone(), p.layer.name, p.rect)).collect();
        let mut got: Vec<(String, &str, Rect)> =
            abs.pins.iter().flat_map(|p| p.shapes.iter().map(move |s| (p.name.clone(), s.layer.as_str(), nm(s)))).collect();
        let key = |x: &(String, &str, Rect)| (x.0.clone(), x.1.to_string(), x.2.x0, x.2.y0);
        want.sort_by_key(key);
        got.sort_by_key(key);
        assert_eq!(got, want, "{r}x{c}");
        let kinds: Vec<PinKind> = abs.pins.iter().map(|p| p.kind).collect();
        assert!(kinds.contains(&PinKind::Power) && kinds.contains(&PinKind::Ground) && kinds.contains(&PinKind::Inout));
        // No obstruction overlaps a pin on its layer.
        for o in &abs.obstructions {
            for p in top.pins.iter().filter(|p| p.layer.name == o.layer) {
                assert!(!nm(o).overlaps(&p.rect), "{r}x{c}: OBS {o:?} covers pin {} {:?}", p.name, p.rect);
            }
        }
        // Every drawn routing shape is under an obstruction or a pin (its centre, on its layer).
        let flat = lib.flatten(&top.name).unwrap();
        for layer in ROUTING_LAYERS {
            let drawn: Vec<Rect> = flat.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
            let obs: Vec<Rect> = abs.obstructions.iter().filter(|o| o.layer == layer.name).map(nm).collect();
            assert_eq!(drawn.is_empty(), obs.is_empty(), "{r}x{c} {}: obstruction iff drawn metal", layer.name);
            let has_pins = top.pins.iter().any(|p| p.layer == layer);
            if !drawn.is_empty() && !has_pins {
                assert_eq!(obs, vec![top.boundary], "{r}x{c} {}: a layer with no pin is blocked whole", layer.name);
            }
            for d in &drawn {
                let (x, y) = d.center();
                let covered = obs.iter().chain(top.pins.iter().filter(|p| p.layer == layer).map(|p| &p.rect)).any(|o| o.contains(x, y));
                assert!(covered, "{r}x{c} {}: drawn {d:?} neither blocked nor a pin", layer.name);
            }
        }
    }
}

#[test]
fn abstract_refuses_an_incomplete_pin_map_and_a_pin_off_the_routing_layers() {
    let lib = block(8, 8, 2);
    let top = lib.top();
    let mut kinds = sram::array_pin_kinds(&top.pin_names());
    let dropped = kinds.remove(0).0;
    let e = from_layout(&lib, &top.name, &kinds).unwrap_err();
    assert!(e.contains(&format!("pin '{dropped}' has no direction")), "{e}");
    let mut kinds = sram::array_pin_kinds(&top.pin_names());
    kinds.push(("ghost".into(), PinKind::Input));
    let e = from_layout(&lib, &top.name, &kinds).unwrap_err();
    assert!(e.contains("'ghost'"), "{e}");

    let mut c = Cell::new("poly_pin", Rect::nm(0, 0, 1000, 1000));
    c.pin("a", tech::layers::POLY, Rect::nm(0, 0, 100, 100)).unwrap();
    let mut l = Library::default();
    l.add(c);
    let e = from_layout(&l, "poly_pin", &[("a".into(), PinKind::Input)]).unwrap_err();
    assert!(e.contains("pin 'a' is on poly"), "{e}");
}

fn scratch(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// What OpenROAD must report for a LEF: size in nm, pins, pin rectangles, obstruction rectangles.
#[derive(Debug, PartialEq)]
struct Expect {
    width_nm: i64,
    height_nm: i64,
    pins: usize,
    pin_boxes: usize,
    obs: usize,
}

impl Expect {
    /// What our layout and abstract say OpenROAD must read.
    fn of(top: &Cell, abs: &views::lef::MacroAbstract) -> Expect {
        Expect {
            width_nm: top.boundary.width().as_nm(),
            height_nm: top.boundary.height().as_nm(),
            pins: top.pin_names().len(),
            pin_boxes: top.pins.len(),
            obs: abs.obstructions.len(),
        }
    }
}

/// Read `lef` with the kit's nominal technology LEF in OpenROAD; fail on any
/// warning or error, or on a size or count that differs from `want`.
fn openroad_check(lef: &Path, macro_name: &str, want: &Expect) -> Result<(), String> {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let tlef = format!("{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    let script = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../scripts/lef/openroad_read.tcl");
    let out = Command::new("openroad")
        .args(["-no_init", "-exit"])
        .arg(&script)
        .env("TLEF", &tlef)
        .env("LEF", lef)
        .env("MACRO", macro_name)
        .current_dir(lef.parent().unwrap())
        .output()
        .map_err(|e| format!("openroad: {e}"))?;
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    if !out.status.success() {
        return Err(format!("openroad exited with {}:\n{text}", out.status));
    }
    if let Some(l) = text.lines().find(|l| l.contains("[WARNING") || l.contains("[ERROR")) {
        return Err(format!("openroad: {l}"));
    }
    let line = text.lines().find(|l| l.starts_with("MACRO ")).ok_or_else(|| format!("openroad printed no MACRO line:\n{text}"))?;
    let w: Vec<&str> = line.split_whitespace().collect();
    let n = |k: &str, off: usize| -> i64 { w.iter().position(|x| *x == k).and_then(|i| w.get(i + off)).and_then(|v| v.parse().ok()).unwrap_or(-1) };
    let dbu = n("DBU", 1);
    let got = Expect {
        width_nm: n("SIZE", 1) * 1000 / dbu,
        height_nm: n("SIZE", 2) * 1000 / dbu,
        pins: n("PINS", 1) as usize,
        pin_boxes: n("PINBOXES", 1) as usize,
        obs: n("OBS", 1) as usize,
    };
    if &got != want {
        return Err(format!("openroad read {got:?}, ours {want:?}"));
    }
    Ok(())
}

#[test]
fn openroad_reads_the_compiled_lef_and_refuses_a_pin_on_an_undefined_layer() {
    let dir = scratch("lef_openroad");
    let s = Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .args(["compile", "--rows", "8", "--cols", "8", "--mux", "2", "--out"])
        .arg(&dir)
        .output()
        .unwrap();
    assert!(s.status.success(), "{}", String::from_utf8_lossy(&s.stderr));
    let lib = block(8, 8, 2);
    let top = lib.top();
    let abs = from_layout(&lib, &top.name, &sram::array_pin_kinds(&top.pin_names())).unwrap();
    let want = Expect::of(top, &abs);
    let lef = dir.join(format!("{}.lef", top.name));
    openroad_check(&lef, &top.name, &want).unwrap();

    // The first pin moved to a layer the kit's technology LEF does not define.
    let text = std::fs::read_to_string(&lef).unwrap();
    for line in ["CLASS BLOCK", &format!("FOREIGN {} 0 0 ;", top.name), "ORIGIN 0 0 ;", "SYMMETRY X Y ;"] {
        assert!(text.lines().any(|l| l.trim() == line.trim() || l.trim().starts_with(line)), "no '{line}' in the LEF");
    }
    let pin_at = text.find("    PIN ").unwrap();
    let layer_at = pin_at + text[pin_at..].find("LAYER met").unwrap();
    let bad = format!("{}LAYER met9{}", &text[..layer_at], &text[layer_at + "LAYER met1".len()..]);
    let bad_lef = dir.join("bad.lef");
    std::fs::write(&bad_lef, bad).unwrap();
    let e = openroad_check(&bad_lef, &top.name, &want).unwrap_err();
    assert!(e.contains("met9"), "{e}");
}

#[test]
fn openroad_reads_the_macro_lef() {
    let dir = scratch("lef_openroad_macro");
    let s = Command::new(env!("CARGO_BIN_EXE_attile-sram"))
        .args(["macro", "--rows", "8", "--cols", "8", "--mux", "1", "--out"])
        .arg(&dir)
        .output()
        .unwrap();
    assert!(s.status.success(), "{}", String::from_utf8_lossy(&s.stderr));
    let m = sram::Macro::new(&tiler::Config::new(8, 8, 1, None).unwrap()).unwrap();
    let lib = m.layout().unwrap();
    let top = lib.top();
    let abs = from_layout(&lib, &top.name, &m.pin_kinds()).unwrap();
    assert!(abs.pins.iter().any(|p| p.name == "dout[0]" && p.kind == PinKind::Output));
    let want = Expect::of(top, &abs);
    openroad_check(&dir.join(format!("{}.lef", top.name)), &top.name, &want).unwrap();
}
