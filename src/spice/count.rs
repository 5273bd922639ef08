// ---------------------------------------------------------------------------
// count.rs : time-point limits of transient runs
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use super::deck::spice_value;

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Accepted time points of a run, as a multiple of its nominal steps
pub const POINT_MULTIPLE: f64 = 10.0;

/// Greatest limit of any run, ten times the window rule's MAX_STEPS
pub const POINT_CEILING: usize = 200_000;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

/// The count a transient may take: its window, step limit and nominal steps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Limit {
    pub stop: f64,
    pub max_step: f64,
    pub nominal: f64,
    pub points: usize,
}

/// A run halted by its count, with what it reached.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
#[error(
    "run {label} halted by its count: {count} time points passed its limit of {limit} \
     ({nominal:.0} nominal steps of {max_step:e} s), at {time:e} s of {stop:e} s"
)]
pub struct Halted {
    pub label: String,
    pub count: usize,
    pub limit: usize,
    pub nominal: f64,
    pub max_step: f64,
    pub time: f64,
    pub stop: f64,
}

/// The limit of an analysis line, or None for an analysis other than a
/// transient. ngspice takes tstep or (tstop - tstart) / 50, whichever is
/// smaller, where no step limit is given, and simulates from 0 to tstop.
pub fn limit(analysis: &str) -> Result<Option<Limit>> {
    let mut words = analysis.split_whitespace();
    if !words.next().is_some_and(|w| w.eq_ignore_ascii_case("tran")) {
        return Ok(None);
    }
    let numbers: Vec<&str> = words.filter(|w| !w.eq_ignore_ascii_case("uic")).collect();
    if !(2..=4).contains(&numbers.len()) {
        bail!("transient `{analysis}` does not hold tstep, tstop and at most tstart and tmax");
    }
    let values = numbers
        .iter()
        .map(|w| spice_value(w))
        .collect::<Result<Vec<f64>>>()
        .map_err(|e| e.context(format!("transient `{analysis}`")))?;
    let (step, stop) = (values[0], values[1]);
    let start = values.get(2).copied().unwrap_or(0.0);
    if !(step > 0.0 && stop > 0.0 && start >= 0.0 && start < stop) {
        bail!("transient `{analysis}` needs a positive tstep and tstop above tstart");
    }
    let max_step = match values.get(3) {
        Some(&tmax) if tmax > 0.0 => tmax,
        Some(_) => bail!("transient `{analysis}` has a step limit that is not positive"),
        None => step.min((stop - start) / 50.0),
    };
    // whole steps, so that a window of 1975.0000000000002 steps holds 1975
    let nominal = (stop / max_step * (1.0 - 1e-12)).ceil();
    let points = (POINT_MULTIPLE * nominal).min(POINT_CEILING as f64) as usize;
    Ok(Some(Limit { stop, max_step, nominal, points }))
}

/// Whether a run of `count` accepted time points has passed its limit.
pub fn passed(count: usize, limit: &Limit) -> bool {
    count > limit.points
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn limit_is_ten_times_the_nominal_steps() {
        // the net edge of line_27_38cm: 39.5 ns at 20 ps
        let l = limit("tran 2e-11 3.95e-8 0 2e-11").unwrap().unwrap();
        assert!(l.nominal == 1975.0 && l.points == 19750, "{l:?}");
        assert!(!passed(19750, &l) && passed(19751, &l));

        // suffixes, uic, and the step limit that ngspice takes when none is given
        let l = limit("TRAN 1n 2u uic").unwrap().unwrap();
        assert!((l.max_step - 1e-9).abs() < 1e-21 && l.points == 20000, "{l:?}");
        let l = limit("tran 1u 10u").unwrap().unwrap();
        assert!((l.max_step - 0.2e-6).abs() < 1e-18 && l.points == 500, "{l:?}");
        assert_eq!(limit("tran 1n 2u 1u").unwrap().unwrap().points, 20000);
    }

    #[test]
    fn limit_stops_at_the_ceiling() {
        // 19999 and 20001 nominal steps: just inside and just past the ceiling
        assert_eq!(limit("tran 1n 19.999u 0 1n").unwrap().unwrap().points, 199_990);
        assert_eq!(limit("tran 1n 20.001u 0 1n").unwrap().unwrap().points, POINT_CEILING);
    }

    #[test]
    fn other_analyses_have_no_limit() {
        assert_eq!(limit("op").unwrap(), None);
        assert_eq!(limit("dc vpad -3.9 7.2 0.005").unwrap(), None);
        assert_eq!(limit("transient").unwrap(), None);
    }

    #[test]
    fn garbled_transients_fail() {
        for line in ["tran", "tran 1n", "tran 1n 2u 0 1n 5", "tran 1n x", "tran 0 2u", "tran 1n 2u 3u", "tran 1n 2u 0 0", "tran 1n -2u"] {
            assert!(limit(line).is_err(), "{line}");
        }
    }

    #[test]
    fn halted_line_names_the_run_limit_count_and_time() {
        let h = Halted { label: "gpio_strong/line_fall".into(), count: 19751, limit: 19750, nominal: 1975.0, max_step: 2e-11, time: 1.2e-8, stop: 3.95e-8 };
        let line = h.to_string();
        for part in ["gpio_strong/line_fall", "19751", "19750", "1975 nominal", "1.2e-8 s of 3.95e-8 s"] {
            assert!(line.contains(part), "{part} in {line}");
        }
        assert_eq!(line.lines().count(), 1);
    }
}
