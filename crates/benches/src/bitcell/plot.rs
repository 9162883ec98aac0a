//! PNG plots of the curves (plotters' bitmap backend; the font is the
//! system's DejaVu Sans, installed by `make fonts`).

use super::PointResult;
use plotters::prelude::*;
use std::path::Path;
use std::sync::OnceLock;

pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";

fn font() -> Result<(), String> {
    static DONE: OnceLock<Result<(), String>> = OnceLock::new();
    DONE.get_or_init(|| {
        let bytes = std::fs::read(FONT).map_err(|e| format!("plot font {FONT}: {e} (run `make fonts`)"))?;
        plotters::style::register_font("sans-serif", FontStyle::Normal, Box::leak(bytes.into_boxed_slice()))
            .map_err(|_| format!("plot font {FONT}: not a usable TrueType font"))
    })
    .clone()
}

pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
    pub color: RGBColor,
}

pub fn lines(path: &Path, title: &str, xlabel: &str, ylabel: &str, series: &[Series]) -> Result<(), String> {
    font()?;
    let err = |e: String| format!("plot {}: {e}", path.display());
    let all = series.iter().flat_map(|s| s.points.iter());
    let (mut x0, mut x1, mut y0, mut y1) = (f64::MAX, f64::MIN, f64::MAX, f64::MIN);
    for (x, y) in all {
        x0 = x0.min(*x);
        x1 = x1.max(*x);
        y0 = y0.min(*y);
        y1 = y1.max(*y);
    }
    if !(x1 > x0) || !(y1 >= y0) {
        return Err(err("nothing to plot".into()));
    }
    let pad = 0.05 * (y1 - y0).max(1e-12);
    let root = BitMapBackend::new(path, (900, 700)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| err(e.to_string()))?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title, ("sans-serif", 24))
        .margin(15)
        .x_label_area_size(50)
        .y_label_area_size(70)
        .build_cartesian_2d(x0..x1, (y0 - pad)..(y1 + pad))
        .map_err(|e| err(e.to_string()))?;
    chart
        .configure_mesh()
        .x_desc(xlabel)
        .y_desc(ylabel)
        .label_style(("sans-serif", 16))
        .draw()
        .map_err(|e| err(e.to_string()))?;
    for s in series {
        let c = s.color;
        chart
            .draw_series(LineSeries::new(s.points.clone(), c.stroke_width(2)))
            .map_err(|e| err(e.to_string()))?
            .label(s.label.clone())
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 20, y)], c.stroke_width(2)));
    }
    chart
        .configure_series_labels()
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .label_font(("sans-serif", 16))
        .draw()
        .map_err(|e| err(e.to_string()))?;
    root.present().map_err(|e| err(e.to_string()))
}

const BLUE_: RGBColor = RGBColor(30, 80, 200);
const RED_: RGBColor = RGBColor(200, 40, 40);
const GREEN_: RGBColor = RGBColor(20, 140, 60);
const GREY_: RGBColor = RGBColor(120, 120, 120);

/// Butterfly, N-curve and bitline plots of one corner into `dir`; returns the files.
pub fn corner_plots(dir: &Path, p: &PointResult, tag: &str) -> Result<Vec<String>, String> {
    std::fs::create_dir_all(dir).map_err(|e| format!("cannot create {}: {e}", dir.display()))?;
    let key = spec::corner_key(&p.corner);
    let mut files = vec![];
    let fly = |(r, l): &(super::Curve, super::Curve)| {
        let right: Vec<(f64, f64)> = r.x.iter().cloned().zip(r.y.iter().cloned()).collect();
        let left: Vec<(f64, f64)> = l.y.iter().cloned().zip(l.x.iter().cloned()).collect();
        (right, left)
    };
    let (hr, hl) = fly(&p.hold);
    let (rr, rl) = fly(&p.read);
    let f = dir.join(format!("butterfly_{tag}.png"));
    lines(
        &f,
        &format!("Butterfly, {key}: hold and read"),
        "q (V)",
        "qb (V)",
        &[
            Series { label: "hold: qb(q)".into(), points: hr, color: BLUE_ },
            Series { label: "hold: q(qb)".into(), points: hl, color: GREEN_ },
            Series { label: "read: qb(q)".into(), points: rr, color: RED_ },
            Series { label: "read: q(qb)".into(), points: rl, color: GREY_ },
        ],
    )?;
    files.push(f.display().to_string());
    let n = &p.ncurve_i;
    let f = dir.join(format!("ncurve_{tag}.png"));
    lines(
        &f,
        &format!("N-curve, {key}: current into q, word line high"),
        "q (V)",
        "current (uA)",
        &[
            Series { label: "I into q".into(), points: n.x.iter().zip(&n.y).map(|(x, y)| (*x, y * 1e6)).collect(), color: BLUE_ },
            Series { label: "zero".into(), points: vec![(n.x[0], 0.0), (n.x[n.x.len() - 1], 0.0)], color: GREY_ },
        ],
    )?;
    files.push(f.display().to_string());
    let t = &p.column[0];
    let window = |k: usize| -> Vec<(f64, f64)> {
        t.iter().zip(&p.column[k]).filter(|(x, _)| **x <= 4e-9).map(|(x, y)| (x * 1e9, *y)).collect()
    };
    let f = dir.join(format!("bitline_{tag}.png"));
    lines(
        &f,
        &format!("Bitlines on the tiler's column, 16 rows, {key}: row 0 reads a 0"),
        "time (ns)",
        "V",
        &[
            Series { label: "bl".into(), points: window(1), color: RED_ },
            Series { label: "br".into(), points: window(2), color: BLUE_ },
            Series { label: "word line".into(), points: window(3), color: GREEN_ },
            Series { label: "dl".into(), points: window(4), color: GREY_ },
        ],
    )?;
    files.push(f.display().to_string());
    Ok(files)
}
