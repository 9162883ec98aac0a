use super::write_atomic;
use std::path::Path;
pub fn probe(build: &Path, references: &Path) -> Result<(), String> {
    let text = std::fs::read_to_string(references)
        .map_err(|e| format!("references: cannot read {}: {e}", references.display()))?;
    let refs = benches::probe::References::parse(&text)?;
    let cases = benches::probe::run(build, &refs)?;
    let mut report = String::from(
        "nfet_01v8 drain current at Vgs = Vds = 1.8 V, tt, 27 C (binned sky130.lib.spice)\n\
         case                                      measured uA   reference uA   deviation\n",
    );
    for c in &cases {
        report.push_str(&format!(
            "{:<42}{:>11.3}{:>15.3}{:>+11.3} %\n",
            c.label,
            c.measured_ua,
            c.reference_ua,
            c.deviation_pct()
        ));
    }
    print!("{report}");
    write_atomic(&build.join("reports/probe.txt"), &report)
}

