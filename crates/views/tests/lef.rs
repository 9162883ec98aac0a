//! LEF view: lef21 reads back what we write, and OpenROAD reads it with the kit's technology LEF.

use std::process::Command;
use units::Length;
use views::lef::{write, LayerRect, MacroAbstract, PinAbstract, PinKind};

fn rect(layer: &str, x0: i64, y0: i64, x1: i64, y1: i64) -> LayerRect {
    LayerRect { layer: layer.into(), x0: Length::nm(x0), y0: Length::nm(y0), x1: Length::nm(x1), y1: Length::nm(y1) }
}

fn sample() -> MacroAbstract {
    MacroAbstract {
        name: "attile_lef_sample".into(),
        width: Length::nm(20_000),
        height: Length::nm(15_000),
        pins: vec![
            PinAbstract { name: "clk".into(), kind: PinKind::Input, shapes: vec![rect("met2", 1000, 0, 1140, 500)] },
            PinAbstract { name: "dout[0]".into(), kind: PinKind::Output, shapes: vec![rect("met2", 3000, 0, 3140, 500)] },
            PinAbstract { name: "vdd".into(), kind: PinKind::Power, shapes: vec![rect("met1", 0, 14_000, 20_000, 14_480)] },
            PinAbstract { name: "vss".into(), kind: PinKind::Ground, shapes: vec![rect("met1", 0, 0, 20_000, 480)] },
        ],
        obstructions: vec![rect("met1", 0, 600, 20_000, 13_800), rect("li1", 0, 0, 20_000, 15_000)],
    }
}

#[test]
fn lef21_reads_back_what_it_wrote() {
    let m = sample();
    let text = write(&m).unwrap();
    assert!(text.lines().any(|l| l.trim() == "MACRO attile_lef_sample"), "{text}");
    let path = std::env::temp_dir().join(format!("attile_lef_rt_{}.lef", std::process::id()));
    std::fs::write(&path, &text).unwrap();
    let back = lef21::LefLibrary::open(&path).expect("lef21 reads our LEF");
    assert_eq!(back, views::lef::library(&m));
    std::fs::remove_file(&path).ok();
}

#[test]
fn openroad_reads_it_with_the_kit_tech_lef() {
    let dir = std::env::temp_dir().join(format!("attile_lef_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("m.lef"), write(&sample()).unwrap()).unwrap();
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    let tlef = format!("{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    std::fs::write(
        dir.join("read.tcl"),
        format!(
            "read_lef {tlef}\nread_lef m.lef\nset m [[ord::get_db] findMaster attile_lef_sample]\n\
             if {{$m == \"NULL\"}} {{ puts MISSING; exit 1 }}\n\
             puts \"SIZE [$m getWidth] [$m getHeight] PINS [llength [$m getMTerms]]\"\nexit 0\n"
        ),
    )
    .unwrap();
    let out = Command::new("openroad").args(["-no_init", "-exit", "read.tcl"]).current_dir(&dir).output().unwrap();
    let text = format!("{}{}", String::from_utf8_lossy(&out.stdout), String::from_utf8_lossy(&out.stderr));
    assert!(out.status.success(), "{text}");
    assert!(!text.contains("[ERROR"), "{text}");
    assert!(text.contains("SIZE 20000 15000 PINS 4"), "{text}");
    std::fs::remove_dir_all(&dir).ok();
}
