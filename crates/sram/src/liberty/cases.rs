//! The setup and hold cases: a pin class, setup or hold, the pin rising or
//! falling, and the result key each of its bisections prints under. The
//! decks of [`super::constraints`] write the cases; [`super::assemble`]
//! reads them back by the same keys.

/// A pin class and what it does at the edge for each value it is captured at.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Class {
    /// The top row bit: word a1 (ones) when 1, word 0 (zeros) when 0; a read.
    Addr,
    /// Chip enable: a read of a1 when 1, nothing when 0.
    Ce,
    /// Write enable: zeros written into a1 when 1, a read of a1 when 0.
    We,
    /// `din[0]`, written into a word holding its opposite for setup (the new
    /// value must arrive) and the captured value itself for hold (a glitch of
    /// the register toward the new value, the word line open, would flip
    /// it), while every other bit writes the opposite of what it holds (the
    /// columns beside it swing fully).
    Din,
}

impl Class {
    pub const ALL: [Class; 4] = [Class::Addr, Class::Ce, Class::We, Class::Din];

    pub fn name(self) -> &'static str {
        match self {
            Class::Addr => "addr",
            Class::Ce => "ce",
            Class::We => "we",
            Class::Din => "din",
        }
    }

    /// `we` and `din` are timed on write cycles at the short clock.
    pub fn writes(self) -> bool {
        matches!(self, Class::We | Class::Din)
    }
}

/// Setup (the new value captured) or hold (the old one).
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Kind {
    Setup,
    Hold,
}

/// One bisection: a class, setup or hold, the pin rising or falling.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Case {
    pub class: Class,
    pub kind: Kind,
    pub rising: bool,
}

impl Case {
    pub fn all() -> Vec<Case> {
        let mut v = vec![];
        for class in Class::ALL {
            for kind in [Kind::Setup, Kind::Hold] {
                for rising in [true, false] {
                    v.push(Case {
                        class,
                        kind,
                        rising,
                    });
                }
            }
        }
        v
    }
    /// The value the edge must capture.
    pub fn captured(&self) -> bool {
        match self.kind {
            Kind::Setup => self.rising,
            Kind::Hold => !self.rising,
        }
    }
    /// `setup_addr_fall`.
    pub fn name(&self) -> String {
        let kind = if self.kind == Kind::Setup {
            "setup"
        } else {
            "hold"
        };
        format!(
            "{kind}_{}_{}",
            self.class.name(),
            if self.rising { "rise" } else { "fall" }
        )
    }
    /// Result key of slew index `i` (`setup_addr_fall_0`).
    pub fn key(&self, i: usize) -> String {
        format!("{}_{i}", self.name())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_edge_captures_what_its_kind_says() {
        let all = Case::all();
        assert_eq!(all.len(), 16);
        let k = |class, kind, rising| Case {
            class,
            kind,
            rising,
        };
        // Setup captures the new value, hold the old one.
        assert!(k(Class::Addr, Kind::Setup, true).captured());
        assert!(!k(Class::Addr, Kind::Setup, false).captured());
        assert!(!k(Class::Addr, Kind::Hold, true).captured());
        assert!(k(Class::Addr, Kind::Hold, false).captured());
        assert_eq!(k(Class::We, Kind::Hold, false).key(0), "hold_we_fall_0");
    }
}
