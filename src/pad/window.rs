// ---------------------------------------------------------------------------
// window.rs : run windows and step control of edge runs
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use super::bench::{FAST_STEP, FAST_WINDOW, TAIL_STEP};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Driver resistance and die capacitance assumed for a window; the settle
/// check on the last sample fails a window that these make too short
pub const DRIVER_ESTIMATE: f64 = 25.0;
pub const DIE_ESTIMATE: f64 = 2e-12;

/// Allowance for the pad's own delay and edge after OUT switches. The kit
/// pad reaches about 80% of its swing into 50 ohm within 5 ns and the rest
/// with a time constant near 30 ns at tt and 40 ns at ss, so the allowance
/// covers seven of the slowest.
pub const DRIVER_ALLOWANCE: f64 = 300e-9;

/// Window multiples of the Elmore delay and of the one-way flight time
pub const ELMORE_MULTIPLE: f64 = 10.0;
pub const FLIGHT_MULTIPLE: f64 = 20.0;

/// Step control of a full edge run: ngspice's truncation-error control,
/// tightened from its defaults, resolves the fast part of the edge, and a
/// step limit of TAIL_STEP bounds the slow tail. A run may hold at most
/// MAX_STEPS steps of that limit. The fast run of a waveform keeps the
/// defaults at its uniform step, because the tightened control spaced its
/// samples unevenly and moved the hand check of Ku and Kd from 0.0035 to 0.035.
pub const TIGHT_OPTIONS: &str = "option trtol=1 reltol=1e-4";
pub const DEFAULT_OPTIONS: &str = "option trtol=7 reltol=1e-3";
pub const MAX_STEPS: f64 = 20000.0;
pub const FAST_MULTIPLE: f64 = 4.0;

// ---------------------------------------------------------------------------
// Windows
// ---------------------------------------------------------------------------

/// Window after the edge of a run.
pub fn window(elmore: f64, flight: f64) -> Result<f64> {
    if !(elmore >= 0.0 && flight >= 0.0 && elmore.is_finite() && flight.is_finite()) {
        bail!("time constants {elmore} s and {flight} s are not finite and positive");
    }
    Ok(DRIVER_ALLOWANCE + ELMORE_MULTIPLE * elmore + FLIGHT_MULTIPLE * flight)
}

/// Window of the fast run of a net edge, which must hold the far end's
/// crossing: the fast run of a waveform plus four Elmore delays and four
/// one-way flights.
pub fn fast_window(elmore: f64, flight: f64) -> Result<f64> {
    if !(elmore >= 0.0 && flight >= 0.0 && elmore.is_finite() && flight.is_finite()) {
        bail!("time constants {elmore} s and {flight} s are not finite and positive");
    }
    let window = FAST_WINDOW + FAST_MULTIPLE * (elmore + flight);
    if window / FAST_STEP > MAX_STEPS {
        bail!("a fast run of {window:e} s holds more than {MAX_STEPS} steps of {FAST_STEP:e} s");
    }
    Ok(window)
}

/// Fails a run whose window holds more than MAX_STEPS steps of TAIL_STEP.
pub fn check_steps(window: f64) -> Result<()> {
    if !(window > 0.0 && window.is_finite()) {
        bail!("window {window:e} s is not finite and positive");
    }
    let count = window / TAIL_STEP;
    if count > MAX_STEPS {
        bail!("a window of {window:e} s holds {count:.0} steps of {TAIL_STEP:e} s, more than {MAX_STEPS}");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn window_grows_with_flight_and_elmore() {
        let w = window(1e-9, 2e-9).unwrap();
        assert!((w - (300e-9 + 10e-9 + 40e-9)).abs() < 1e-18);
        assert!(window(f64::NAN, 0.0).is_err());
        assert!(window(0.0, -1e-9).is_err());
    }

    #[test]
    fn fast_window_follows_the_net() {
        assert!((fast_window(0.0, 0.0).unwrap() - 20e-9).abs() < 1e-18);
        assert!((fast_window(2e-9, 1e-9).unwrap() - 32e-9).abs() < 1e-18);
        // 400 ns is 20000 steps of 20 ps: just inside, and just past
        assert!(fast_window(95e-9 - 1e-12, 0.0).is_ok());
        assert!(fast_window(95e-9 + 1e-12, 0.0).is_err());
        assert!(fast_window(f64::NAN, 0.0).is_err());
    }

    #[test]
    fn steps_are_counted_against_the_limit() {
        // 19999 and 20001 steps of 1 ns
        assert!(check_steps(19.999e-6).is_ok());
        assert!(check_steps(20.001e-6).is_err());
        assert!(check_steps(f64::NAN).is_err());
        assert!(check_steps(0.0).is_err());
    }
}
