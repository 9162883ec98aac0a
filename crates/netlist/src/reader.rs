//! A SPICE reader for the subset the compiler writes and its benches use:
//! `.subckt`/`.ends`, X instances (kit transistors or subcircuits), and
//! two- and four-terminal bench elements. Enough to check any netlist read
//! back, not a general SPICE parser.

use crate::circuit::{Device, Instance, Mos, Netlist, Subckt};
use tech::MosModel;
use units::Length;

/// A netlist read from text, with what the reader itself found wrong.
#[derive(Debug, Default)]
pub struct Parsed {
    pub netlist: Netlist,
    /// Problems found while reading (unit suffixes, bad sizes, malformed lines).
    pub errors: Vec<String>,
    /// X lines whose cell is neither a kit device nor defined: (parent, instance, cell).
    pub unresolved: Vec<(String, String, String)>,
}

/// Join `+` continuation lines, drop comments and `.control` blocks.
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut out: Vec<(usize, String)> = vec![];
    let mut in_control = false;
    for (n, raw) in text.lines().enumerate() {
        let line = raw.split(['$', ';']).next().unwrap_or("").trim();
        let lower = line.to_ascii_lowercase();
        if lower.starts_with(".control") {
            in_control = true;
            continue;
        }
        if lower.starts_with(".endc") {
            in_control = false;
            continue;
        }
        if in_control || line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = out.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
            }
            continue;
        }
        out.push((n + 1, line.to_string()));
    }
    out
}

/// How many node tokens a bench element letter takes.
fn element_nodes(letter: char) -> Option<usize> {
    match letter {
        'v' | 'i' | 'r' | 'c' | 'l' | 'd' | 'b' | 'f' | 'h' => Some(2),
        'e' | 'g' | 'm' => Some(4),
        _ => None,
    }
}

struct PendingX {
    parent: Option<String>,
    index: usize,
    lineno: usize,
    toks: Vec<String>,
}

pub fn parse(text: &str) -> Parsed {
    let mut p = Parsed::default();
    let mut current: Option<Subckt> = None;
    // X lines are resolved once every subcircuit name is known; a placeholder keeps their place.
    let mut pending: Vec<PendingX> = vec![];

    for (lineno, line) in logical_lines(text) {
        let toks: Vec<String> = line.split_whitespace().map(String::from).collect();
        let head = toks[0].to_ascii_lowercase();
        if head == ".subckt" {
            if toks.len() < 2 {
                p.errors.push(format!("line {lineno}: .subckt without a name"));
                continue;
            }
            let ports = toks[2..].iter().take_while(|t| !t.contains('=')).cloned().collect();
            current = Some(Subckt { name: toks[1].clone(), ports, instances: vec![] });
            continue;
        }
        if head == ".ends" {
            match current.take() {
                Some(s) => p.netlist.subckts.push(s),
                None => p.errors.push(format!("line {lineno}: .ends without .subckt")),
            }
            continue;
        }
        if head.starts_with('.') {
            continue;
        }
        let parent = current.as_ref().map(|s| s.name.clone());
        let list = match current.as_mut() {
            Some(s) => &mut s.instances,
            None => &mut p.netlist.top,
        };
        let letter = head.chars().next().unwrap_or(' ');
        if letter == 'x' {
            pending.push(PendingX {
                parent,
                index: list.len(),
                lineno,
                toks,
            });
            list.push(placeholder());
            continue;
        }
        match element_nodes(letter) {
            Some(n) if toks.len() > n => list.push(Instance {
                name: toks[0].clone(),
                device: Device::Other(line.clone()),
                conns: toks[1..=n].to_vec(),
            }),
            _ => p.errors.push(format!("line {lineno}: cannot read element '{}'", toks[0])),
        }
    }
    if let Some(s) = current {
        p.errors.push(format!("subckt {}: no .ends", s.name));
        p.netlist.subckts.push(s);
    }

    let defined: Vec<String> = p.netlist.subckts.iter().map(|s| s.name.to_ascii_lowercase()).collect();
    for x in pending {
        let where_ = x.parent.clone().unwrap_or_else(|| "(top level)".into());
        let resolved = resolve_x(&x.toks, &defined, &where_, &mut p.unresolved);
        let list = match &x.parent {
            Some(n) => &mut p.netlist.subckts.iter_mut().find(|s| &s.name == n).expect("parsed above").instances,
            None => &mut p.netlist.top,
        };
        match resolved {
            Ok(i) => list[x.index] = i,
            Err(e) => p.errors.push(format!("line {}: subckt {where_}, instance {}: {e}", x.lineno, x.toks[0])),
        }
    }
    for s in &mut p.netlist.subckts {
        s.instances.retain(|i| *i != placeholder());
    }
    p.netlist.top.retain(|i| *i != placeholder());
    p
}

fn placeholder() -> Instance {
    Instance { name: String::new(), device: Device::Other(String::new()), conns: vec![] }
}

/// An X line: a kit transistor if its cell is a known model, else a subcircuit instance.
fn resolve_x(
    toks: &[String],
    defined: &[String],
    parent: &str,
    unresolved: &mut Vec<(String, String, String)>,
) -> Result<Instance, String> {
    let positional: Vec<&String> = toks.iter().take_while(|t| !t.contains('=')).collect();
    let params: Vec<&String> = toks.iter().skip(positional.len()).collect();
    if positional.len() < 2 {
        return Err("names no cell".into());
    }
    let cell = positional[positional.len() - 1].clone();
    let conns: Vec<String> = positional[1..positional.len() - 1].iter().map(|s| s.to_string()).collect();
    let name = toks[0][1..].to_string();
    if let Some(model) = MosModel::from_spice_name(&cell) {
        let m = read_mos(model, &params, &conns)?;
        return Ok(Instance { name, device: Device::Mos(m), conns });
    }
    if !defined.contains(&cell.to_ascii_lowercase()) {
        unresolved.push((parent.to_string(), toks[0].clone(), cell.clone()));
    }
    Ok(Instance { name, device: Device::Cell(cell), conns })
}

fn read_mos(model: MosModel, params: &[&String], conns: &[String]) -> Result<Mos, String> {
    if conns.len() != 4 {
        return Err(format!("{} needs 4 terminals (D G S B), has {}", model.spice_name(), conns.len()));
    }
    let get = |key: &str| {
        params.iter().find_map(|p| {
            let (k, v) = p.split_once('=')?;
            k.eq_ignore_ascii_case(key).then(|| v.to_string())
        })
    };
    let len = |key: &str| -> Result<Length, String> {
        let v = get(key).ok_or_else(|| format!("no {key}="))?;
        Length::parse_um(key, &v).map_err(|e| e.to_string())
    };
    let count = |key: &str| -> Result<u32, String> {
        match get(key) {
            None => Ok(1),
            Some(v) => v.parse().map_err(|_| format!("{key}={v} is not a whole number")),
        }
    };
    let mut m = Mos::new(model, len("W")?, len("L")?);
    m.nf = count("nf")?;
    m.mult = count("mult")?;
    m.validate()?;
    Ok(m)
}
