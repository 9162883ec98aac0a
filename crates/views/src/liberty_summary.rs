//! Reads back the figures a datasheet quotes from a Liberty file (the ones
//! [`crate::liberty::write`] produces, or any file with the same groups):
//! clk->dout per slew and load, setup/hold per input, minimum period and
//! clock pulse widths, leakage.

/// A parsed Liberty group: `name (args) { attributes; groups }`, or a complex
/// attribute `name (args);` (a group with no body).
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Group {
    pub name: String,
    pub args: Vec<String>,
    pub attrs: Vec<(String, String)>,
    pub groups: Vec<Group>,
}

impl Group {
    pub fn attr(&self, name: &str) -> Option<&str> {
        self.attrs.iter().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }
    pub fn children<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.name == name)
    }
    pub fn child(&self, name: &str) -> Option<&Group> {
        self.groups.iter().find(|g| g.name == name)
    }
}

#[derive(Clone, Debug, PartialEq)]
enum Tok {
    Word(String),
    Str(String),
    Punct(char),
}

fn tokens(text: &str) -> Result<Vec<(Tok, usize)>, String> {
    let mut out = vec![];
    let b: Vec<char> = text.chars().collect();
    let (mut i, mut line) = (0, 1);
    while i < b.len() {
        let c = b[i];
        match c {
            '\n' => {
                line += 1;
                i += 1;
            }
            c if c.is_whitespace() || c == '\\' => i += 1,
            '/' if b.get(i + 1) == Some(&'*') => {
                let start = line;
                i += 2;
                while i + 1 < b.len() && !(b[i] == '*' && b[i + 1] == '/') {
                    line += (b[i] == '\n') as usize;
                    i += 1;
                }
                if i + 1 >= b.len() {
                    return Err(format!("line {start}: comment never closed"));
                }
                i += 2;
            }
            '"' => {
                let start = line;
                let mut s = String::new();
                i += 1;
                while i < b.len() && b[i] != '"' {
                    line += (b[i] == '\n') as usize;
                    s.push(b[i]);
                    i += 1;
                }
                if i >= b.len() {
                    return Err(format!("line {start}: string never closed"));
                }
                out.push((Tok::Str(s), start));
                i += 1;
            }
            '(' | ')' | '{' | '}' | ';' | ':' | ',' => {
                out.push((Tok::Punct(c), line));
                i += 1;
            }
            _ => {
                let mut s = String::new();
                while i < b.len() && !b[i].is_whitespace() && !"(){};:,\"\\".contains(b[i]) {
                    s.push(b[i]);
                    i += 1;
                }
                out.push((Tok::Word(s), line));
            }
        }
    }
    Ok(out)
}

struct Parser {
    toks: Vec<(Tok, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.toks.get(self.at).or(self.toks.last()).map(|t| t.1).unwrap_or(0)
    }
    fn next(&mut self) -> Option<Tok> {
        let t = self.toks.get(self.at).map(|t| t.0.clone());
        self.at += 1;
        t
    }
    fn peek(&self) -> Option<&Tok> {
        self.toks.get(self.at).map(|t| &t.0)
    }
    fn expect(&mut self, c: char) -> Result<(), String> {
        match self.next() {
            Some(Tok::Punct(p)) if p == c => Ok(()),
            other => Err(format!("line {}: expected '{c}', found {other:?}", self.line())),
        }
    }
    fn value(&mut self) -> Result<String, String> {
        match self.next() {
            Some(Tok::Word(w)) | Some(Tok::Str(w)) => Ok(w),
            other => Err(format!("line {}: expected a value, found {other:?}", self.line())),
        }
    }

    /// Statements up to a closing brace (or the end of the file at top level).
    fn body(&mut self, into: &mut Group, top: bool) -> Result<(), String> {
        loop {
            match self.peek() {
                None if top => return Ok(()),
                None => return Err(format!("group {} never closed", into.name)),
                Some(Tok::Punct('}')) if !top => {
                    self.at += 1;
                    return Ok(());
                }
                _ => {}
            }
            let name = self.value()?;
            match self.next() {
                Some(Tok::Punct(':')) => {
                    let v = self.value()?;
                    self.expect(';')?;
                    into.attrs.push((name, v));
                }
                Some(Tok::Punct('(')) => {
                    let mut g = Group { name, ..Default::default() };
                    loop {
                        match self.next() {
                            Some(Tok::Punct(')')) => break,
                            Some(Tok::Punct(',')) => {}
                            Some(Tok::Word(w)) | Some(Tok::Str(w)) => g.args.push(w),
                            other => return Err(format!("line {}: in {}(...): unexpected {other:?}", self.line(), g.name)),
                        }
                    }
                    match self.next() {
                        Some(Tok::Punct('{')) => self.body(&mut g, false)?,
                        Some(Tok::Punct(';')) => {}
                        // A complex attribute may end without ';' before a closing brace.
                        Some(Tok::Punct('}')) => self.at -= 1,
                        other => return Err(format!("line {}: after {}(...): unexpected {other:?}", self.line(), g.name)),
                    }
                    into.groups.push(g);
                }
                other => return Err(format!("line {}: after '{name}': unexpected {other:?}", self.line())),
            }
        }
    }
}

/// Parse Liberty text into its top-level groups (normally one `library`).
pub fn parse(text: &str) -> Result<Group, String> {
    let mut p = Parser { toks: tokens(text)?, at: 0 };
    let mut root = Group::default();
    p.body(&mut root, true)?;
    Ok(root)
}

fn numbers(field: &str, s: &str) -> Result<Vec<f64>, String> {
    s.split(',').map(|x| x.trim().parse::<f64>().map_err(|_| format!("{field}: '{}' is not a number", x.trim()))).collect()
}

/// A table `values("r0c0, r0c1", "r1c0, ...")`: rows by index_1.
fn table(field: &str, g: &Group) -> Result<Vec<Vec<f64>>, String> {
    let v = g.child("values").ok_or_else(|| format!("{field}: no values"))?;
    v.args.iter().map(|row| numbers(field, row)).collect()
}

/// One corner's headline figures, in ns, pF and nW as the file states them.
#[derive(Clone, Debug, PartialEq)]
pub struct TimingSummary {
    /// `operating_conditions` name (`tt_025C_1v80`).
    pub corner: String,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    /// Rows by slew, columns by load.
    pub clk_to_dout_rise: Vec<Vec<f64>>,
    pub clk_to_dout_fall: Vec<Vec<f64>>,
    /// (pin, worst setup, worst hold) over the pin-slew index and both pin edges.
    pub constraints: Vec<(String, f64, f64)>,
    pub min_period_ns: f64,
    pub min_high_ns: f64,
    pub min_low_ns: f64,
    pub leakage_nw: f64,
    /// The library's `comment`: what netlist was characterized.
    pub netlist: String,
}

fn num(field: &str, s: Option<&str>) -> Result<f64, String> {
    let s = s.ok_or_else(|| format!("{field}: missing"))?;
    s.trim().parse().map_err(|_| format!("{field}: '{s}' is not a number"))
}

fn first(field: &str, g: Option<&Group>) -> Result<f64, String> {
    let t = table(field, g.ok_or_else(|| format!("{field}: missing"))?)?;
    t.first().and_then(|r| r.first()).copied().ok_or_else(|| format!("{field}: empty table"))
}

/// The figures of the one macro cell in a Liberty file.
pub fn summarize(text: &str) -> Result<TimingSummary, String> {
    let root = parse(text)?;
    let lib = root.child("library").ok_or("no library group")?;
    let corner = lib.child("operating_conditions").and_then(|g| g.args.first().cloned()).ok_or("library: no operating_conditions")?;
    let cell = lib.child("cell").ok_or("library: no cell")?;
    let pin = |name: &str| cell.groups.iter().find(|g| (g.name == "pin" || g.name == "bus") && g.args.first().map(String::as_str) == Some(name));
    let timing = |g: &Group, kind: &str| g.children("timing").find(|t| t.attr("timing_type") == Some(kind)).cloned();
    let clk = pin("clk").ok_or("cell: no pin clk")?;
    let period = timing(clk, "minimum_period").ok_or("clk: no minimum_period")?;
    let pulse = timing(clk, "min_pulse_width").ok_or("clk: no min_pulse_width")?;
    let dout = pin("dout").ok_or("cell: no bus dout")?;
    let arc = timing(dout, "rising_edge").ok_or("dout: no rising_edge timing from clk")?;
    let rise = arc.child("cell_rise").ok_or("dout: no cell_rise")?;
    let template = rise.args.first().ok_or("dout cell_rise: no template")?;
    let tmpl = lib
        .children("lu_table_template")
        .find(|t| t.args.first() == Some(template))
        .ok_or_else(|| format!("library: no lu_table_template {template}"))?;
    let index = |k: &str| -> Result<Vec<f64>, String> {
        let g = rise.child(k).or_else(|| tmpl.child(k)).ok_or_else(|| format!("dout cell_rise: no {k}"))?;
        numbers(k, g.args.first().map(String::as_str).unwrap_or(""))
    };
    let mut constraints = vec![];
    for name in ["addr", "din", "ce", "we"] {
        let g = pin(name).ok_or_else(|| format!("cell: no pin {name}"))?;
        let worst = |kind: &str| -> Result<f64, String> {
            let t = timing(g, kind).ok_or_else(|| format!("{name}: no {kind}"))?;
            let mut v = vec![];
            for edge in ["rise_constraint", "fall_constraint"] {
                v.extend(table(&format!("{name} {kind}"), t.child(edge).ok_or_else(|| format!("{name} {kind}: no {edge}"))?)?);
            }
            v.iter().flatten().copied().reduce(f64::max).ok_or_else(|| format!("{name} {kind}: empty"))
        };
        constraints.push((name.to_string(), worst("setup_rising")?, worst("hold_rising")?));
    }
    let s = TimingSummary {
        corner,
        slews_ns: index("index_1")?,
        loads_pf: index("index_2")?,
        clk_to_dout_rise: table("dout cell_rise", rise)?,
        clk_to_dout_fall: table("dout cell_fall", arc.child("cell_fall").ok_or("dout: no cell_fall")?)?,
        constraints,
        min_period_ns: first("clk minimum_period", period.child("rise_constraint"))?,
        min_high_ns: first("clk min_pulse_width high", pulse.child("rise_constraint"))?,
        min_low_ns: first("clk min_pulse_width low", pulse.child("fall_constraint"))?,
        leakage_nw: num("cell_leakage_power", cell.attr("cell_leakage_power"))?,
        netlist: lib.attr("comment").ok_or("library: no comment naming the characterized netlist")?.trim_matches('"').to_string(),
    };
    for (what, t) in [("cell_rise", &s.clk_to_dout_rise), ("cell_fall", &s.clk_to_dout_fall)] {
        if t.len() != s.slews_ns.len() || t.iter().any(|r| r.len() != s.loads_pf.len()) {
            return Err(format!("dout {what}: table is not {} slews x {} loads", s.slews_ns.len(), s.loads_pf.len()));
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::{write, Characterization, ClockState, Constraint, Edges, LibCorner, PinCap, Table2};

    /// What the writer puts in, the reader takes out.
    #[test]
    fn reads_back_what_the_writer_wrote() {
        let t = |a: f64| Table2 { values: vec![vec![a, a + 0.1], vec![a + 0.2, a + 0.3]] };
        // The fall edge is the worse one for setup, the rise edge for hold.
        let c = |s: f64| Constraint {
            setup: Edges { rise: vec![s, s + 0.05], fall: vec![s + 0.01, s + 0.06] },
            hold: Edges { rise: vec![-s + 0.02, -s + 0.07], fall: vec![-s, -s + 0.05] },
        };
        let cap = |pf: f64| PinCap { pf, clock: ClockState::Low, rising: true };
        let ch = Characterization {
            corner: LibCorner::new("ss", -40.0, 1.62),
            slews_ns: vec![0.05, 0.4],
            loads_pf: vec![0.005, 0.05],
            clk_to_dout_rise: t(3.0),
            clk_to_dout_fall: t(2.0),
            dout_rise_transition: t(0.1),
            dout_fall_transition: t(0.1),
            addr: c(0.1),
            din: c(0.2),
            ce: c(0.3),
            we: c(0.4),
            cap_clk: cap(0.0016),
            cap_addr: cap(0.0006),
            cap_din: cap(0.0006),
            cap_ce: cap(0.0006),
            cap_we: cap(0.0006),
            min_period_ns: 2.455,
            min_pulse_high_ns: 1.161,
            min_pulse_low_ns: 1.295,
            leakage_nw: 18.1,
            leakage_window_ns: (90.0, 100.0),
            leakage_drift: 0.01,
            area_um2: Some(7606.0),
            netlist: "C-only extraction of the layout".into(),
            clock_high_window_ns: 4.0,
        };
        let m = crate::MacroInterface::new("m", 8, 8, 1).unwrap();
        let s = summarize(&write(&m, &ch)).unwrap();
        assert_eq!(s.corner, "ss_n40C_1v62");
        assert_eq!((s.slews_ns.clone(), s.loads_pf.clone()), (ch.slews_ns.clone(), ch.loads_pf.clone()));
        assert_eq!(s.clk_to_dout_rise, ch.clk_to_dout_rise.values);
        assert_eq!(s.clk_to_dout_fall, ch.clk_to_dout_fall.values);
        let names: Vec<&str> = s.constraints.iter().map(|c| c.0.as_str()).collect();
        assert_eq!(names, ["addr", "din", "ce", "we"]);
        // Worst over the slews and edges: setup s + 0.06 (fall), hold -s + 0.07 (rise).
        let (_, setup, hold) = &s.constraints[1];
        assert!((setup - 0.26).abs() < 1e-9 && (hold + 0.13).abs() < 1e-9, "{setup} {hold}");
        assert_eq!((s.min_period_ns, s.min_high_ns, s.min_low_ns, s.leakage_nw), (2.455, 1.161, 1.295, 18.1));
        assert_eq!(s.netlist, "characterized by ngspice on the C-only extraction of the layout");
    }

    #[test]
    fn a_truncated_file_is_an_error() {
        assert!(summarize("library (x) { cell (y) {").unwrap_err().contains("never closed"));
        assert!(summarize("library (x) { }").unwrap_err().contains("operating_conditions"));
    }
}
