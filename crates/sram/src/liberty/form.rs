//! How much a characterization measures: the index values and the bisection depth.

/// Index values and bisection depth.
#[derive(Clone, Debug)]
pub struct Form {
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub steps: usize,
}

impl Form {
    /// CI form: one input slew, two loads (1 x 2 tables): enough for the load
    /// check and for OpenSTA to time a path. Constraints are bisected to 1.6 ns
    /// / 2^7 = 12.5 ps (at the smallest window), half the cross-check's 25 ps.
    pub fn short() -> Form {
        Form {
            slews_ns: vec![0.05],
            loads_pf: vec![0.005, 0.05],
            steps: 7,
        }
    }
    /// The main job's form: two slews, three loads.
    pub fn datasheet() -> Form {
        Form {
            slews_ns: vec![0.05, 0.4],
            loads_pf: vec![0.005, 0.02, 0.05],
            steps: 7,
        }
    }
    pub fn parse(field: &str, s: &str) -> Result<Form, String> {
        match s {
            "ci" => Ok(Form::short()),
            "datasheet" => Ok(Form::datasheet()),
            "full" => Ok(Form::full()),
            _ => Err(format!(
                "{field}: unknown form '{s}'; known: ci, datasheet, full"
            )),
        }
    }
    pub fn full() -> Form {
        Form {
            slews_ns: vec![0.02, 0.08, 0.25, 0.6],
            loads_pf: vec![0.002, 0.01, 0.04, 0.1],
            steps: 8,
        }
    }
}
