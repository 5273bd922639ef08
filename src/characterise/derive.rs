// ---------------------------------------------------------------------------
// derive.rs : derived stage tables from runs of the whole driver
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, anyhow, bail};

// ---------------------------------------------------------------------------
// Method constants
// ---------------------------------------------------------------------------

/// Share of the edge's largest conditioning figure below which a row takes
/// its neighbours' coefficients
pub const PATCH_SHARE: f64 = 1e-3;

/// A^2: an edge whose largest figure lies below this cannot be solved
pub const FIGURE_FLOOR: f64 = 1e-12;

/// Integration step of a stage's response; samples are kept every
/// `DENSE_STRIDE` steps up to `DENSE_SPAN`, as the 20 ps step of the fast
/// runs, and every `LATE_STRIDE` steps after it
pub const RESPONSE_STEP: f64 = 1e-12;
pub const DENSE_SPAN: f64 = 25e-9;
pub const DENSE_STRIDE: usize = 10;
pub const LATE_STRIDE: usize = 200;

// ---------------------------------------------------------------------------
// Tables
// ---------------------------------------------------------------------------

/// A table checked once and looked up by bisection, with no extrapolation.
#[derive(Debug, Clone)]
pub struct Lookup {
    points: Vec<(f64, f64)>,
    what: String,
}

impl Lookup {
    pub fn new(points: &[(f64, f64)], what: &str) -> Result<Lookup> {
        if points.len() < 2 {
            bail!("{what} has {} points, needs at least 2", points.len());
        }
        if let Some(k) = points.iter().position(|(x, y)| !x.is_finite() || !y.is_finite()) {
            bail!("{what} point {k} is not finite");
        }
        if let Some(k) = points.windows(2).position(|p| p[1].0 <= p[0].0) {
            bail!("{what} is not increasing at point {}", k + 1);
        }
        Ok(Lookup { points: points.to_vec(), what: what.to_string() })
    }

    pub fn at(&self, x: f64) -> Result<f64> {
        let (first, last) = (self.points[0].0, self.points[self.points.len() - 1].0);
        if !(x >= first && x <= last) {
            bail!("{} has no value at {x}: it spans {first}..{last}", self.what);
        }
        let upper = self.points.partition_point(|(abscissa, _)| *abscissa < x).clamp(1, self.points.len() - 1);
        let (x1, y1) = self.points[upper - 1];
        let (x2, y2) = self.points[upper];
        Ok(y1 + (y2 - y1) * (x - x1) / (x2 - x1))
    }

    /// The points of the table, in order
    pub fn points(&self) -> &[(f64, f64)] {
        &self.points
    }

    /// The value at `x`, held at the first or last point beyond the ends
    pub fn held(&self, x: f64) -> f64 {
        let (first, last) = (self.points[0], self.points[self.points.len() - 1]);
        if x <= first.0 {
            return first.1;
        }
        if x >= last.0 {
            return last.1;
        }
        self.at(x).unwrap_or(last.1)
    }
}

/// What a stage is placed against once: C_comp and the clamp tables.
pub struct Pad {
    pub vio: f64,
    pub c_comp: f64,
    pub gnd_clamp: Lookup,
    pub power_clamp: Lookup,
}

impl Pad {
    fn clamps(&self, v: f64) -> Result<f64> {
        Ok(self.gnd_clamp.at(v)? + self.power_clamp.at(self.vio - v)?)
    }
}

/// The driver tables of one stage, currents positive into the component;
/// [Pullup] against Vio minus the pad voltage.
pub struct Stage {
    pub pullup: Option<Lookup>,
    pub pulldown: Option<Lookup>,
}

impl Stage {
    fn sides(&self, pad: &Pad, v: f64) -> Result<(f64, f64)> {
        let up = match &self.pullup {
            Some(table) => table.at(pad.vio - v)?,
            None => 0.0,
        };
        let down = match &self.pulldown {
            Some(table) => table.at(v)?,
            None => 0.0,
        };
        Ok((up, down))
    }
}

/// Switching coefficients of one stage against time; a missing side is 0.
#[derive(Debug, Clone)]
pub struct Switching {
    pub ku: Lookup,
    pub kd: Lookup,
    pub patched_rows: usize,
}

impl Switching {
    fn current(&self, stage: &Stage, pad: &Pad, t: f64, v: f64) -> Result<f64> {
        let (up, down) = stage.sides(pad, v)?;
        Ok(self.ku.held(t) * up + self.kd.held(t) * down)
    }
}

// ---------------------------------------------------------------------------
// Solution
// ---------------------------------------------------------------------------

/// One run of the whole driver on the shared time column; `weight`
/// multiplies the run's weight in both passes of the fit.
pub struct Run<'a> {
    pub r_fixture: f64,
    pub v_fixture: f64,
    pub pad: &'a [f64],
    pub weight: f64,
}

/// Values a solved coefficient may take.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Range {
    /// any value: the exact solve of two runs for two coefficients
    Free,
    /// zero or more: a side that is switched on never drives against its
    /// own table, so a least-squares row that asks for a negative
    /// coefficient takes the best row with that coefficient at zero
    NonNegative,
}

/// The coefficients of `unknown` from runs of the whole driver on one time
/// column, with the current of every `known` stage at its own coefficients
/// taken off each fixture's current: least squares over the runs at the
/// middle of each interval and at both ends, within `range`, weighted first
/// by R_fixture squared and then by the square of 1 / (1 / R_fixture + dI/dV)
/// of the model at the first pass's coefficients, each times the run's own
/// weight.
pub fn solve(time: &[f64], runs: &[Run], pad: &Pad, unknown: &Stage, known: &[(&Stage, &Switching)], range: Range) -> Result<Switching> {
    if time.len() < 2 || time.windows(2).any(|p| !(p[1] > p[0])) {
        bail!("the time column has {} rows or does not increase", time.len());
    }
    let (up_side, down_side) = (unknown.pullup.is_some(), unknown.pulldown.is_some());
    let unknowns = up_side as usize + down_side as usize;
    if unknowns == 0 {
        bail!("the stage to solve has no driver table");
    }
    if runs.len() < unknowns {
        bail!("{} runs for {unknowns} coefficients", runs.len());
    }
    for (k, run) in runs.iter().enumerate() {
        if run.pad.len() != time.len() || run.pad.iter().any(|v| !v.is_finite()) {
            bail!("run {} has {} finite voltages for {} times", k + 1, run.pad.len(), time.len());
        }
        if !(run.r_fixture > 0.0 && run.r_fixture.is_finite()) {
            bail!("run {} has R_fixture {}", k + 1, run.r_fixture);
        }
        if !(run.weight > 0.0 && run.weight.is_finite()) {
            bail!("run {} has weight {}, which must be positive and finite", k + 1, run.weight);
        }
    }

    // solving points: both ends and the middle of every interval
    let mut points: Vec<(f64, Vec<(f64, f64)>)> = Vec::new();
    let at_point = |index: usize, middle: bool| -> Vec<(f64, f64)> {
        runs.iter()
            .map(|run| {
                let (lo, hi) = if index + 1 < time.len() { (index, index + 1) } else { (index - 1, index) };
                let slope = (run.pad[hi] - run.pad[lo]) / (time[hi] - time[lo]);
                let voltage = if middle { 0.5 * (run.pad[index] + run.pad[index + 1]) } else { run.pad[index] };
                (voltage, slope)
            })
            .collect()
    };
    points.push((time[0], at_point(0, false)));
    for index in 0..time.len() - 1 {
        points.push((0.5 * (time[index] + time[index + 1]), at_point(index, true)));
    }
    points.push((time[time.len() - 1], at_point(time.len() - 1, false)));

    // rows of the normal equations
    let mut solved: Vec<Option<(f64, f64)>> = Vec::with_capacity(points.len());
    let mut figures = Vec::with_capacity(points.len());
    for (t, states) in &points {
        let mut rows = Vec::with_capacity(runs.len());
        for (run, &(v, slope)) in runs.iter().zip(states) {
            let (up, down) = unknown.sides(pad, v).with_context(|| format!("at {t:e} s"))?;
            let mut rest = (run.v_fixture - v) / run.r_fixture - pad.clamps(v)? - pad.c_comp * slope;
            for (stage, switching) in known {
                rest -= switching.current(stage, pad, *t, v)?;
            }
            rows.push((up, down, rest, run.r_fixture * run.r_fixture * run.weight));
        }
        let figure = if unknowns == 2 {
            let mut sum = 0.0;
            for i in 0..rows.len() {
                for j in i + 1..rows.len() {
                    sum += (rows[i].0 * rows[j].1 - rows[j].0 * rows[i].1).powi(2);
                }
            }
            sum.sqrt()
        } else {
            rows.iter().map(|r| if up_side { r.0 * r.0 } else { r.1 * r.1 }).sum()
        };
        figures.push(figure);

        // first pass by R_fixture, then by the pad voltage that each run's
        // current error moves through the fixture and the model's own slope
        let first = Normal::of(&rows).coefficients(unknowns, up_side, range);
        for (row, (run, &(v, _))) in rows.iter_mut().zip(runs.iter().zip(states)) {
            let slope = model_slope(pad, unknown, first, known, *t, v)?.max(0.0);
            row.3 = (1.0 / (1.0 / run.r_fixture + slope)).powi(2) * run.weight;
        }
        solved.push(Some(Normal::of(&rows).coefficients(unknowns, up_side, range)));
    }
    let largest = figures.iter().copied().fold(0.0, f64::max);
    if !largest.is_finite() || largest < FIGURE_FLOOR {
        bail!("the largest conditioning figure {largest:e} A^2 lies below {FIGURE_FLOOR:e} A^2: the runs cannot separate the coefficients");
    }
    let mut patched_rows = 0;
    for (value, figure) in solved.iter_mut().zip(&figures) {
        if *figure < PATCH_SHARE * largest || value.is_some_and(|(u, d)| !u.is_finite() || !d.is_finite()) {
            *value = None;
            patched_rows += 1;
        }
    }
    let times: Vec<f64> = points.iter().map(|p| p.0).collect();
    let patched = patch(&times, &solved);
    let ku: Vec<(f64, f64)> = times.iter().zip(&patched).map(|(t, k)| (*t, k.0)).collect();
    let kd: Vec<(f64, f64)> = times.iter().zip(&patched).map(|(t, k)| (*t, k.1)).collect();
    Ok(Switching { ku: Lookup::new(&ku, "Ku")?, kd: Lookup::new(&kd, "Kd")?, patched_rows })
}

/// Weighted normal equations of one row: M = [[m00, m01], [m01, m11]] and
/// c, for the residual sum S(ku, kd) = const - 2 c.k + k.M.k.
struct Normal {
    m00: f64,
    m01: f64,
    m11: f64,
    c0: f64,
    c1: f64,
}

impl Normal {
    /// Sums of the rows (up, down, rest, weight).
    fn of(rows: &[(f64, f64, f64, f64)]) -> Normal {
        let mut normal = Normal { m00: 0.0, m01: 0.0, m11: 0.0, c0: 0.0, c1: 0.0 };
        for &(up, down, rest, weight) in rows {
            normal.m00 += weight * up * up;
            normal.m01 += weight * up * down;
            normal.m11 += weight * down * down;
            normal.c0 += weight * up * rest;
            normal.c1 += weight * down * rest;
        }
        normal
    }

    /// The coefficients of a stage with `unknowns` sides.
    fn coefficients(&self, unknowns: usize, up_side: bool, range: Range) -> (f64, f64) {
        if unknowns == 2 {
            self.pair(range)
        } else if up_side {
            (self.single(true, range), 0.0)
        } else {
            (0.0, self.single(false, range))
        }
    }

    /// The residual sum less its constant.
    fn residual(&self, ku: f64, kd: f64) -> f64 {
        self.m00 * ku * ku + 2.0 * self.m01 * ku * kd + self.m11 * kd * kd - 2.0 * (self.c0 * ku + self.c1 * kd)
    }

    /// One coefficient alone, the other side absent.
    fn single(&self, up: bool, range: Range) -> f64 {
        let value = if up { self.c0 / self.m00 } else { self.c1 / self.m11 };
        match range {
            Range::Free => value,
            Range::NonNegative => value.max(0.0),
        }
    }

    /// Both coefficients; within `NonNegative` the least residual of the
    /// free solution, each coefficient alone with the other at zero, and
    /// both at zero, among those that hold the range.
    fn pair(&self, range: Range) -> (f64, f64) {
        let det = self.m00 * self.m11 - self.m01 * self.m01;
        let free = ((self.c0 * self.m11 - self.c1 * self.m01) / det, (self.m00 * self.c1 - self.m01 * self.c0) / det);
        if range == Range::Free || (free.0 >= 0.0 && free.1 >= 0.0) || !free.0.is_finite() || !free.1.is_finite() {
            return free;
        }
        let candidates = [(self.single(true, range), 0.0), (0.0, self.single(false, range)), (0.0, 0.0)];
        candidates
            .into_iter()
            .filter(|(ku, kd)| ku.is_finite() && kd.is_finite())
            .min_by(|a, b| self.residual(a.0, a.1).total_cmp(&self.residual(b.0, b.1)))
            .unwrap_or((0.0, 0.0))
    }
}

/// Step of the central difference of the model's slope
pub const SLOPE_STEP: f64 = 5e-3;

/// dI/dV of the model's current into the pad at `v`: the clamps, every known
/// stage at its coefficients and the unknown stage at `coefficients`.
fn model_slope(pad: &Pad, unknown: &Stage, coefficients: (f64, f64), known: &[(&Stage, &Switching)], t: f64, v: f64) -> Result<f64> {
    let current = |v: f64| -> Result<f64> {
        let (up, down) = unknown.sides(pad, v)?;
        let mut total = pad.clamps(v)? + coefficients.0 * up + coefficients.1 * down;
        for (stage, switching) in known {
            total += switching.current(stage, pad, t, v)?;
        }
        Ok(total)
    };
    Ok((current(v + SLOPE_STEP)? - current(v - SLOPE_STEP)?) / (2.0 * SLOPE_STEP))
}

/// Linear in time between solved rows, held beyond the first and last.
fn patch(time: &[f64], solved: &[Option<(f64, f64)>]) -> Vec<(f64, f64)> {
    let known: Vec<(usize, (f64, f64))> = solved.iter().enumerate().filter_map(|(k, v)| v.map(|v| (k, v))).collect();
    (0..solved.len())
        .map(|row| {
            if let Some(value) = solved[row] {
                return value;
            }
            let after = known.partition_point(|(k, _)| *k < row);
            match (after.checked_sub(1).map(|k| known[k]), known.get(after).copied()) {
                (Some((left, low)), Some((right, high))) => {
                    let share = (time[row] - time[left]) / (time[right] - time[left]);
                    (low.0 + (high.0 - low.0) * share, low.1 + (high.1 - low.1) * share)
                }
                (Some((_, value)), None) | (None, Some((_, value))) => value,
                (None, None) => (0.0, 0.0),
            }
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Response
// ---------------------------------------------------------------------------

/// Current into the pad node from the fixture, less what the pad draws.
fn net_current(pad: &Pad, stage: &Stage, switching: &Switching, fixture: (f64, f64), t: f64, v: f64) -> Result<f64> {
    let (r_fixture, v_fixture) = fixture;
    Ok((v_fixture - v) / r_fixture - pad.clamps(v)? - switching.current(stage, pad, t, v)?)
}

/// The pad voltage of a stage alone into R_fixture to V_fixture at its
/// coefficients, from the DC level at time zero, by fourth-order
/// Runge-Kutta at `RESPONSE_STEP` up to `end`: time and voltage.
pub fn respond(pad: &Pad, stage: &Stage, switching: &Switching, fixture: (f64, f64), end: f64) -> Result<(Vec<f64>, Vec<f64>)> {
    if !(pad.c_comp > 0.0) {
        bail!("the response needs a positive C_comp, got {}", pad.c_comp);
    }
    if !(end > RESPONSE_STEP) || !end.is_finite() {
        bail!("the response window {end} s is shorter than one step");
    }

    // DC level at time zero by bisection; the net current falls as the pad rises
    let margin = 1e-6;
    let (mut low, mut high) = ((pad.vio - 7.2).max(-3.6) + margin, 7.2_f64.min(pad.vio + 3.6) - margin);
    let f = |v: f64| net_current(pad, stage, switching, fixture, 0.0, v);
    if !(f(low)? > 0.0 && f(high)? < 0.0) {
        bail!("the stage has no DC level into {} ohm to {} V within its tables", fixture.0, fixture.1);
    }
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if f(middle)? > 0.0 {
            low = middle;
        } else {
            high = middle;
        }
    }
    let mut v = 0.5 * (low + high);

    let h = RESPONSE_STEP;
    let steps = (end / h).ceil() as usize;
    let mut time = vec![0.0];
    let mut pad_voltage = vec![v];
    let slope = |t: f64, v: f64| -> Result<f64> { Ok(net_current(pad, stage, switching, fixture, t, v)? / pad.c_comp) };
    for step in 0..steps {
        let t = step as f64 * h;
        let k1 = slope(t, v)?;
        let k2 = slope(t + 0.5 * h, v + 0.5 * h * k1)?;
        let k3 = slope(t + 0.5 * h, v + 0.5 * h * k2)?;
        let k4 = slope(t + h, v + h * k3)?;
        v += h / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
        if !v.is_finite() {
            return Err(anyhow!("the response is not finite at {:e} s", t + h));
        }
        let next = t + h;
        let stride = if next <= DENSE_SPAN { DENSE_STRIDE } else { LATE_STRIDE };
        if (step + 1) % stride == 0 || step + 1 == steps {
            time.push(next);
            pad_voltage.push(v);
        }
    }
    Ok((time, pad_voltage))
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const VIO: f64 = 3.3;

    fn resistor(r: f64, sign: f64) -> Lookup {
        Lookup::new(&[(-3.6, sign * -3.6 / r), (7.2, sign * 7.2 / r)], "resistor").unwrap()
    }

    fn pad(c_comp: f64) -> Pad {
        let zero = Lookup::new(&[(-3.6, 0.0), (7.2, 0.0)], "clamp").unwrap();
        Pad { vio: VIO, c_comp, gnd_clamp: zero.clone(), power_clamp: zero }
    }

    /// A linear leg of resistance r to ground ([Pulldown], current into the
    /// pad V / r) and to Vio ([Pullup] against Vio - V: current into the pad
    /// -(Vio - V) / r).
    fn linear(r_down: f64, r_up: f64) -> Stage {
        Stage { pulldown: Some(resistor(r_down, 1.0)), pullup: Some(resistor(r_up, -1.0)) }
    }

    fn ramp(t1: f64, t2: f64, from: f64, to: f64) -> Lookup {
        Lookup::new(&[(0.0, from), (t1, from), (t2, to), (1.0, to)], "k").unwrap()
    }

    /// The DC pad voltage of two linear stages with coefficients into a fixture.
    fn dc(stages: &[(&Stage, f64, f64)], fixture: (f64, f64)) -> f64 {
        // conductances: pull-down to ground, pull-up to Vio, fixture to V_fixture
        let (mut g, mut i) = (1.0 / fixture.0, fixture.1 / fixture.0);
        for (stage, ku, kd) in stages {
            let gd = kd * stage.pulldown.as_ref().unwrap().at(1.0).unwrap();
            let gu = ku * -stage.pullup.as_ref().unwrap().at(1.0).unwrap();
            g += gd + gu;
            i += gu * VIO;
        }
        i / g
    }

    #[test]
    fn lookup_refuses_bad_tables_and_points_outside() {
        assert!(Lookup::new(&[(0.0, 1.0)], "t").is_err());
        assert!(Lookup::new(&[(0.0, 1.0), (0.0, 2.0)], "t").is_err());
        assert!(Lookup::new(&[(0.0, 1.0), (1.0, f64::NAN)], "t").is_err());
        let table = Lookup::new(&[(0.0, 1.0), (1.0, 3.0), (2.0, 2.0)], "t").unwrap();
        assert!((table.at(1.5).unwrap() - 2.5).abs() < 1e-12);
        assert!((table.at(2.0).unwrap() - 2.0).abs() < 1e-12);
        assert!(table.at(2.1).is_err());
        assert_eq!(table.held(-1.0), 1.0);
        assert_eq!(table.held(5.0), 2.0);
    }

    #[test]
    fn known_stage_is_taken_off_and_the_unknown_recovered_at_dc() {
        // stage a (400 and 300 ohm) known at ku 0.2, kd 0.7; stage b (60 and
        // 80 ohm) at ku 0.4, kd 0.9 to be found from three static fixtures
        let (a, b) = (linear(400.0, 300.0), linear(60.0, 80.0));
        let known = Switching { ku: ramp(0.1, 0.2, 0.2, 0.2), kd: ramp(0.1, 0.2, 0.7, 0.7), patched_rows: 0 };
        let fixtures = [(50.0, 0.0), (50.0, VIO), (100.0, VIO / 2.0)];
        let time: Vec<f64> = (0..5).map(|k| k as f64 * 1e-9).collect();
        let pads: Vec<Vec<f64>> = fixtures.iter().map(|&f| vec![dc(&[(&a, 0.2, 0.7), (&b, 0.4, 0.9)], f); time.len()]).collect();
        let runs: Vec<Run> = fixtures.iter().zip(&pads).map(|(f, p)| Run { r_fixture: f.0, v_fixture: f.1, pad: p, weight: 1.0 }).collect();
        let solved = solve(&time, &runs, &pad(1e-12), &b, &[(&a, &known)], Range::Free).unwrap();
        for t in [0.0, 1.5e-9, 4e-9] {
            assert!((solved.ku.at(t).unwrap() - 0.4).abs() < 1e-9, "{}", solved.ku.at(t).unwrap());
            assert!((solved.kd.at(t).unwrap() - 0.9).abs() < 1e-9, "{}", solved.kd.at(t).unwrap());
        }
        assert_eq!(solved.patched_rows, 0);

        // without the known stage the same runs give other coefficients
        let alone = solve(&time, &runs, &pad(1e-12), &b, &[], Range::Free).unwrap();
        assert!((alone.kd.at(0.0).unwrap() - 0.9).abs() > 0.05);
    }

    /// Static runs of stage `b` at (ku, kd) into three fixtures, solved
    /// within `range` at the first row.
    fn solved_at(ku: f64, kd: f64, range: Range) -> (f64, f64) {
        solved_weighted(ku, kd, range, [1.0; 3])
    }

    /// The same with each run's weight.
    fn solved_weighted(ku: f64, kd: f64, range: Range, weights: [f64; 3]) -> (f64, f64) {
        let b = linear(60.0, 80.0);
        let fixtures = [(50.0, 0.0), (50.0, VIO), (100.0, VIO / 2.0)];
        let time: Vec<f64> = (0..3).map(|k| k as f64 * 1e-9).collect();
        let pads: Vec<Vec<f64>> = fixtures.iter().map(|&f| vec![dc(&[(&b, ku, kd)], f); time.len()]).collect();
        let runs: Vec<Run> =
            fixtures.iter().zip(&pads).zip(weights).map(|((f, p), weight)| Run { r_fixture: f.0, v_fixture: f.1, pad: p, weight }).collect();
        let solved = solve(&time, &runs, &pad(1e-12), &b, &[], range).unwrap();
        (solved.ku.at(0.0).unwrap(), solved.kd.at(0.0).unwrap())
    }

    /// The one-coefficient fit of the same runs by hand: sum(w x r) / sum(w x^2)
    /// with x the side's table current and r the fixture's, first with
    /// w = R_fixture^2, then with w = 1 / (1 / R_fixture + k / R_side)^2 at
    /// the first coefficient k.
    fn alone_by_hand(ku: f64, kd: f64, up: bool) -> f64 {
        alone_weighted_by_hand(ku, kd, up, [1.0; 3])
    }

    /// The same with each run's weight times both passes' weights.
    fn alone_weighted_by_hand(ku: f64, kd: f64, up: bool, weights: [f64; 3]) -> f64 {
        let b = linear(60.0, 80.0);
        let side = if up { 80.0 } else { 60.0 };
        let fit = |weight: &dyn Fn(f64) -> f64| {
            let (mut top, mut bottom) = (0.0, 0.0);
            for (f, share) in [(50.0, 0.0), (50.0, VIO), (100.0, VIO / 2.0)].into_iter().zip(weights) {
                let v = dc(&[(&b, ku, kd)], f);
                let x = if up { -(VIO - v) / 80.0 } else { v / 60.0 };
                let r = (f.1 - v) / f.0;
                top += share * weight(f.0) * x * r;
                bottom += share * weight(f.0) * x * x;
            }
            top / bottom
        };
        let first = fit(&|r| r * r);
        fit(&|r| (1.0 / (1.0 / r + first / side)).powi(2))
    }

    #[test]
    fn non_negative_range_holds_a_side_that_asks_to_drive_against_its_table() {
        // a pull-down that sources current: free recovers it, the range sets it to zero
        let (ku, kd) = solved_at(0.7, -0.05, Range::Free);
        assert!((ku - 0.7).abs() < 1e-9 && (kd + 0.05).abs() < 1e-9, "{ku} {kd}");
        let (ku, kd) = solved_at(0.7, -0.05, Range::NonNegative);
        assert_eq!(kd, 0.0);
        let hand = alone_by_hand(0.7, -0.05, true);
        assert!((ku - hand).abs() < 1e-9, "{ku} against {hand}");
        assert!((ku - 0.7).abs() > 0.01, "the fit moves Ku when Kd is held");

        // the other side in the other order
        let (ku, kd) = solved_at(-0.05, 0.7, Range::NonNegative);
        assert_eq!(ku, 0.0);
        let hand = alone_by_hand(-0.05, 0.7, false);
        assert!((kd - hand).abs() < 1e-9, "{kd} against {hand}");

        // just inside and just past zero
        let (ku, kd) = solved_at(0.7, 1e-6, Range::NonNegative);
        assert!((ku - 0.7).abs() < 1e-9 && (kd - 1e-6).abs() < 1e-12, "{ku} {kd}");
        let (_, kd) = solved_at(0.7, -1e-6, Range::NonNegative);
        assert_eq!(kd, 0.0);

        // both sides asked negative: both at zero
        let (ku, kd) = solved_at(-0.3, -0.2, Range::NonNegative);
        assert_eq!((ku, kd), (0.0, 0.0));
    }

    #[test]
    fn run_weights_pull_the_fit_toward_their_run() {
        // Kd held at zero leaves Ku alone to fit three runs that disagree:
        // the weights of the fit by hand, and the 100 ohm run weighted down
        // and up moves Ku to either side of the even fit
        let even = solved_at(0.7, -0.05, Range::NonNegative).0;
        let mut moved = Vec::new();
        for weights in [[1.0, 1.0, 0.25], [1.0, 1.0, 8.0]] {
            let (ku, kd) = solved_weighted(0.7, -0.05, Range::NonNegative, weights);
            let hand = alone_weighted_by_hand(0.7, -0.05, true, weights);
            assert_eq!(kd, 0.0);
            assert!((ku - hand).abs() < 1e-9, "{weights:?}: {ku} against {hand}");
            moved.push(ku - even);
        }
        assert!(moved[0] * moved[1] < 0.0 && moved.iter().all(|m| m.abs() > 1e-3), "{moved:?}");

        // the other side, the weights in the other order
        for weights in [[1.0, 8.0, 1.0], [8.0, 1.0, 0.25]] {
            let (ku, kd) = solved_weighted(-0.05, 0.7, Range::NonNegative, weights);
            let hand = alone_weighted_by_hand(-0.05, 0.7, false, weights);
            assert_eq!(ku, 0.0);
            assert!((kd - hand).abs() < 1e-9, "{weights:?}: {kd} against {hand}");
        }

        // runs that agree give the same coefficients under any weights
        let (ku, kd) = solved_weighted(0.4, 0.6, Range::NonNegative, [1.0, 1.0, 8.0]);
        assert!((ku - 0.4).abs() < 1e-9 && (kd - 0.6).abs() < 1e-9, "{ku} {kd}");
    }

    #[test]
    fn non_negative_pair_takes_the_least_residual_of_the_held_rows() {
        // M = diag(1, 4), c = (-1, 1): free (-1, 0.25); ku at zero leaves
        // S = 4 kd^2 - 2 kd, least -0.25 at kd 0.25; kd at zero leaves ku at 0
        let normal = Normal { m00: 1.0, m01: 0.0, m11: 4.0, c0: -1.0, c1: 1.0 };
        assert_eq!(normal.pair(Range::NonNegative), (0.0, 0.25));
        assert_eq!(normal.pair(Range::Free), (-1.0, 0.25));
        // the same with the sides exchanged
        let normal = Normal { m00: 4.0, m01: 0.0, m11: 1.0, c0: 1.0, c1: -1.0 };
        assert_eq!(normal.pair(Range::NonNegative), (0.25, 0.0));
        // coupled rows: free (2, -1) from M = [[1, 1], [1, 2]], c = (1, 0);
        // kd at zero gives ku = 1 (S = -1), ku at zero gives kd = 0 (S = 0)
        let normal = Normal { m00: 1.0, m01: 1.0, m11: 2.0, c0: 1.0, c1: 0.0 };
        let free = normal.pair(Range::Free);
        assert!((free.0 - 2.0).abs() < 1e-12 && (free.1 + 1.0).abs() < 1e-12, "{free:?}");
        assert_eq!(normal.pair(Range::NonNegative), (1.0, 0.0));
    }

    #[test]
    fn too_few_or_garbled_runs_fail() {
        let b = linear(60.0, 80.0);
        let time = [0.0, 1e-9];
        let one = [1.0, 1.0];
        let runs = [Run { r_fixture: 50.0, v_fixture: 0.0, pad: &one, weight: 1.0 }];
        assert!(solve(&time, &runs, &pad(1e-12), &b, &[], Range::Free).is_err(), "one run for two coefficients");
        let short = [1.0];
        let bad = [Run { r_fixture: 50.0, v_fixture: 0.0, pad: &short, weight: 1.0 }, Run { r_fixture: 50.0, v_fixture: VIO, pad: &one, weight: 1.0 }];
        assert!(solve(&time, &bad, &pad(1e-12), &b, &[], Range::Free).is_err());
        let alike = [Run { r_fixture: 50.0, v_fixture: 0.0, pad: &one, weight: 1.0 }, Run { r_fixture: 50.0, v_fixture: 0.0, pad: &one, weight: 1.0 }];
        assert!(solve(&time, &alike, &pad(1e-12), &b, &[], Range::Free).is_err(), "equal fixtures cannot separate");
        assert!(solve(&[0.0, 0.0], &runs, &pad(1e-12), &b, &[], Range::Free).is_err());
        for weight in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            let weighted = [Run { r_fixture: 50.0, v_fixture: 0.0, pad: &one, weight: 1.0 }, Run { r_fixture: 50.0, v_fixture: VIO, pad: &one, weight }];
            assert!(solve(&time, &weighted, &pad(1e-12), &b, &[], Range::Free).is_err(), "weight {weight}");
        }
    }

    #[test]
    fn response_of_a_switched_resistor_is_the_rc_step() {
        // a 100 ohm pull-down switched fully on at 1 ns into 50 ohm to Vio with 2 pF:
        // from Vio to Vio * 100 / 150 with tau = (50 || 100) * 2 pF
        let stage = Stage { pulldown: Some(resistor(100.0, 1.0)), pullup: None };
        let zero = Lookup::new(&[(0.0, 0.0), (1.0, 0.0)], "k").unwrap();
        let switching = Switching { ku: zero, kd: Lookup::new(&[(0.0, 0.0), (1e-9, 0.0), (1e-9 + 1e-15, 1.0), (1.0, 1.0)], "k").unwrap(), patched_rows: 0 };
        let (time, v) = respond(&pad(2e-12), &stage, &switching, (50.0, VIO), 3e-9).unwrap();
        assert!((v[0] - VIO).abs() < 1e-9, "{}", v[0]);
        let tau = 50.0 * 100.0 / 150.0 * 2e-12;
        let final_level = VIO * 100.0 / 150.0;
        // RK4 samples the switch inside one 1 ps step, so its first picoseconds are left out
        for (&t, &value) in time.iter().zip(&v).filter(|(t, _)| **t > 1.05e-9) {
            let expect = final_level + (VIO - final_level) * (-(t - 1e-9) / tau).exp();
            assert!((value - expect).abs() < 2e-3, "at {t}: {value} against {expect}");
        }
        // a factor of two in tau is caught
        let at = time.iter().position(|t| *t >= 1e-9 + tau).unwrap();
        let twice = final_level + (VIO - final_level) * (-(time[at] - 1e-9) / (2.0 * tau)).exp();
        assert!((v[at] - twice).abs() > 0.1);
    }

    #[test]
    fn response_without_a_dc_level_or_c_comp_fails() {
        let stage = Stage { pulldown: Some(resistor(100.0, 1.0)), pullup: None };
        let zero = Lookup::new(&[(0.0, 0.0), (1.0, 0.0)], "k").unwrap();
        let switching = Switching { ku: zero.clone(), kd: zero, patched_rows: 0 };
        assert!(respond(&pad(0.0), &stage, &switching, (50.0, VIO), 1e-9).is_err());
        assert!(respond(&pad(2e-12), &stage, &switching, (50.0, 9.0), 1e-9).is_err(), "fixture beyond the tables");
        assert!(respond(&pad(2e-12), &stage, &switching, (50.0, VIO), 0.0).is_err());
    }
}
