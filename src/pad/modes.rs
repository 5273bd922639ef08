// ---------------------------------------------------------------------------
// modes.rs : drive modes of the GPIO pad
// ---------------------------------------------------------------------------

use anyhow::{Result, anyhow};

use crate::ibis::model::ModelType;
use crate::spice::session::Point;

/// How one side of the output stage drives the pad in a mode.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Drive {
    Strong,
    Resistive,
    Off,
}

/// One drive mode: DM[2:0], SLOW, the drive of each side and the IBIS
/// model it becomes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Mode {
    pub name: &'static str,
    pub dm: [bool; 3],
    pub slow: bool,
    pub pulldown: Drive,
    pub pullup: Drive,
    pub model_type: ModelType,
}

impl Mode {
    /// True when either side drives through the weak legs.
    pub fn resistive(&self) -> bool {
        self.pulldown == Drive::Resistive || self.pullup == Drive::Resistive
    }

    /// Whether the weak legs drive the rising and the falling edge: the
    /// pull-up turns on in the first, the pull-down in the second.
    pub fn resistive_edges(&self) -> (bool, bool) {
        (self.pullup == Drive::Resistive, self.pulldown == Drive::Resistive)
    }
}

const fn mode(name: &'static str, dm: [bool; 3], slow: bool, sides: (Drive, Drive), model_type: ModelType) -> Mode {
    Mode { name, dm, slow, pulldown: sides.0, pullup: sides.1, model_type }
}

use Drive::{Off, Resistive, Strong};

// DM written as DM[2], DM[1], DM[0]; sides as (drive 0, drive 1)
pub const MODES: [Mode; 13] = [
    mode("gpio_strong",           [true, true, false],   false, (Strong, Strong),       ModelType::Io),
    mode("gpio_strong_slow",      [true, true, false],   true,  (Strong, Strong),       ModelType::Io),
    mode("gpio_weak",             [true, true, true],    false, (Resistive, Resistive), ModelType::Io),
    mode("gpio_weak_slow",        [true, true, true],    true,  (Resistive, Resistive), ModelType::Io),
    mode("gpio_pullup",           [false, true, false],  false, (Strong, Resistive),    ModelType::Io),
    mode("gpio_pullup_slow",      [false, true, false],  true,  (Strong, Resistive),    ModelType::Io),
    mode("gpio_pulldown",         [false, true, true],   false, (Resistive, Strong),    ModelType::Io),
    mode("gpio_pulldown_slow",    [false, true, true],   true,  (Resistive, Strong),    ModelType::Io),
    mode("gpio_open_drain",       [true, false, false],  false, (Strong, Off),          ModelType::IoOpenDrain),
    mode("gpio_open_drain_slow",  [true, false, false],  true,  (Strong, Off),          ModelType::IoOpenDrain),
    mode("gpio_open_source",      [true, false, true],   false, (Off, Strong),          ModelType::IoOpenSource),
    mode("gpio_open_source_slow", [true, false, true],   true,  (Off, Strong),          ModelType::IoOpenSource),
    mode("gpio_input",            [false, false, true],  false, (Off, Off),             ModelType::Input),
];

pub fn find(name: &str) -> Result<Mode> {
    MODES
        .iter()
        .copied()
        .find(|m| m.name == name)
        .ok_or_else(|| anyhow!("drive mode {name} is not one of the pad's modes"))
}

/// The alters that set DM, SLOW, OE_N and OUT.
pub fn alters(mode: &Mode, vcore: f64, oe_n: bool, out: bool) -> Vec<String> {
    let level = |on: bool| if on { vcore } else { 0.0 };
    vec![
        format!("alter vdm2 dc={}", level(mode.dm[0])),
        format!("alter vdm1 dc={}", level(mode.dm[1])),
        format!("alter vdm0 dc={}", level(mode.dm[2])),
        format!("alter vslow dc={}", level(mode.slow)),
        format!("alter voen dc={}", level(oe_n)),
        format!("alter vout dc={}", level(out)),
    ]
}

/// The driver low, driver high and driver-off sweeps of one mode, each
/// labelled MODE/STATE and saving the pad source current.
pub fn state_sweeps(mode: &Mode, vcore: f64, analysis: &str) -> Vec<Point> {
    [("low", false, false), ("high", false, true), ("off", true, false)]
        .into_iter()
        .map(|(state, oe_n, out)| Point {
            label: format!("{}/{state}", mode.name),
            alters: alters(mode, vcore, oe_n, out),
            saves: vec!["vpad#branch".into()],
            analysis: analysis.to_string(),
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn strong_mode_sets_dm_110() {
        let m = find("gpio_strong").unwrap();
        let a = alters(&m, 1.8, false, true);
        assert_eq!(a[0], "alter vdm2 dc=1.8");
        assert_eq!(a[1], "alter vdm1 dc=1.8");
        assert_eq!(a[2], "alter vdm0 dc=0");
        assert_eq!(a[3], "alter vslow dc=0");
        assert_eq!(a[4], "alter voen dc=0");
        assert_eq!(a[5], "alter vout dc=1.8");
    }

    #[test]
    fn state_sweeps_set_oe_n_and_out() {
        let m = find("gpio_strong").unwrap();
        let points = state_sweeps(&m, 1.8, "dc vpad 0 1 0.1");
        assert_eq!(points[0].label, "gpio_strong/low");
        assert_eq!(&points[0].alters[4..], ["alter voen dc=0", "alter vout dc=0"]);
        assert_eq!(&points[1].alters[4..], ["alter voen dc=0", "alter vout dc=1.8"]);
        assert_eq!(&points[2].alters[4..], ["alter voen dc=1.8", "alter vout dc=0"]);
    }

    #[test]
    fn sides_follow_the_mode_table() {
        let pullup = find("gpio_pullup").unwrap();
        assert_eq!((pullup.pulldown, pullup.pullup), (Drive::Strong, Drive::Resistive));
        let pulldown = find("gpio_pulldown_slow").unwrap();
        assert_eq!((pulldown.pulldown, pulldown.pullup, pulldown.slow), (Drive::Resistive, Drive::Strong, true));
        assert!(find("gpio_weak").unwrap().resistive());
        assert!(!find("gpio_strong_slow").unwrap().resistive());
        assert!(!find("gpio_input").unwrap().resistive());
        assert_eq!(pullup.resistive_edges(), (true, false));
        assert_eq!(pulldown.resistive_edges(), (false, true));
    }

    #[test]
    fn unknown_mode_fails() {
        assert!(find("gpio_turbo").is_err());
    }
}
