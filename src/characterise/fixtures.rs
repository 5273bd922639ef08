// ---------------------------------------------------------------------------
// fixtures.rs : extra waveform fixtures kept apart from playback nets
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use crate::playback::nets::{Kind, Net, NetsFile};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Least ratio of R_fixture to a net's resistance, either way up
pub const R_RATIO: f64 = 2.0;

/// Least distance of V_fixture from a net's level, as a share of Vio
pub const V_SHARE_MARGIN: f64 = 0.25;

// ---------------------------------------------------------------------------
// Fixtures
// ---------------------------------------------------------------------------

/// R_fixture in ohm and V_fixture as a share of Vio
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Fixture {
    pub r_fixture: f64,
    pub v_share:   f64,
}

fn check_fixture(number: usize, fixture: &Fixture) -> Result<()> {
    if !fixture.r_fixture.is_finite() || fixture.r_fixture <= 0.0 {
        bail!("fixture {number}: R_fixture {} ohm must be positive and finite", fixture.r_fixture);
    }
    if !(0.0..=1.0).contains(&fixture.v_share) {
        bail!("fixture {number}: V_fixture share {} of Vio must lie between 0 and 1", fixture.v_share);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Resistive equivalents of the nets
// ---------------------------------------------------------------------------

/// Resistance and level share a net shows the die; a line or RC net sits at
/// the edge's start level, 0 for a rising edge and Vio for a falling one, and
/// a terminated line also at its termination's level, both as the line and
/// as the termination behind the series resistor
fn equivalents(net: &Net) -> Result<Vec<(f64, f64)>> {
    let pairs = match &net.kind {
        Kind::Termination { r, v_share, series_r, .. } => vec![(series_r + r, *v_share)],
        Kind::LosslessLine { series_r, z0, term_r: Some(r), term_v_share: Some(share), .. } => {
            vec![(series_r + z0, 0.0), (series_r + z0, 1.0), (series_r + z0, *share), (series_r + r, *share)]
        }
        Kind::Line { series_r, z0, .. } | Kind::LosslessLine { series_r, z0, .. } => vec![(series_r + z0, 0.0), (series_r + z0, 1.0)],
        Kind::Rc { r, .. } => vec![(*r, 0.0), (*r, 1.0)],
        Kind::Capacitor { .. } => Vec::new(),
    };
    let garbled = |(resistance, level): &&(f64, f64)| !resistance.is_finite() || *resistance <= 0.0 || !level.is_finite();
    if let Some((resistance, level)) = pairs.iter().find(garbled) {
        bail!("net {}: {resistance} ohm at {level} Vio at the die, the resistance must be positive and both finite", net.name);
    }
    Ok(pairs)
}

// ---------------------------------------------------------------------------
// Rule
// ---------------------------------------------------------------------------

/// Every fixture after the ground and Vio pair must stay a factor R_RATIO in
/// R or V_SHARE_MARGIN of Vio in V away from every net, so that no playback
/// net is a seen load.
pub fn check(fixtures: &[Fixture], nets: &NetsFile) -> Result<()> {
    for (index, fixture) in fixtures.iter().enumerate() {
        check_fixture(index + 1, fixture)?;
    }
    match fixtures {
        [ground, vio, ..] if ground.v_share == 0.0 && vio.v_share == 1.0 => {}
        _ => bail!("the fixtures must open with the ground fixture (share 0 of Vio) and the Vio fixture (share 1)"),
    }
    for (index, fixture) in fixtures.iter().enumerate().skip(2) {
        for net in &nets.nets {
            for (resistance, level) in equivalents(net)? {
                let ratio = (fixture.r_fixture / resistance).max(resistance / fixture.r_fixture);
                let difference = (fixture.v_share - level).abs();
                if ratio < R_RATIO && difference < V_SHARE_MARGIN {
                    bail!(
                        "fixture {} ({} ohm at {} Vio) is a seen load of net {} ({resistance} ohm at {level} Vio): \
                         R ratio {ratio:.3} is below {R_RATIO} and V difference {difference:.3} Vio is below {V_SHARE_MARGIN} Vio",
                        index + 1,
                        fixture.r_fixture,
                        fixture.v_share,
                        net.name
                    );
                }
            }
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use std::path::Path;

    use super::*;
    use crate::playback::nets::{Sample, Source, Trace};

    const GROUND: Fixture = Fixture { r_fixture: 50.0, v_share: 0.0 };
    const VIO:    Fixture = Fixture { r_fixture: 50.0, v_share: 1.0 };

    fn nets(kinds: Vec<(&str, Kind)>) -> NetsFile {
        NetsFile {
            trace:  Trace { delay_per_m: 6e-9, r_per_m: 3.3, section_m: 0.005 },
            nets:   kinds.into_iter().map(|(name, kind)| Net { name: name.into(), kind }).collect(),
            source: Source { r: 50.0, net: "line".into() },
            ci:     Sample { output: Vec::new(), input: Vec::new() },
        }
    }

    fn mid_term() -> NetsFile {
        nets(vec![("mid_term", Kind::Termination { r: 50.0, v_share: 0.5, series_r: 0.0, receiver_c: 0.0 })])
    }

    fn with_extra(r_fixture: f64, v_share: f64) -> [Fixture; 3] {
        [GROUND, VIO, Fixture { r_fixture, v_share }]
    }

    #[test]
    fn fixture_near_a_termination_refused() {
        let message = format!("{:#}", check(&with_extra(60.0, 0.45), &mid_term()).unwrap_err());
        for part in ["fixture 3", "mid_term", "R ratio 1.200", "V difference 0.050 Vio"] {
            assert!(message.contains(part), "{part}: {message}");
        }
    }

    #[test]
    fn margins_just_inside_and_just_outside() {
        for (fixture, refused) in [
            (with_extra(50.0 * 1.99, 0.5), true),
            (with_extra(50.0 * 2.01, 0.5), false),
            (with_extra(50.0 / 1.99, 0.5), true),
            (with_extra(50.0 / 2.01, 0.5), false),
            (with_extra(50.0, 0.5 - 0.249), true),
            (with_extra(50.0, 0.5 - 0.251), false),
            (with_extra(50.0, 0.5 + 0.249), true),
            (with_extra(50.0, 0.5 + 0.251), false),
        ] {
            assert_eq!(check(&fixture, &mid_term()).is_err(), refused, "{:?}", fixture[2]);
        }
    }

    #[test]
    fn line_conflicts_near_either_start_level() {
        // 33 + 50 ohm at the die
        let file = nets(vec![("line", Kind::Line { series_r: 33.0, length_m: 0.1, z0: 50.0, receiver_c: 5e-12 })]);
        for v_share in [0.1, 0.9] {
            let message = format!("{:#}", check(&with_extra(100.0, v_share), &file).unwrap_err());
            assert!(message.contains("net line (83 ohm"), "{message}");
        }
        assert!(check(&with_extra(100.0, 0.5), &file).is_ok());
        assert!(check(&with_extra(30.0, 0.1), &file).is_ok());
    }

    #[test]
    fn series_termination_and_lossless_line_pairs() {
        // 1 + 150 ohm to ground, 33 + 50 ohm at either start level
        let term = Net { name: "term".into(), kind: Kind::Termination { r: 150.0, v_share: 0.0, series_r: 1.0, receiver_c: 1e-12 } };
        assert_eq!(equivalents(&term).unwrap(), [(151.0, 0.0)]);
        let line = Net { name: "line".into(), kind: Kind::LosslessLine { series_r: 33.0, z0: 50.0, delay: 0.9e-9, receiver_c: 4e-12, term_r: None, term_v_share: None } };
        assert_eq!(equivalents(&line).unwrap(), [(83.0, 0.0), (83.0, 1.0)]);

        let file = nets(vec![("line", line.kind)]);
        for v_share in [0.1, 0.9] {
            let message = format!("{:#}", check(&with_extra(100.0, v_share), &file).unwrap_err());
            assert!(message.contains("net line (83 ohm"), "{message}");
        }
        assert!(check(&with_extra(100.0, 0.5), &file).is_ok());
    }

    #[test]
    fn terminated_line_pairs() {
        // 50 ohm line into 50 ohm to Vio/2: the line at both start levels
        // and at Vio/2, and the termination at Vio/2
        let line = Net {
            name: "vtt".into(),
            kind: Kind::LosslessLine { series_r: 10.0, z0: 50.0, delay: 0.7e-9, receiver_c: 2e-12, term_r: Some(40.0), term_v_share: Some(0.5) },
        };
        assert_eq!(equivalents(&line).unwrap(), [(60.0, 0.0), (60.0, 1.0), (60.0, 0.5), (50.0, 0.5)]);
        let file = nets(vec![("vtt", line.kind)]);

        // 100 ohm is a factor 1.667 from the line at Vio/2, 2 from the
        // termination; 121 ohm lies past both
        let message = format!("{:#}", check(&with_extra(100.0, 0.5), &file).unwrap_err());
        assert!(message.contains("net vtt (60 ohm at 0.5 Vio)"), "{message}");
        assert!(check(&with_extra(121.0, 0.5), &file).is_ok());
        assert!(check(&with_extra(119.0, 0.5), &file).is_err());
    }

    #[test]
    fn margins_of_151_ohm_to_ground() {
        // 151 * 2 = 302 ohm and 151 / 2 = 75.5 ohm
        let file = nets(vec![("term", Kind::Termination { r: 150.0, v_share: 0.0, series_r: 1.0, receiver_c: 1e-12 })]);
        for (r_fixture, refused) in [(300.0, true), (303.0, false), (76.0, true), (75.0, false)] {
            assert_eq!(check(&with_extra(r_fixture, 0.0), &file).is_err(), refused, "{r_fixture} ohm");
        }

        // 300 / 151 = 1.987
        let message = format!("{:#}", check(&with_extra(300.0, 0.0), &file).unwrap_err());
        for part in ["net term (151 ohm at 0 Vio)", "R ratio 1.987", "V difference 0.000 Vio"] {
            assert!(message.contains(part), "{part}: {message}");
        }
    }

    #[test]
    fn rc_conflicts_near_either_start_level() {
        let file = nets(vec![("rc", Kind::Rc { r: 1000.0, c: 20e-12, sections: 20, receiver_c: 2e-12 })]);
        assert!(check(&with_extra(800.0, 0.0), &file).is_err());
        assert!(check(&with_extra(800.0, 1.0), &file).is_err());
        assert!(check(&with_extra(800.0, 0.5), &file).is_ok());
    }

    #[test]
    fn capacitor_never_conflicts() {
        let file = nets(vec![("cap", Kind::Capacitor { c: 10e-12 })]);
        for fixture in [with_extra(50.0, 0.0), with_extra(1e-3, 0.5), with_extra(1e6, 1.0)] {
            assert!(check(&fixture, &file).is_ok());
        }
    }

    #[test]
    fn ground_and_vio_pair_exempt() {
        // 50 ohm at 0 and at Vio lie within both margins of a 83 ohm line
        let file = nets(vec![("line", Kind::Line { series_r: 33.0, length_m: 0.1, z0: 50.0, receiver_c: 5e-12 })]);
        assert!(check(&[GROUND, VIO], &file).is_ok());
        assert!(check(&[GROUND, VIO, GROUND], &file).is_err());
    }

    #[test]
    fn garbled_input_fails() {
        let file = mid_term();
        for (r_fixture, v_share) in [(0.0, 0.0), (-20.0, 0.5), (f64::NAN, 0.5), (f64::INFINITY, 0.5), (20.0, f64::NAN), (20.0, -0.01), (20.0, 1.01)] {
            assert!(check(&with_extra(r_fixture, v_share), &file).is_err(), "{r_fixture} ohm at {v_share}");
        }
        assert!(check(&[GROUND], &file).is_err());
        assert!(check(&[VIO, GROUND, with_extra(20.0, 0.5)[2]], &file).is_err());
        let bad_net = nets(vec![("bad", Kind::Termination { r: f64::NAN, v_share: 0.5, series_r: 0.0, receiver_c: 0.0 })]);
        assert!(check(&with_extra(20.0, 0.5), &bad_net).is_err());
    }

    #[test]
    fn real_nets_pass_17_and_120_ohm_and_refuse_50_ohm() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let file = NetsFile::read(&root.join("config/nets.toml")).unwrap();
        let extra = [Fixture { r_fixture: 17.0, v_share: 0.5 }, Fixture { r_fixture: 120.0, v_share: 0.5 }];
        assert!(check(&[GROUND, VIO, extra[0], extra[1]], &file).is_ok());
        assert!(check(&[GROUND, VIO, extra[1], extra[0]], &file).is_ok());
        let message = format!("{:#}", check(&with_extra(50.0, 0.45), &file).unwrap_err());
        assert!(message.contains("mid_term"), "{message}");
    }
}
