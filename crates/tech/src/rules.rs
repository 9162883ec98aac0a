//! The sky130A layout rules the compiler's generators rely on, each with the
//! kit's rule name (SkyWater periphery rules, as `sky130A_mr.drc` names them).
//! Generators read values from here only; a test checks every value that the
//! kit's KLayout deck states in its messages against this table.

use units::Length;

/// One rule: the kit's name, its value, and what it bounds.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Rule {
    pub name: &'static str,
    pub value: Length,
    pub what: &'static str,
}

const fn rule(name: &'static str, nm: i64, what: &'static str) -> Rule {
    Rule { name, value: Length::nm(nm), what }
}

// Wells and diffusion.
pub const NWELL_WIDTH: Rule = rule("nwell.1", 840, "min. nwell width");
pub const NWELL_SPACE: Rule = rule("nwell.2a", 1270, "min. nwell spacing");
pub const DIFF_WIDTH: Rule = rule("difftap.1", 150, "min. diff width");
/// The kit's periphery table names the channel-width minimum difftap.2; the
/// KLayout deck uses that name for its core-area (areaid:ce) diff width, so
/// this rule is kept out of [`ALL`]'s cross-check. Magic checks it as
/// "Transistor width < 0.42um (diff/tap.2)".
pub const GATE_WIDTH: Rule = rule("difftap.2", 420, "min. transistor width (diff across a gate)");
pub const DIFFTAP_SPACE: Rule = rule("difftap.3", 270, "min. difftap spacing");
pub const NWELL_ENC_PDIFF: Rule = rule("difftap.8", 180, "min. nwell enclosure of p-diff");
pub const NWELL_SPACE_NDIFF: Rule = rule("difftap.9", 340, "min. nwell spacing to n-diff");
pub const NWELL_ENC_NTAP: Rule = rule("difftap.10", 180, "min. nwell enclosure of n-tap");
pub const NWELL_SPACE_PTAP: Rule = rule("difftap.11", 130, "min. nwell spacing to p-tap");

// Poly.
pub const POLY_WIDTH: Rule = rule("poly.1a", 150, "min. poly width");
pub const POLY_SPACE: Rule = rule("poly.2", 210, "min. poly spacing");
pub const DIFF_EXT_POLY: Rule = rule("poly.7", 250, "min. diff extension past gate (source/drain)");
pub const POLY_ENDCAP: Rule = rule("poly.8", 130, "min. poly extension past diff (endcap)");

// Implants and npc.
pub const IMPLANT_WIDTH: Rule = rule("nsdm.2", 380, "min. nsdm/psdm width");
pub const IMPLANT_SPACE: Rule = rule("psdm.1", 380, "min. nsdm/psdm spacing");
pub const IMPLANT_ENC_DIFF: Rule = rule("nsd.5a", 125, "min. nsdm/psdm enclosure of diff/tap");
pub const NPC_WIDTH: Rule = rule("npc.1", 270, "min. npc width");
pub const NPC_ENC_POLY_LICON: Rule = rule("licon.15", 100, "min. npc enclosure of poly licon");
pub const NPC_SPACE_GATE: Rule = rule("npc.4", 90, "min. npc spacing to gate");

// Local contact.
pub const LICON_SIZE: Rule = rule("licon.1", 170, "licon width and length");
pub const LICON_SPACE: Rule = rule("licon.2", 170, "min. licon spacing");
pub const LICON_NPC_SPACE: Rule = rule("licon.4", 90, "min. licon on diff spacing to npc");
pub const DIFF_ENC_LICON: Rule = rule("licon.5a", 40, "min. diff enclosure of licon");
pub const DIFF_ENC_LICON_ADJ: Rule = rule("licon.5c", 60, "min. diff enclosure of licon on one of two adjacent sides");
pub const TAP_ENC_LICON: Rule = rule("licon.7", 120, "min. tap enclosure of licon on one of two adjacent sides");
pub const POLY_ENC_LICON: Rule = rule("licon.8", 50, "min. poly enclosure of licon");
pub const POLY_ENC_LICON_ADJ: Rule = rule("licon.8a", 80, "min. poly enclosure of licon on one of two adjacent sides");
pub const LICON_GATE_SPACE: Rule = rule("licon.11", 55, "min. diff licon spacing to gate");
pub const POLY_LICON_DIFF_SPACE: Rule = rule("licon.14", 190, "min. poly licon spacing to diff");
pub const POLY_LICON_PSDM_SPACE: Rule = rule("licon.9", 110, "min. poly licon spacing to psdm");

// li1 and mcon.
pub const LI_WIDTH: Rule = rule("li.1", 170, "min. li width");
pub const LI_SPACE: Rule = rule("li.3", 170, "min. li spacing");
pub const LI_ENC_LICON_ADJ: Rule = rule("li.5", 80, "min. li enclosure of licon of 2 adjacent edges");
pub const MCON_SIZE: Rule = rule("ct.1", 170, "mcon width and length");
pub const MCON_SPACE: Rule = rule("ct.2", 190, "min. mcon spacing");

// met1, via, met2.
pub const M1_WIDTH: Rule = rule("m1.1", 140, "min. m1 width");
pub const M1_SPACE: Rule = rule("m1.2", 140, "min. m1 spacing");
pub const M1_ENC_MCON: Rule = rule("m1.4", 30, "min. m1 enclosure of mcon");
pub const M1_ENC_MCON_ADJ: Rule = rule("m1.5", 60, "min. m1 enclosure of mcon of 2 adjacent edges");
pub const VIA_SIZE: Rule = rule("via.1a", 150, "via width and length");
pub const VIA_SPACE: Rule = rule("via.2", 170, "min. via spacing");
pub const M1_ENC_VIA: Rule = rule("via.4a", 55, "min. m1 enclosure of 0.15um via");
pub const M1_ENC_VIA_ADJ: Rule = rule("via.5a", 85, "min. m1 enclosure of 0.15um via of 2 adjacent edges");
pub const M2_WIDTH: Rule = rule("m2.1", 140, "min. m2 width");
pub const M2_SPACE: Rule = rule("m2.2", 140, "min. m2 spacing");
pub const M2_ENC_VIA: Rule = rule("m2.4", 55, "min. m2 enclosure of via");
pub const M2_ENC_VIA_ADJ: Rule = rule("m2.5", 85, "min. m2 enclosure of via of 2 adjacent edges");

// via2, met3, via3, met4 (the macro's routing layers).
pub const VIA2_SIZE: Rule = rule("via2.1a_a", 200, "via2 width and length");
pub const VIA2_SPACE: Rule = rule("via2.2", 200, "min. via2 spacing");
pub const M2_ENC_VIA2: Rule = rule("via2.4", 40, "min. m2 enclosure of via2");
pub const M2_ENC_VIA2_ADJ: Rule = rule("via2.5", 85, "min. enclosure of via2 of 2 adjacent edges");
pub const M3_WIDTH: Rule = rule("m3.1", 300, "min. m3 width");
pub const M3_SPACE: Rule = rule("m3.2", 300, "min. m3 spacing");
pub const M3_ENC_VIA2: Rule = rule("m3.4", 65, "min. m3 enclosure of via2");
pub const VIA3_SIZE: Rule = rule("via3.1_a", 200, "via3 width and length");
pub const VIA3_SPACE: Rule = rule("via3.2", 200, "min. via3 spacing");
pub const M3_ENC_VIA3: Rule = rule("via3.4", 60, "min. m3 enclosure of via3");
pub const M3_ENC_VIA3_ADJ: Rule = rule("via3.5", 90, "min. m3 enclosure of via3 of 2 adjacent edges");
pub const M4_WIDTH: Rule = rule("m4.1", 300, "min. m4 width");
pub const M4_SPACE: Rule = rule("m4.2", 300, "min. m4 spacing");
pub const M4_ENC_VIA3: Rule = rule("m4.3", 65, "min. m4 enclosure of via3");

// Latch-up: the kit's Magic deck (`libs.tech/magic/sky130A.tech`, drc
// style, "Latchup rules") states both as "distance ... must be < 15.0um" and
// checks them by growing every tap by 15 um. Kept out of [`ALL`]: the KLayout
// deck does not state them; a test reads them from the Magic tech file.
pub const LATCHUP_NDIFF_PTAP: Rule = rule("LU.2", 15000, "max. distance from any n-diff to a p-tap");
pub const LATCHUP_PDIFF_NTAP: Rule = rule("LU.3", 15000, "max. distance from any p-diff to an n-tap (in its n-well)");

/// Minimum areas (um^2), with their rule names.
pub const LI_MIN_AREA: (&str, f64) = ("li.6", 0.0561);
pub const M1_MIN_AREA: (&str, f64) = ("m1.6", 0.083);
pub const M2_MIN_AREA: (&str, f64) = ("m2.6", 0.0676);
pub const M3_MIN_AREA: (&str, f64) = ("m3.6", 0.240);
pub const M4_MIN_AREA: (&str, f64) = ("m4.4a", 0.240);

/// Every length rule above, for the cross-check against the kit's deck.
pub const ALL: &[Rule] = &[
    NWELL_WIDTH, NWELL_SPACE, DIFF_WIDTH, DIFFTAP_SPACE, NWELL_ENC_PDIFF, NWELL_SPACE_NDIFF,
    NWELL_ENC_NTAP, NWELL_SPACE_PTAP, POLY_WIDTH, POLY_SPACE, DIFF_EXT_POLY, POLY_ENDCAP,
    IMPLANT_WIDTH, IMPLANT_SPACE, IMPLANT_ENC_DIFF, NPC_WIDTH, NPC_ENC_POLY_LICON, NPC_SPACE_GATE,
    LICON_SIZE, LICON_SPACE, LICON_NPC_SPACE, DIFF_ENC_LICON, DIFF_ENC_LICON_ADJ, TAP_ENC_LICON,
    POLY_ENC_LICON, POLY_ENC_LICON_ADJ, LICON_GATE_SPACE, POLY_LICON_DIFF_SPACE, POLY_LICON_PSDM_SPACE, LI_WIDTH,
    LI_SPACE, LI_ENC_LICON_ADJ, MCON_SIZE, MCON_SPACE, M1_WIDTH, M1_SPACE, M1_ENC_MCON,
    M1_ENC_MCON_ADJ, VIA_SIZE, VIA_SPACE, M1_ENC_VIA, M1_ENC_VIA_ADJ, M2_WIDTH, M2_SPACE,
    M2_ENC_VIA, M2_ENC_VIA_ADJ, VIA2_SIZE, VIA2_SPACE, M2_ENC_VIA2, M2_ENC_VIA2_ADJ, M3_WIDTH, M3_SPACE,
    M3_ENC_VIA2, VIA3_SIZE, VIA3_SPACE, M3_ENC_VIA3, M3_ENC_VIA3_ADJ, M4_WIDTH, M4_SPACE, M4_ENC_VIA3,
];

#[cfg(test)]
mod tests {
    use super::*;

    /// The deck states rules as `.output("name", "name : text : 0.21um")`.
    fn deck_value(deck: &str, name: &str) -> Option<f64> {
        let key = format!(".output(\"{name}\", \"");
        let start = deck.find(&key)? + key.len();
        let msg = &deck[start..start + deck[start..].find('"')?];
        let v = msg.rsplit(':').next()?.trim().strip_suffix("um")?;
        v.trim().parse().ok()
    }

    #[test]
    fn values_agree_with_the_kit_deck() {
        let path = crate::pdk::pdk_dir().join("libs.tech/klayout/drc/sky130A_mr.drc");
        let deck = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        let mut checked = 0;
        for r in ALL {
            if let Some(v) = deck_value(&deck, r.name) {
                assert!((v - r.value.as_um()).abs() < 1e-9, "{}: ours {} um, kit deck {v} um", r.name, r.value.as_um());
                checked += 1;
            }
        }
        for (name, area) in [LI_MIN_AREA, M1_MIN_AREA, M2_MIN_AREA, M3_MIN_AREA, M4_MIN_AREA] {
            let key = format!(".output(\"{name}\"");
            let at = deck.find(&key).unwrap_or_else(|| panic!("{name} not in deck"));
            let line = &deck[at..at + deck[at..].find('\n').unwrap()];
            let stated: f64 = line.split(':').nth(2).and_then(|v| v.trim().split("um").next()).and_then(|v| v.trim().parse().ok())
                .unwrap_or_else(|| panic!("{name}: no area in deck line {line}"));
            assert!((stated - area).abs() < 1e-9, "{name}: ours {area}, deck line {line}");
        }
        // Most rules are stated by the deck; the rest come from the kit's periphery rule table.
        assert!(checked >= 20, "only {checked} rules found in the deck");
    }

    #[test]
    fn latchup_values_agree_with_the_magic_deck() {
        let path = crate::pdk::pdk_dir().join("libs.tech/magic/sky130A.tech");
        let tech = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
        for r in [LATCHUP_NDIFF_PTAP, LATCHUP_PDIFF_NTAP] {
            let key = format!("um ({})\"", r.name);
            let at = tech.find(&key).unwrap_or_else(|| panic!("{} not in the Magic tech file", r.name));
            let line = &tech[tech[..at].rfind('"').unwrap()..at];
            let kit: f64 = line.rsplit('<').next().unwrap().trim().parse().unwrap();
            assert!((kit - r.value.as_um()).abs() < 1e-9, "{}: ours {} um, kit {kit} um", r.name, r.value.as_um());
        }
    }
}
