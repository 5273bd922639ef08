// ---------------------------------------------------------------------------
// kit.rs : comparison of a corner with its kit Liberty view
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use super::corners::Corner;
use crate::config::OperatingPoint;

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Agreement of a view's operating point with its corner
const VOLTAGE_TOLERANCE: f64     = 1e-3;
const TEMPERATURE_TOLERANCE: f64 = 0.01;

// ---------------------------------------------------------------------------
// Kit comparison
// ---------------------------------------------------------------------------

/// How kit_ccomp_error_pct is taken at a corner.
#[derive(Debug, Clone, PartialEq)]
pub enum KitComparison {
    /// the file's C_comp of the corner against the view
    FileCcomp,
    /// a second C_comp ramp with Vio at the view's VDDIO, in V
    RampAtVddio(f64),
    /// the reason of the kit configuration's [no_view]
    NotCompared(String),
}

/// Decides the kit comparison of a corner from the operating point of its
/// kit view, or the reason the kit configuration gives for none.
pub fn kit_comparison(corner: &Corner, view: Option<&OperatingPoint>, no_view: Option<&str>) -> Result<KitComparison> {
    let name = &corner.name;
    let view = match (view, no_view) {
        (Some(view), None) => view,
        (None, Some(reason)) => return Ok(KitComparison::NotCompared(reason.to_string())),
        (Some(_), Some(_)) => bail!("corner {name} has both a kit Liberty view and a reason for none"),
        (None, None) => bail!("corner {name} has neither a kit Liberty view nor a reason under [no_view] in the kit configuration"),
    };
    if (view.temperature - corner.temp).abs() > TEMPERATURE_TOLERANCE {
        bail!(
            "the kit Liberty of corner {name} lies at {} C and the corner at {} C: verify measures no C_comp at the view's temperature",
            view.temperature,
            corner.temp
        );
    }
    if (view.vccd - corner.vcore).abs() > VOLTAGE_TOLERANCE {
        bail!(
            "the kit Liberty of corner {name} lies at VCCD {} V and the corner at Vcore {} V: verify measures no C_comp at the view's VCCD",
            view.vccd,
            corner.vcore
        );
    }
    if (view.vddio - corner.vio).abs() <= VOLTAGE_TOLERANCE {
        return Ok(KitComparison::FileCcomp);
    }
    if view.vddio <= corner.vcore {
        bail!("the kit Liberty of corner {name} lies at VDDIO {} V, not above the corner's Vcore {} V", view.vddio, corner.vcore);
    }
    Ok(KitComparison::RampAtVddio(view.vddio))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    use crate::pad::corners;

    fn ff() -> Corner {
        Corner { name: "ff".into(), process: "ff".into(), res: "low".into(), cap: "low".into(), vcore: 1.95, vio: 3.6, temp: -40.0 }
    }

    fn view(temperature: f64, vccd: f64, vddio: f64) -> OperatingPoint {
        OperatingPoint { temperature, vccd, vddio }
    }

    #[test]
    fn kit_comparison_follows_the_view_s_operating_point() {
        let tt = corners::tt_for_tests();
        let compare = |corner: &Corner, point: OperatingPoint| kit_comparison(corner, Some(&point), None);

        // view at the corner
        assert_eq!(compare(&tt, view(25.0, 1.8, 3.3)).unwrap(), KitComparison::FileCcomp);
        assert_eq!(compare(&tt, view(25.009, 1.8009, 3.3009)).unwrap(), KitComparison::FileCcomp);
        assert_eq!(compare(&tt, view(24.991, 1.7991, 3.2991)).unwrap(), KitComparison::FileCcomp);

        // VDDIO apart
        assert_eq!(compare(&tt, view(25.0, 1.8, 3.3011)).unwrap(), KitComparison::RampAtVddio(3.3011));
        assert_eq!(compare(&tt, view(25.0, 1.8, 3.2989)).unwrap(), KitComparison::RampAtVddio(3.2989));
        assert_eq!(compare(&ff(), view(-40.0, 1.95, 5.5)).unwrap(), KitComparison::RampAtVddio(5.5));

        // temperature or VCCD apart
        let e = compare(&tt, view(25.011, 1.8, 3.3)).unwrap_err().to_string();
        assert!(e.contains("25.011 C") && e.contains("temperature"), "{e}");
        let e = compare(&ff(), view(-40.011, 1.95, 5.5)).unwrap_err().to_string();
        assert!(e.contains("-40.011 C"), "{e}");
        let e = compare(&tt, view(25.0, 1.8011, 3.3)).unwrap_err().to_string();
        assert!(e.contains("VCCD 1.8011 V"), "{e}");
        assert!(compare(&ff(), view(100.0, 1.95, 5.5)).is_err());
        assert!(compare(&tt, view(25.0, 1.8, 1.2)).is_err(), "VDDIO below Vcore");

        // no view
        let reason = "the kit publishes no view of the pad below -40 C";
        let m55 = Corner { name: "ff_m55".into(), temp: -55.0, ..ff() };
        assert_eq!(kit_comparison(&m55, None, Some(reason)).unwrap(), KitComparison::NotCompared(reason.into()));
        let e = kit_comparison(&m55, None, None).unwrap_err().to_string();
        assert!(e.contains("ff_m55") && e.contains("neither"), "{e}");
        assert!(kit_comparison(&tt, Some(&view(25.0, 1.8, 3.3)), Some(reason)).is_err());
    }
}
