// ---------------------------------------------------------------------------
// transient_count.rs : time-point count of a session's transients
// ---------------------------------------------------------------------------

use oblique_trace::spice::count::{self, Halted};
use oblique_trace::spice::session::{Point, Session};

const DECK: &str = include_str!("cases/count/rc_pulse.sp");

fn rc() -> Point {
    Point {
        label: "rc".into(),
        alters: vec!["alter v1 dc=1".into(), "alter @v2[pulse] = [ 0 0 0 1p 1p 9p 1 ]".into()],
        saves: vec!["v(b)".into()],
        analysis: "tran 1n 2u".into(),
    }
}

/// A pulse train of 20 ps period puts four breakpoints in every period, so
/// ngspice steps at a few ps, far below the step limit of 1 ns.
fn stiff() -> Point {
    Point {
        label: "stiff".into(),
        alters: vec!["alter v1 dc=1".into(), "alter @v2[pulse] = [ 0 1 0 1p 1p 9p 20p ]".into()],
        saves: vec!["v(d)".into()],
        analysis: "tran 1n 2u".into(),
    }
}

// one libngspice instance a process, so one test holds every case
#[test]
fn transients_end_by_their_count() {
    let mut session = Session::start().unwrap();
    session.load(DECK).unwrap();

    // within its limit of ten times 2000 nominal steps
    let first = session.run(&rc()).unwrap();
    let (count, limit) = session.last_count().unwrap();
    assert_eq!(limit, 20000);
    let time = first.real("time").unwrap();
    assert_eq!(count, time.len());
    assert!(count > 2000 && count < 20000, "{count}");
    assert!((time[time.len() - 1] - 2e-6).abs() < 1e-15);

    // a limit equal to the count passes, one less halts at the last point
    let mut limit = count::limit(&rc().analysis).unwrap().unwrap();
    limit.points = count;
    assert_eq!(session.run_within(&rc(), Some(limit)).unwrap(), first);
    limit.points = count - 1;
    let error = session.run_within(&rc(), Some(limit)).err().expect("a run one point past its limit ended");
    let halted = error.downcast_ref::<Halted>().unwrap_or_else(|| panic!("{error:#}"));
    assert_eq!((halted.count, halted.limit, halted.label.as_str()), (count, count - 1, "rc"));

    // the stiff run is halted past 20000 points, long before its end
    let error = session.run(&stiff()).err().expect("the stiff run ended within its limit");
    let halted = error.downcast_ref::<Halted>().unwrap_or_else(|| panic!("{error:#}"));
    assert_eq!(halted.limit, 20000);
    assert!(halted.count > 20000 && halted.time > 0.0 && halted.time < 1e-6, "{halted:?}");
    let line = error.to_string();
    assert!(line.contains("run stiff halted by its count") && line.contains("limit of 20000"), "{line}");

    // the next run of the session starts afresh and gives the same vectors
    assert_eq!(session.run(&rc()).unwrap(), first);
    assert_eq!(session.last_count(), Some((count, 20000)));

    // an analysis other than a transient has no count
    let op = Point { label: "op".into(), alters: vec![], saves: vec!["v(b)".into()], analysis: "op".into() };
    session.run(&op).unwrap();
    assert_eq!(session.last_count(), None);

    // a garbled transient fails before it runs
    let garbled = Point { analysis: "tran 1n x".into(), ..rc() };
    assert!(session.run(&garbled).is_err());
}
