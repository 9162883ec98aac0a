//! Layout as code. Shapes are rectangles with [`Length`] corners (so always on
//! the 5 nm grid); a [`Cell`] holds shapes, pins and instances of other cells,
//! placed with X/Y mirroring as an array needs; a [`Library`] is written to
//! GDS with the gds21 crate. Pins are a shape on the layer's pin purpose plus
//! a text label on its label purpose, which is what Magic turns into ports.

pub mod gds;

use tech::layers::{Layer, Purpose};
use units::Length;

/// An axis-aligned rectangle, normalised so `x0 <= x1`, `y0 <= y1`.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Length,
    pub y0: Length,
    pub x1: Length,
    pub y1: Length,
}

impl Rect {
    pub fn new(x0: Length, y0: Length, x1: Length, y1: Length) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }

    /// From nanometre coordinates; panics off the 5 nm grid (generator bug, not data).
    pub fn nm(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Length::nm(x0), Length::nm(y0), Length::nm(x1), Length::nm(y1))
    }

    pub fn width(&self) -> Length {
        self.x1 - self.x0
    }
    pub fn height(&self) -> Length {
        self.y1 - self.y0
    }
    /// Area in um^2.
    pub fn area_um2(&self) -> f64 {
        self.width().as_um() * self.height().as_um()
    }

    /// The image of this rectangle under an instance placement.
    pub fn place(&self, p: &Placement) -> Rect {
        let (ax, ay) = p.apply(self.x0, self.y0);
        let (bx, by) = p.apply(self.x1, self.y1);
        Rect::new(ax, ay, bx, by)
    }

    pub fn overlaps(&self, o: &Rect) -> bool {
        self.x0 < o.x1 && o.x0 < self.x1 && self.y0 < o.y1 && o.y0 < self.y1
    }

    pub fn contains(&self, x: Length, y: Length) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn center(&self) -> (Length, Length) {
        let h = |a: Length, b: Length| Length::nm(((a.as_nm() + b.as_nm()) / 2 / units::GRID_NM) * units::GRID_NM);
        (h(self.x0, self.x1), h(self.y0, self.y1))
    }
}

/// Orientation of an instance: GDS applies the x-axis reflection first, then the rotation.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orient {
    R0,
    /// Mirrored about the x axis: (x, y) -> (x, -y). A row flipped onto its neighbour.
    MX,
    /// Mirrored about the y axis: (x, y) -> (-x, y). A column flipped onto its neighbour.
    MY,
    R180,
}

/// Where and how an instance sits in its parent.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    pub x: Length,
    pub y: Length,
    pub orient: Orient,
}

impl Placement {
    pub fn apply(&self, x: Length, y: Length) -> (Length, Length) {
        let (x, y) = match self.orient {
            Orient::R0 => (x, y),
            Orient::MX => (x, -y),
            Orient::MY => (-x, y),
            Orient::R180 => (-x, -y),
        };
        (x + self.x, y + self.y)
    }
}

/// A drawn rectangle on one layer and purpose.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub purpose: Purpose,
    pub rect: Rect,
}

/// A port: its shape goes on the pin purpose, its name on the label purpose.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A net name that is not a port: text on a layer's drawing purpose, which
/// Magic takes as a plain label (it names the net under it in extraction).
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub name: String,
    pub layer: Layer,
    pub x: Length,
    pub y: Length,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub at: Placement,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Cell {
    pub name: String,
    /// Abutment box: neighbours in an array touch along its edges.
    pub boundary: Rect,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// Net names that are not ports.
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: &str, boundary: Rect) -> Cell {
        Cell { name: name.into(), boundary, shapes: vec![], pins: vec![], labels: vec![], instances: vec![] }
    }

    pub fn rect(&mut self, layer: Layer, r: Rect) -> &mut Self {
        self.shapes.push(Shape { layer, purpose: Purpose::Drawing, rect: r });
        self
    }

    /// A port on a routing layer; the drawing shape under it is drawn separately.
    pub fn pin(&mut self, name: &str, layer: Layer, r: Rect) -> Result<&mut Self, String> {
        if layer.pin.is_none() || layer.label.is_none() {
            return Err(format!("cell {}: pin {name}: layer {} has no pin/label purpose", self.name, layer.name));
        }
        self.pins.push(Pin { name: name.into(), layer, rect: r });
        Ok(self)
    }

    /// Name the net under (x, y) on `layer` without making it a port.
    pub fn label(&mut self, name: &str, layer: Layer, x: Length, y: Length) -> &mut Self {
        self.labels.push(Label { name: name.into(), layer, x, y });
        self
    }

    pub fn instance(&mut self, cell: &str, x: Length, y: Length, orient: Orient) -> &mut Self {
        self.instances.push(Instance { cell: cell.into(), at: Placement { x, y, orient } });
        self
    }

    /// Pin names in declaration order (the order they are written to GDS).
    pub fn pin_names(&self) -> Vec<String> {
        let mut v: Vec<String> = vec![];
        for p in &self.pins {
            if !v.contains(&p.name) {
                v.push(p.name.clone());
            }
        }
        v
    }

    /// Area of the abutment box, in um^2.
    pub fn area_um2(&self) -> f64 {
        self.boundary.area_um2()
    }
}

/// Cells in dependency order: every instance refers to a cell earlier in the list.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn add(&mut self, c: Cell) {
        if !self.cells.iter().any(|x| x.name == c.name) {
            self.cells.push(c);
        }
    }

    /// Add every cell of another library not yet present.
    pub fn merge(&mut self, o: Library) {
        for c in o.cells {
            self.add(c);
        }
    }

    pub fn get(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// The last cell added: the one the library was built for.
    pub fn top(&self) -> &Cell {
        self.cells.last().expect("empty layout library")
    }

    /// All drawing shapes of a cell with its hierarchy flattened into its coordinates.
    pub fn flatten(&self, name: &str) -> Result<Vec<Shape>, String> {
        let c = self.get(name).ok_or_else(|| format!("layout: no cell '{name}'"))?;
        let mut out: Vec<Shape> = c.shapes.iter().filter(|s| s.purpose == Purpose::Drawing).cloned().collect();
        for i in &c.instances {
            for s in self.flatten(&i.cell)? {
                out.push(Shape { rect: s.rect.place(&i.at), ..s });
            }
        }
        Ok(out)
    }

    /// Every instance must name a cell defined before it.
    pub fn validate(&self) -> Result<(), String> {
        for (k, c) in self.cells.iter().enumerate() {
            for i in &c.instances {
                if !self.cells[..k].iter().any(|d| d.name == i.cell) {
                    return Err(format!("layout: cell {} places '{}', which is not defined before it", c.name, i.cell));
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn mirroring_maps_corners() {
        let r = Rect::nm(10, 20, 110, 220);
        let up = Placement { x: Length::nm(0), y: Length::nm(1000), orient: Orient::MX };
        assert_eq!(r.place(&up), Rect::nm(10, 780, 110, 980));
        let side = Placement { x: Length::nm(500), y: Length::nm(0), orient: Orient::MY };
        assert_eq!(r.place(&side), Rect::nm(390, 20, 490, 220));
        let both = Placement { x: Length::nm(500), y: Length::nm(1000), orient: Orient::R180 };
        assert_eq!(r.place(&both), Rect::nm(390, 780, 490, 980));
    }

    #[test]
    fn flatten_places_instances_and_refuses_forward_refs() {
        let mut lib = Library::default();
        let mut leaf = Cell::new("leaf", Rect::nm(0, 0, 100, 100));
        leaf.rect(tech::layers::MET1, Rect::nm(0, 0, 50, 10));
        let mut top = Cell::new("top", Rect::nm(0, 0, 100, 200));
        top.instance("leaf", Length::nm(0), Length::nm(200), Orient::MX);
        lib.add(top.clone());
        assert!(lib.validate().is_err());
        let mut lib = Library::default();
        lib.add(leaf);
        lib.add(top);
        lib.validate().unwrap();
        assert_eq!(lib.flatten("top").unwrap()[0].rect, Rect::nm(0, 190, 50, 200));
    }

    #[test]
    fn pins_need_a_pin_purpose() {
        let mut c = Cell::new("c", Rect::nm(0, 0, 100, 100));
        assert!(c.pin("a", tech::layers::DIFF, Rect::nm(0, 0, 10, 10)).is_err());
        c.pin("a", tech::layers::MET1, Rect::nm(0, 0, 10, 10)).unwrap();
        c.pin("b", tech::layers::LI, Rect::nm(0, 0, 10, 10)).unwrap();
        assert_eq!(c.pin_names(), vec!["a", "b"]);
    }
}
