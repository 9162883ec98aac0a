//! Typed lengths on the sky130 manufacturing grid.
//!
//! A [`Length`] is an integer count of nanometres that is always a multiple of
//! the 5 nm grid. It can be built only through checked constructors, so an
//! off-grid value or a value with a unit suffix is an error at the boundary,
//! never a silent rounding deeper in. The SPICE writer turns a `Length` into
//! unitless microns with [`Length::to_um_string`]; nothing else formats one.
//!
//! A bare float or a suffixed string cannot be passed where a `Length` is
//! expected:
//!
//! ```compile_fail
//! fn width(w: units::Length) -> units::Length { w }
//! width(1.0);
//! ```
//!
//! ```compile_fail
//! fn width(w: units::Length) -> units::Length { w }
//! width("1u");
//! ```
//!
//! A literal that is off the grid fails at compile time when used in a const:
//!
//! ```compile_fail
//! const W: units::Length = units::Length::nm(152);
//! ```

use std::fmt;
use std::ops::{Add, Mul, Neg, Sub};

/// The sky130 manufacturing grid, in nanometres.
pub const GRID_NM: i64 = 5;

/// A length on the 5 nm grid, stored in nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash, Default)]
pub struct Length(i64);

/// Why a length was refused.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum UnitError {
    OffGrid { field: String, text: String },
    UnitSuffix { field: String, text: String },
    NotANumber { field: String, text: String },
}

impl fmt::Display for UnitError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            UnitError::OffGrid { field, text } => write!(
                f,
                "{field}: {text} um is off the {GRID_NM} nm manufacturing grid"
            ),
            UnitError::UnitSuffix { field, text } => write!(
                f,
                "{field}: '{text}' carries a unit suffix; write unitless microns (e.g. {field}=0.15), \
                 since a 'u' would mean metres in SPICE and miss every model bin"
            ),
            UnitError::NotANumber { field, text } => {
                write!(f, "{field}: '{text}' is not a number of microns")
            }
        }
    }
}

impl std::error::Error for UnitError {}

impl Length {
    pub const ZERO: Length = Length(0);

    /// A grid-checked literal in nanometres. In a `const` an off-grid value is
    /// a compile error; at run time it panics, so use [`Length::try_nm`] for data.
    pub const fn nm(v: i64) -> Length {
        assert!(v % GRID_NM == 0, "length is off the 5 nm grid");
        Length(v)
    }

    /// A grid-checked length in nanometres from data.
    pub fn try_nm(field: &str, v: i64) -> Result<Length, UnitError> {
        if v % GRID_NM != 0 {
            return Err(UnitError::OffGrid {
                field: field.into(),
                text: format_um(v),
            });
        }
        Ok(Length(v))
    }

    /// Parse user input written in unitless microns (`0.15`, `1`, `2.5`).
    /// A unit suffix (`1u`, `150n`, `0.15um`) is refused with a message naming `field`.
    pub fn parse_um(field: &str, text: &str) -> Result<Length, UnitError> {
        let t = text.trim();
        let err_nan = || UnitError::NotANumber {
            field: field.into(),
            text: t.into(),
        };
        if t.is_empty() {
            return Err(err_nan());
        }
        let numeric_end = t
            .find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+'))
            .unwrap_or(t.len());
        if numeric_end < t.len() {
            return Err(if numeric_end > 0 {
                UnitError::UnitSuffix {
                    field: field.into(),
                    text: t.into(),
                }
            } else {
                err_nan()
            });
        }
        // Exact decimal parse: integer part and up to three fractional digits (1 nm).
        let (neg, body) = match t.strip_prefix('-') {
            Some(b) => (true, b),
            None => (false, t.strip_prefix('+').unwrap_or(t)),
        };
        let (int_part, frac_part) = body.split_once('.').unwrap_or((body, ""));
        if int_part.is_empty() && frac_part.is_empty() {
            return Err(err_nan());
        }
        if !int_part.chars().all(|c| c.is_ascii_digit()) || !frac_part.chars().all(|c| c.is_ascii_digit()) {
            return Err(err_nan());
        }
        let frac_trimmed = frac_part.trim_end_matches('0');
        if frac_trimmed.len() > 3 {
            return Err(UnitError::OffGrid {
                field: field.into(),
                text: t.into(),
            });
        }
        let int_nm: i64 = if int_part.is_empty() {
            0
        } else {
            int_part.parse::<i64>().map_err(|_| err_nan())? * 1000
        };
        let frac_nm: i64 = format!("{frac_trimmed:0<3}").parse().map_err(|_| err_nan())?;
        let v = int_nm + frac_nm;
        Length::try_nm(field, if neg { -v } else { v })
    }

    /// Nanometres.
    pub const fn as_nm(self) -> i64 {
        self.0
    }

    /// Microns as a float, for arithmetic in hand analysis and derived geometry.
    pub fn as_um(self) -> f64 {
        self.0 as f64 / 1000.0
    }

    /// Unitless microns with no trailing zeros: 150 nm -> "0.15", 1000 nm -> "1".
    pub fn to_um_string(self) -> String {
        format_um(self.0)
    }

    pub fn abs(self) -> Length {
        Length(self.0.abs())
    }

    pub fn max(self, o: Length) -> Length {
        Length(self.0.max(o.0))
    }

    pub fn min(self, o: Length) -> Length {
        Length(self.0.min(o.0))
    }

    /// Half of a length, refused if it would fall off the grid.
    pub fn half(self) -> Option<Length> {
        if (self.0 / 2) % GRID_NM == 0 && self.0 % 2 == 0 {
            Some(Length(self.0 / 2))
        } else {
            None
        }
    }
}

fn format_um(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.abs();
    let int = a / 1000;
    let frac = a % 1000;
    if frac == 0 {
        format!("{sign}{int}")
    } else {
        let f = format!("{frac:03}");
        format!("{sign}{int}.{}", f.trim_end_matches('0'))
    }
}

impl fmt::Display for Length {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{} um", self.to_um_string())
    }
}

impl Add for Length {
    type Output = Length;
    fn add(self, o: Length) -> Length {
        Length(self.0 + o.0)
    }
}

impl Sub for Length {
    type Output = Length;
    fn sub(self, o: Length) -> Length {
        Length(self.0 - o.0)
    }
}

impl Neg for Length {
    type Output = Length;
    fn neg(self) -> Length {
        Length(-self.0)
    }
}

/// Scaling by an integer keeps a length on the grid.
impl Mul<i64> for Length {
    type Output = Length;
    fn mul(self, k: i64) -> Length {
        Length(self.0 * k)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_unitless_microns() {
        assert_eq!(Length::parse_um("W", "0.15").unwrap().as_nm(), 150);
        assert_eq!(Length::parse_um("W", "1").unwrap().as_nm(), 1000);
        assert_eq!(Length::parse_um("W", "2.500").unwrap().as_nm(), 2500);
        assert_eq!(Length::parse_um("W", ".42").unwrap().as_nm(), 420);
    }

    #[test]
    fn refuses_unit_suffixes_naming_the_field() {
        for t in ["1u", "150n", "0.15um", "1e-6"] {
            let e = Length::parse_um("W", t).unwrap_err();
            assert!(matches!(e, UnitError::UnitSuffix { .. }), "{t}: {e:?}");
            assert!(e.to_string().starts_with("W:"), "{e}");
            assert!(e.to_string().contains("unitless microns"), "{e}");
        }
    }

    #[test]
    fn refuses_off_grid() {
        assert!(matches!(
            Length::parse_um("L", "0.152"),
            Err(UnitError::OffGrid { .. })
        ));
        assert!(matches!(
            Length::parse_um("L", "0.1505"),
            Err(UnitError::OffGrid { .. })
        ));
        assert!(Length::try_nm("x", 7).is_err());
    }

    #[test]
    fn refuses_garbage() {
        for t in ["", "abc", ".", "1.2.3"] {
            assert!(Length::parse_um("W", t).is_err(), "{t}");
        }
    }

    #[test]
    fn formats_without_trailing_zeros() {
        assert_eq!(Length::nm(150).to_um_string(), "0.15");
        assert_eq!(Length::nm(1000).to_um_string(), "1");
        assert_eq!(Length::nm(-2005).to_um_string(), "-2.005");
        assert_eq!(Length::nm(420).to_um_string(), "0.42");
    }
}
