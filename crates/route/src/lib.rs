//! A maze router for the macro's top level, on two layers: met3 (preferred
//! vertical) and met4 (preferred horizontal), joined by via3.
//!
//! Tracks are a regular pitch plus one track through every terminal, so each
//! pin is a grid node; a regular track too close to a terminal track is
//! dropped. Every occupied node remembers its net and the half extent of the
//! metal drawn there (wire, via pad or pin pad), so the spacing rule is
//! checked against every other net's metal around a node as it is taken; the
//! result is spacing-correct by construction (and checked again afterwards).
//! Nets are routed one at a time (a growing tree, Dijkstra from the tree to
//! the next terminal) and negotiate for room as PathFinder does: metal too
//! close to another net's is allowed but costs more each round, and nodes
//! fought over grow dearer, until no two nets crowd each other.

use layout::{Rect, Shape};
use units::Length;
use std::cmp::Reverse;
use std::collections::BinaryHeap;
use tech::layers::{Purpose, MET3, MET4, VIA3};
use tech::rules as r;

/// Centre-to-centre distance of the regular tracks.
pub const PITCH: i64 = 700;

fn v(rule: r::Rule) -> i64 {
    rule.value.as_nm()
}

/// Half width of a wire on either layer.
fn wire_half() -> i64 {
    v(r::M3_WIDTH).max(v(r::M4_WIDTH)) / 2
}
/// Half extents of the via3 landing pads on met3 and met4.
fn via_half(layer: usize) -> i64 {
    let enc = if layer == 0 { v(r::M3_ENC_VIA3_ADJ) } else { v(r::M4_ENC_VIA3) };
    v(r::VIA3_SIZE) / 2 + enc
}
fn space(layer: usize) -> i64 {
    if layer == 0 { v(r::M3_SPACE) } else { v(r::M4_SPACE) }
}

/// A pin the router must reach: a met3 pad centred on (x, y) with half extents (hx, hy).
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub x: i64,
    pub y: i64,
    pub hx: i64,
    pub hy: i64,
}

/// Metal already on met3 (layer 0) or met4 (layer 1) that wires must keep clear of.
#[derive(Clone, Debug, PartialEq)]
pub struct Obstacle {
    pub layer: usize,
    pub rect: Rect,
}

pub struct Problem {
    /// Wires stay inside this box (nm).
    pub area: (i64, i64, i64, i64),
    pub terminals: Vec<Terminal>,
    pub obstacles: Vec<Obstacle>,
}

/// The routed metal with its net, and per net the wire length in nm.
pub struct Routed {
    pub wires: Vec<(String, Shape)>,
    pub length_nm: Vec<(String, i64)>,
}

/// Pairs of same-layer met3/met4 shapes of different nets closer than the
/// spacing rule (a sweep along x). The router should never produce one; the
/// macro assembly runs this on its wires and pin pads before it writes anything.
pub fn spacing_violations(shapes: &[(String, Shape)]) -> Vec<String> {
    let mut s: Vec<&(String, Shape)> = shapes.iter().filter(|(_, sh)| sh.layer == MET3 || sh.layer == MET4).collect();
    s.sort_by_key(|(_, sh)| sh.rect.x0);
    let mut out = vec![];
    for (a, (na, sa)) in s.iter().enumerate() {
        let sp = if sa.layer == MET3 { v(r::M3_SPACE) } else { v(r::M4_SPACE) };
        for (nb, sb) in &s[a + 1..] {
            if (sb.rect.x0 - sa.rect.x1).as_nm() >= sp {
                break;
            }
            if sa.layer != sb.layer || na == nb {
                continue;
            }
            let (ra, rb) = (sa.rect, sb.rect);
            let gx = (rb.x0 - ra.x1).max(ra.x0 - rb.x1).as_nm();
            let gy = (rb.y0 - ra.y1).max(ra.y0 - rb.y1).as_nm();
            if gx.max(gy) < sp {
                out.push(format!("{} {na} {ra:?} and {nb} {rb:?}: {} nm apart", sa.layer.name, gx.max(gy).max(0)));
            }
        }
    }
    out
}

fn tracks(lo: i64, hi: i64, fixed: &[i64]) -> Vec<i64> {
    let mut f: Vec<i64> = fixed.to_vec();
    f.sort();
    f.dedup();
    let mut t = f.clone();
    let mut x = lo;
    while x <= hi {
        if f.iter().all(|&p| (p - x).abs() >= PITCH) {
            t.push(x);
        }
        x += PITCH;
    }
    t.sort();
    t
}

/// Metal of one net at a node: the half extents drawn there.
#[derive(Clone, Copy, Debug)]
struct Occ {
    net: usize,
    hx: i64,
    hy: i64,
    /// A pin pad: fixed, never ripped up.
    pad: bool,
}

struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    occ: [Vec<Vec<Occ>>; 2],
    blocked: [Vec<bool>; 2],
    /// Congestion history (negotiated routing): how often a node was fought over.
    history: [Vec<f64>; 2],
    /// Farthest centre distance at which two pieces of metal can still be too close.
    reach: i64,
}

type Node = (usize, usize, usize);

impl Grid {
    fn idx(&self, i: usize, j: usize) -> usize {
        j * self.xs.len() + i
    }
    /// Other nets whose metal would be too close to metal of half extents
    /// (hx, hy) that `net` puts at this node (`None` if the node is blocked).
    fn conflicts(&self, net: usize, (l, i, j): Node, hx: i64, hy: i64) -> Option<usize> {
        if self.blocked[l][self.idx(i, j)] {
            return None;
        }
        let (x, y) = (self.xs[i], self.ys[j]);
        let (i0, i1) = range(&self.xs, x - self.reach, x + self.reach);
        let (j0, j1) = range(&self.ys, y - self.reach, y + self.reach);
        let mut seen: Vec<usize> = vec![];
        for jj in j0..j1 {
            for ii in i0..i1 {
                for o in &self.occ[l][self.idx(ii, jj)] {
                    if o.net == net || seen.contains(&o.net) {
                        continue;
                    }
                    let gx = (self.xs[ii] - x).abs() - o.hx - hx;
                    let gy = (self.ys[jj] - y).abs() - o.hy - hy;
                    if gx.max(gy) < space(l) {
                        seen.push(o.net);
                    }
                }
            }
        }
        Some(seen.len())
    }
    fn take(&mut self, net: usize, (l, i, j): Node, hx: i64, hy: i64, pad: bool) {
        let k = self.idx(i, j);
        match self.occ[l][k].iter_mut().find(|o| o.net == net) {
            Some(o) => {
                o.hx = o.hx.max(hx);
                o.hy = o.hy.max(hy);
            }
            None => self.occ[l][k].push(Occ { net, hx, hy, pad }),
        }
    }
    fn rip_up(&mut self, net: usize) {
        for l in 0..2 {
            for cell in self.occ[l].iter_mut() {
                cell.retain(|o| o.net != net || o.pad);
            }
        }
    }
}

/// Indices of the sorted `v` whose values lie in [lo, hi].
fn range(v: &[i64], lo: i64, hi: i64) -> (usize, usize) {
    (v.partition_point(|&x| x < lo), v.partition_point(|&x| x <= hi))
}

struct Net {
    name: String,
    terms: Vec<Node>,
}

/// Rounds of negotiated routing before the router gives up.
const ROUNDS: usize = 40;

pub fn route(p: &Problem) -> Result<Routed, String> {
    let (ax0, ay0, ax1, ay1) = p.area;
    let xs = tracks(ax0, ax1, &p.terminals.iter().map(|t| t.x).collect::<Vec<_>>());
    let ys = tracks(ay0, ay1, &p.terminals.iter().map(|t| t.y).collect::<Vec<_>>());
    let mut nets: Vec<Net> = vec![];
    for t in &p.terminals {
        let node = (0, xs.binary_search(&t.x).expect("terminal track"), ys.binary_search(&t.y).expect("terminal track"));
        match nets.iter_mut().find(|n| n.name == t.net) {
            Some(n) => n.terms.push(node),
            None => nets.push(Net { name: t.net.clone(), terms: vec![node] }),
        }
    }
    let n = xs.len() * ys.len();
    let mut g = Grid {
        xs: xs.clone(),
        ys: ys.clone(),
        occ: [vec![vec![]; n], vec![vec![]; n]],
        blocked: [vec![false; n], vec![false; n]],
        history: [vec![0.0; n], vec![0.0; n]],
        reach: {
            let widest = p.terminals.iter().map(|t| t.hx.max(t.hy)).max().unwrap_or(0).max(via_half(0));
            widest + via_half(0) + space(0).max(space(1))
        },
    };
    for o in &p.obstacles {
        let m = space(o.layer) + via_half(o.layer);
        let (i0, i1) = range(&xs, o.rect.x0.as_nm() - m + 1, o.rect.x1.as_nm() + m - 1);
        let (j0, j1) = range(&ys, o.rect.y0.as_nm() - m + 1, o.rect.y1.as_nm() + m - 1);
        for j in j0..j1 {
            for i in i0..i1 {
                let k = g.idx(i, j);
                g.blocked[o.layer][k] = true;
            }
        }
    }
    for t in &p.terminals {
        let k = nets.iter().position(|n| n.name == t.net).expect("net");
        let node = (0, xs.binary_search(&t.x).expect("track"), ys.binary_search(&t.y).expect("track"));
        g.take(k, node, t.hx, t.hy, true);
    }
    // Short nets first: they have the fewest ways round an obstacle.
    let span = |n: &Net| {
        let (mut lo, mut hi) = ((usize::MAX, usize::MAX), (0, 0));
        for &(_, i, j) in &n.terms {
            lo = (lo.0.min(i), lo.1.min(j));
            hi = (hi.0.max(i), hi.1.max(j));
        }
        (hi.0 - lo.0) + (hi.1 - lo.1)
    };
    let mut order: Vec<usize> = (0..nets.len()).collect();
    order.sort_by_key(|&k| span(&nets[k]));
    let mut edges: Vec<Vec<(Node, Node)>> = vec![vec![]; nets.len()];
    let mut todo: Vec<usize> = order.clone();
    let mut pressure = 0.5;
    for _round in 0..ROUNDS {
        for &k in &todo {
            g.rip_up(k);
            edges[k] = connect(&mut g, k, &nets[k], pressure).map_err(|e| format!("router: {e}"))?;
        }
        // Nets whose metal is too close to another net's: rip up and route again, dearer.
        let mut fought: Vec<usize> = vec![];
        for l in 0..2 {
            for j in 0..ys.len() {
                for i in 0..xs.len() {
                    let k = g.idx(i, j);
                    let here: Vec<Occ> = g.occ[l][k].clone();
                    for o in here {
                        if g.conflicts(o.net, (l, i, j), o.hx, o.hy).unwrap_or(1) > 0 {
                            g.history[l][k] += 1.0;
                            if !o.pad && !fought.contains(&o.net) {
                                fought.push(o.net);
                            }
                        }
                    }
                }
            }
        }
        if fought.is_empty() {
            return Ok(draw(&g, &nets, &edges));
        }
        todo = order.iter().copied().filter(|k| fought.contains(k)).collect();
        pressure *= 1.8;
    }
    let names: Vec<String> = todo
        .iter()
        .map(|&k| {
            let at = edges[k].iter().find(|(a, _)| g.conflicts(k, *a, wire_half(), wire_half()).unwrap_or(1) > 0);
            match at {
                Some((a, _)) => format!("{} near ({}, {}) nm", nets[k].name, xs[a.1], ys[a.2]),
                None => nets[k].name.clone(),
            }
        })
        .collect();
    Err(format!("router: after {ROUNDS} rounds these nets still crowd each other: {}", names.join(", ")))
}

/// Route one net as a tree: from the growing tree to its nearest remaining terminal.
fn connect(g: &mut Grid, k: usize, net: &Net, pressure: f64) -> Result<Vec<(Node, Node)>, String> {
    let (xs, ys) = (g.xs.clone(), g.ys.clone());
    let mut tree: Vec<Node> = vec![net.terms[0]];
    let mut rest: Vec<Node> = net.terms[1..].to_vec();
    let mut edges = vec![];
    while !rest.is_empty() {
        let d = |a: &Node, b: &Node| (xs[a.1] - xs[b.1]).abs() + (ys[a.2] - ys[b.2]).abs();
        rest.sort_by_key(|t| tree.iter().map(|n| d(n, t)).min().unwrap_or(0));
        let target = rest.remove(0);
        if tree.contains(&target) {
            continue;
        }
        let path = search(g, k, &tree, target, &net.terms, pressure)
            .ok_or_else(|| format!("no path for net {} to ({}, {}) nm", net.name, xs[target.1], ys[target.2]))?;
        for w in path.windows(2) {
            let (a, b) = (w[0], w[1]);
            for node in [a, b] {
                let h = if a.0 != b.0 { via_half(node.0) } else { wire_half() };
                g.take(k, node, h, h, false);
            }
            edges.push((a, b));
        }
        tree.extend(path);
    }
    Ok(edges)
}

/// Cheapest path from any node of `tree` to `target` for net `k`; metal near
/// other nets costs more the higher the pressure, blocked nodes are never used.
fn search(g: &Grid, k: usize, tree: &[Node], target: Node, own_terms: &[Node], pressure: f64) -> Option<Vec<Node>> {
    let (nx, ny) = (g.xs.len(), g.ys.len());
    let id = |(l, i, j): Node| (l * ny + j) * nx + i;
    let mut dist = vec![f64::MAX; 2 * nx * ny];
    let mut prev: Vec<Option<Node>> = vec![None; 2 * nx * ny];
    let mut heap = BinaryHeap::new();
    // Costs in f64 ordered through their bits (all non-negative).
    let key = |c: f64| Reverse(c.to_bits());
    // A*: the Manhattan distance to the target never overestimates what is left.
    let rest = |(_, i, j): Node| ((g.xs[i] - g.xs[target.1]).abs() + (g.ys[j] - g.ys[target.2]).abs()) as f64;
    for &t in tree {
        dist[id(t)] = 0.0;
        heap.push((key(rest(t)), t));
    }
    let via_cost = 3.0 * PITCH as f64;
    let mut done = vec![false; 2 * nx * ny];
    while let Some((_, u)) = heap.pop() {
        if done[id(u)] {
            continue;
        }
        done[id(u)] = true;
        let d = dist[id(u)];
        if u == target {
            let mut path = vec![u];
            let mut c = u;
            while let Some(p) = prev[id(c)] {
                path.push(p);
                c = p;
            }
            path.reverse();
            return Some(path);
        }
        let (l, i, j) = u;
        let mut next: Vec<(Node, f64)> = vec![];
        let step = |a: i64, b: i64, preferred: bool| ((a - b).abs() * if preferred { 1 } else { 4 }) as f64;
        if i > 0 {
            next.push(((l, i - 1, j), step(g.xs[i], g.xs[i - 1], l == 1)));
        }
        if i + 1 < nx {
            next.push(((l, i + 1, j), step(g.xs[i], g.xs[i + 1], l == 1)));
        }
        if j > 0 {
            next.push(((l, i, j - 1), step(g.ys[j], g.ys[j - 1], l == 0)));
        }
        if j + 1 < ny {
            next.push(((l, i, j + 1), step(g.ys[j], g.ys[j + 1], l == 0)));
        }
        // No via on a pin pad: its pad is sized for the pin, not for via3.
        if !own_terms.contains(&(0, i, j)) {
            next.push(((1 - l, i, j), via_cost));
        }
        for (w, c) in next {
            let via = w.0 != l;
            let h = if via { via_half(w.0) } else { wire_half() };
            let Some(mut crowd) = g.conflicts(k, w, h, h) else { continue };
            if via {
                let Some(c2) = g.conflicts(k, u, via_half(l), via_half(l)) else { continue };
                crowd += c2;
            }
            let hist = g.history[w.0][g.idx(w.1, w.2)];
            let nd = d + c * (1.0 + hist) * (1.0 + pressure * crowd as f64);
            if nd < dist[id(w)] {
                dist[id(w)] = nd;
                prev[id(w)] = Some(u);
                heap.push((key(nd + rest(w)), w));
            }
        }
    }
    None
}

fn draw(g: &Grid, nets: &[Net], edges: &[Vec<(Node, Node)>]) -> Routed {
    let mut wires = vec![];
    let mut length_nm = vec![];
    let layer = |l: usize| if l == 0 { MET3 } else { MET4 };
    let rect = |x0: i64, y0: i64, x1: i64, y1: i64| Rect::nm(x0, y0, x1, y1);
    for (k, net) in nets.iter().enumerate() {
        let mut len = 0;
        for &(a, b) in &edges[k] {
            let (xa, ya, xb, yb) = (g.xs[a.1], g.ys[a.2], g.xs[b.1], g.ys[b.2]);
            if a.0 != b.0 {
                let h = v(r::VIA3_SIZE) / 2;
                wires.push((net.name.clone(), Shape { layer: VIA3, purpose: Purpose::Drawing, rect: rect(xa - h, ya - h, xa + h, ya + h) }));
                for l in [0, 1] {
                    let p = via_half(l);
                    wires.push((net.name.clone(), Shape { layer: layer(l), purpose: Purpose::Drawing, rect: rect(xa - p, ya - p, xa + p, ya + p) }));
                }
            } else {
                let w = wire_half();
                len += (xa - xb).abs() + (ya - yb).abs();
                let rect = rect(xa.min(xb) - w, ya.min(yb) - w, xa.max(xb) + w, ya.max(yb) + w);
                wires.push((net.name.clone(), Shape { layer: layer(a.0), purpose: Purpose::Drawing, rect }));
            }
        }
        length_nm.push((net.name.clone(), len));
    }
    Routed { wires, length_nm }
}

/// Fill the gaps narrower than the spacing rule between two shapes of one
/// net that face each other (a via pad beside a pin pad, a wire beside its
/// own pad): the kit's spacing check sees such a notch as a violation even
/// on one net. The filler spans the gap over the extent the two share, or
/// joins two corners.
pub fn fill_notches(shapes: &[(String, Shape)]) -> Vec<(String, Shape)> {
    let mut s: Vec<&(String, Shape)> = shapes.iter().filter(|(_, sh)| sh.layer == MET3 || sh.layer == MET4).collect();
    s.sort_by_key(|(_, sh)| sh.rect.x0);
    let mut fill = vec![];
    for (a, (na, sa)) in s.iter().enumerate() {
        let sp = Length::nm(if sa.layer == MET3 { v(r::M3_SPACE) } else { v(r::M4_SPACE) });
        for (nb, sb) in &s[a + 1..] {
            if sb.rect.x0 - sa.rect.x1 >= sp {
                break;
            }
            if sa.layer != sb.layer || na != nb {
                continue;
            }
            let (ra, rb) = (sa.rect, sb.rect);
            let (ox0, ox1) = (ra.x0.max(rb.x0), ra.x1.min(rb.x1));
            let (oy0, oy1) = (ra.y0.max(rb.y0), ra.y1.min(rb.y1));
            let rect = if ox0 < ox1 && oy1 < oy0 && oy0 - oy1 < sp {
                Rect::new(ox0, oy1, ox1, oy0)
            } else if oy0 < oy1 && ox1 < ox0 && ox0 - ox1 < sp {
                Rect::new(ox1, oy0, ox0, oy1)
            } else if ox1 <= ox0 && oy1 <= oy0 && (ox0 - ox1).max(oy0 - oy1) < sp {
                // Corner to corner: a block over the corners, a wire's width into each shape.
                let w = Length::nm(wire_half());
                Rect::new(ox1 - w, oy1 - w, ox0 + w, oy0 + w)
            } else {
                continue;
            };
            fill.push((na.clone(), Shape { layer: sa.layer, purpose: Purpose::Drawing, rect }));
        }
    }
    fill
}

#[cfg(test)]
mod tests {
    use super::*;

    fn term(net: &str, x: i64, y: i64) -> Terminal {
        Terminal { net: net.into(), x, y, hx: 185, hy: 250 }
    }

    /// Wires plus the pin pads, as the macro checks them.
    fn all_metal(p: &Problem, r: &Routed) -> Vec<(String, Shape)> {
        let mut s = r.wires.clone();
        for t in &p.terminals {
            let rect = Rect::nm(t.x - t.hx, t.y - t.hy, t.x + t.hx, t.y + t.hy);
            s.push((t.net.clone(), Shape { layer: MET3, purpose: Purpose::Drawing, rect }));
        }
        s
    }

    #[test]
    fn crossing_nets_are_routed_apart_and_a_walled_pin_fails() {
        let p = Problem {
            area: (0, 0, 20_000, 20_000),
            terminals: vec![term("a", 1000, 10_000), term("a", 19_000, 10_000), term("b", 10_000, 1000), term("b", 10_000, 19_000), term("b", 15_000, 2000)],
            obstacles: vec![],
        };
        let r = route(&p).unwrap();
        let a_len = r.length_nm.iter().find(|(n, _)| n == "a").unwrap().1;
        assert!((18_000..24_000).contains(&a_len), "{a_len}");
        assert!(r.wires.iter().any(|(_, s)| s.layer == VIA3), "crossing needs the second layer");
        assert_eq!(spacing_violations(&all_metal(&p, &r)), Vec::<String>::new());
        // Walled in on met3 and met4: no route, and the error names the net.
        let wall = |l| Obstacle { layer: l, rect: Rect::nm(17_000, 0, 17_500, 20_000) };
        let p = Problem { obstacles: vec![wall(0), wall(1)], ..p };
        let e = route(&p).err().unwrap();
        assert!(e.contains("net a"), "{e}");
    }

    #[test]
    fn close_pins_of_many_nets_get_clean_wires() {
        // A row of pads 0.67 um apart (a cell's pins), each net leaving to its own far pin.
        let mut terminals = vec![];
        for k in 0..8 {
            let net = format!("n{k}");
            terminals.push(term(&net, 5000 + 670 * k, 5000));
            terminals.push(term(&net, 1000 + 1400 * (7 - k), if k % 2 == 0 { 9000 } else { 1000 }));
        }
        let p = Problem { area: (0, 0, 12_000, 10_000), terminals, obstacles: vec![] };
        let r = route(&p).unwrap();
        assert_eq!(spacing_violations(&all_metal(&p, &r)), Vec::<String>::new());
    }

    #[test]
    fn notches_of_one_net_are_filled_and_other_nets_left_alone() {
        let sh = |x0, y0, x1, y1| Shape { layer: MET3, purpose: Purpose::Drawing, rect: Rect::nm(x0, y0, x1, y1) };
        let pad = ("a".to_string(), sh(0, 0, 380, 380));
        let pin = ("a".to_string(), sh(25, 655, 355, 2000));
        let f = fill_notches(&[pad.clone(), pin]);
        assert_eq!(f.len(), 1);
        assert_eq!(f[0].1.rect, Rect::nm(25, 380, 355, 655));
        assert!(fill_notches(&[pad.clone(), ("b".to_string(), sh(25, 655, 355, 2000))]).is_empty());
        let corner = fill_notches(&[pad, ("a".to_string(), sh(405, 585, 735, 2000))]);
        assert_eq!(corner[0].1.rect, Rect::nm(230, 230, 555, 735));
    }

    #[test]
    fn the_checker_sees_a_short_gap() {
        let sh = |x0| Shape { layer: MET3, purpose: Purpose::Drawing, rect: Rect::nm(x0, 0, x0 + 300, 1000) };
        let v = spacing_violations(&[("a".into(), sh(0)), ("b".into(), sh(550))]);
        assert_eq!(v.len(), 1, "{v:?}");
        assert!(spacing_violations(&[("a".into(), sh(0)), ("b".into(), sh(600))]).is_empty());
    }
}
