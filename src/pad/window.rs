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

/// Driver resistance assumed for an edge driven through the weak legs:
/// twice their 5 kohm, above their resistance at every corner, and half of
/// it, below, for the step that must resolve the fastest such edge
pub const RESISTIVE_ESTIMATE: f64 = 10e3;
pub const RESISTIVE_LEAST: f64 = 2.5e3;

/// Driver resistance assumed for a window of an edge.
pub fn driver_estimate(resistive: bool) -> f64 {
    if resistive { RESISTIVE_ESTIMATE } else { DRIVER_ESTIMATE }
}

/// Allowance for the pad's own delay and edge after OUT switches. The kit
/// pad reaches about 80% of its swing into 50 ohm within 5 ns and the rest
/// with a time constant near 30 ns at tt and 40 ns at ss, so the allowance
/// covers seven of the slowest.
pub const DRIVER_ALLOWANCE: f64 = 300e-9;

/// Allowance of a mode with SLOW = 1, whose falling edge into 50 ohm to Vio
/// still moved by 3.5 mV over the last 5% of the window of 300 ns at tt,
/// against a bound of 2.6 mV
pub const SLOW_ALLOWANCE: f64 = 600e-9;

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

/// Window after the edge of a run of a mode with SLOW = 0 or 1.
pub fn window(slow: bool, elmore: f64, flight: f64) -> Result<f64> {
    if !(elmore >= 0.0 && flight >= 0.0 && elmore.is_finite() && flight.is_finite()) {
        bail!("time constants {elmore} s and {flight} s are not finite and positive");
    }
    let allowance = if slow { SLOW_ALLOWANCE } else { DRIVER_ALLOWANCE };
    Ok(allowance + ELMORE_MULTIPLE * elmore + FLIGHT_MULTIPLE * flight)
}

/// Window and uniform step of the fast run of a net edge, which must hold
/// the far end's crossing: the fast run of a waveform plus four Elmore
/// delays and four one-way flights, at FAST_STEP. The step grows where the
/// window would take more than MAX_STEPS of it, and for an edge driven
/// through the weak legs to a fiftieth of `least_elmore`, the Elmore delay
/// from RESISTIVE_LEAST, which is shorter than its 20 to 80% time.
pub fn fast_window(slow: bool, elmore: f64, flight: f64, least_elmore: Option<f64>) -> Result<(f64, f64)> {
    let least = least_elmore.unwrap_or(0.0);
    if !(elmore >= 0.0 && flight >= 0.0 && least >= 0.0 && elmore.is_finite() && flight.is_finite() && least.is_finite()) {
        bail!("time constants {elmore} s, {flight} s and {least} s are not finite and positive");
    }
    let window = if slow { SLOW_FAST_WINDOW } else { FAST_WINDOW } + FAST_MULTIPLE * (elmore + flight);
    Ok((window, FAST_STEP.max(window / MAX_STEPS).max(least / RESISTIVE_STEPS)))
}

/// Fast window of a net edge of a mode with SLOW = 1: gpio_strong_slow
/// rises 20 to 80% into 50 ohm to ground in 62 ns at tt and 108 ns at ss,
/// and its far end on mid_term stood at 76% of its swing at the end of a
/// window of 21 ns at tt
pub const SLOW_FAST_WINDOW: f64 = 300e-9;

/// Steps of a fiftieth of the least Elmore delay of a resistive edge
pub const RESISTIVE_STEPS: f64 = 50.0;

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
        let w = window(false, 1e-9, 2e-9).unwrap();
        assert!((w - (300e-9 + 10e-9 + 40e-9)).abs() < 1e-18);
        let w = window(true, 1e-9, 2e-9).unwrap();
        assert!((w - (600e-9 + 10e-9 + 40e-9)).abs() < 1e-18);
        assert!(window(false, f64::NAN, 0.0).is_err());
        assert!(window(true, 0.0, -1e-9).is_err());
    }

    #[test]
    fn fast_window_follows_the_net() {
        assert!((fast_window(false, 0.0, 0.0, None).unwrap().0 - 20e-9).abs() < 1e-18);
        assert!((fast_window(false, 2e-9, 1e-9, None).unwrap().0 - 32e-9).abs() < 1e-18);
        // 400 ns is 20000 steps of 20 ps: the step stays just inside, and grows just past
        assert_eq!(fast_window(false, 95e-9 - 1e-12, 0.0, None).unwrap().1, FAST_STEP);
        let (window, step) = fast_window(false, 95e-9 + 1e-12, 0.0, None).unwrap();
        assert!(step > FAST_STEP && (window / step - MAX_STEPS).abs() < 1e-6);
        let (window, step) = fast_window(false, 150e-9, 0.0, None).unwrap();
        assert!((window - 620e-9).abs() < 1e-18 && (step - 31e-12).abs() < 1e-18);
        assert!(fast_window(false, f64::NAN, 0.0, None).is_err());
        // SLOW = 1: 300 ns and four Elmore delays, at the step that 20000 steps allow
        let (window, step) = fast_window(true, 2e-9, 0.0, None).unwrap();
        assert!((window - 308e-9).abs() < 1e-18 && (step - 20e-12).abs() < 1e-18);
        let (window, step) = fast_window(true, 30e-9, 0.0, None).unwrap();
        assert!((window - 420e-9).abs() < 1e-18 && (step - 21e-12).abs() < 1e-18);
    }

    #[test]
    fn resistive_edge_steps_follow_its_least_elmore_delay() {
        // 37.5 ns from 2.5 kohm: steps of 750 ps over the window of 150 ns
        let (window, step) = fast_window(false, 150e-9, 0.0, Some(37.5e-9)).unwrap();
        assert!((window - 620e-9).abs() < 1e-18 && (step - 750e-12).abs() < 1e-18);
        // a short least delay keeps the strong edge's step
        assert_eq!(fast_window(false, 1e-9, 0.0, Some(0.5e-9)).unwrap().1, FAST_STEP);
        assert!(fast_window(false, 1e-9, 0.0, Some(-1e-9)).is_err());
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
