//! Figures a row carries beside it for information (`info = [...]` in the
//! table): measured at the row's corners and printed, never gated.

use crate::{row_corners, Figures, Table};

/// One line per row, information figure and corner; "-" where none was measured.
pub fn render(table: &Table, figs: &Figures) -> String {
    let mut s = String::new();
    for row in table.row.iter().filter(|r| !r.info.is_empty()) {
        for fig in &row.info {
            for c in row_corners(row, figs) {
                let v = figs
                    .find(fig, &c)
                    .map(|f| format!("{:.3}", f.value))
                    .unwrap_or_else(|| "-".into());
                s.push_str(&format!(
                    "{:<20} {:<16} {:<26} {:>11}\n",
                    row.name, c, fig, v
                ));
            }
        }
    }
    if s.is_empty() {
        return s;
    }
    format!(
        "information beside the rows (not gated):\n{:<20} {:<16} {:<26} {:>11}\n{s}",
        "row", "corner", "figure", "value"
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn information_is_printed_at_the_rows_corners_and_missing_shows_as_a_dash() {
        let t = Table::parse(
            "[[row]]\nname='bounce'\nwhat='w'\nfigure='fall_pct'\nunit='%'\nbound='max'\noriginal=30\nlimit=30\n\
             corners=['tt:27:1.8','ss:-40:1.62']\ninfo=['fall_clean_pct']\n",
        )
        .unwrap();
        let mut f = Figures::default();
        f.push("fall_clean_pct", "tt:27:1.8", 26.9);
        let text = render(&t, &f);
        assert!(text.contains("bounce") && text.contains("26.900"), "{text}");
        let ss = text.lines().find(|l| l.contains("ss:-40:1.62")).unwrap();
        assert!(ss.trim_end().ends_with('-'), "{text}");
        assert!(render(&Table { row: vec![] }, &f).is_empty());
    }
}
