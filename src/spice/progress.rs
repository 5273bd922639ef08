// ---------------------------------------------------------------------------
// progress.rs : job start, point and end lines of the workers
// ---------------------------------------------------------------------------

use std::io::IsTerminal;

use anyhow::{Result, anyhow, bail};
use indicatif::{MultiProgress, ProgressBar, ProgressStyle};

use super::job::{Done, Job};

// ---------------------------------------------------------------------------
// Events of a worker
// ---------------------------------------------------------------------------

/// Marks a worker's standard error line as an event for the parent.
pub const PREFIX: &str = "@progress ";

#[derive(Debug, Clone, PartialEq)]
pub enum Event {
    Start { simulate: usize, cached: usize },
    Point { index: usize, seconds: f64, label: String },
}

impl Event {
    pub fn line(&self) -> String {
        match self {
            Event::Start { simulate, cached } => format!("{PREFIX}start simulate={simulate} cached={cached}"),
            Event::Point { index, seconds, label } => {
                format!("{PREFIX}point index={index} seconds={seconds:.3} label={label}")
            }
        }
    }

    /// The event of a line, None for a line that is no event, and an error
    /// for an event line that cannot be read.
    pub fn parse(line: &str) -> Result<Option<Event>> {
        let Some(rest) = line.strip_prefix(PREFIX) else { return Ok(None) };
        let garbled = || anyhow!("progress line `{line}` is garbled");
        let (kind, fields) = rest.split_once(' ').ok_or_else(garbled)?;
        let (fields, label) = match fields.split_once(" label=") {
            Some((head, label)) => (head, Some(label)),
            None => (fields, None),
        };
        let mut values = Vec::new();
        for field in fields.split_whitespace() {
            values.push(field.split_once('=').ok_or_else(garbled)?);
        }
        let value = |name: &str| -> Result<&str> {
            values.iter().find(|(n, _)| *n == name).map(|(_, v)| *v).ok_or_else(garbled)
        };
        let event = match kind {
            "start" if values.len() == 2 && label.is_none() => Event::Start {
                simulate: value("simulate")?.parse().map_err(|_| garbled())?,
                cached: value("cached")?.parse().map_err(|_| garbled())?,
            },
            "point" if values.len() == 2 => Event::Point {
                index: value("index")?.parse().map_err(|_| garbled())?,
                seconds: value("seconds")?.parse().map_err(|_| garbled())?,
                label: label.filter(|l| !l.is_empty()).ok_or_else(garbled)?.to_string(),
            },
            _ => bail!("progress line `{line}` is garbled"),
        };
        Ok(Some(event))
    }
}

// ---------------------------------------------------------------------------
// Lines of the parent
// ---------------------------------------------------------------------------

/// Bars for the points of each job where standard error is a terminal,
/// plain lines otherwise.
pub struct Reporter {
    bars: Option<MultiProgress>,
}

impl Reporter {
    pub fn new() -> Reporter {
        Reporter { bars: std::io::stderr().is_terminal().then(MultiProgress::new) }
    }

    pub fn job(&self, job: &Job) -> JobProgress<'_> {
        JobProgress {
            reporter: self,
            head: format!("job {} (corner {}, modes {})", job.name, job.corner, job.modes.join(" ")),
            points: job.points.len(),
            simulate: 0,
            bar: None,
        }
    }

    fn say(&self, line: &str) {
        match &self.bars {
            Some(bars) => {
                if bars.println(line).is_err() {
                    eprintln!("{line}");
                }
            }
            None => eprintln!("{line}"),
        }
    }
}

impl Default for Reporter {
    fn default() -> Self {
        Reporter::new()
    }
}

pub struct JobProgress<'a> {
    reporter: &'a Reporter,
    head: String,
    points: usize,
    simulate: usize,
    bar: Option<ProgressBar>,
}

impl JobProgress<'_> {
    pub fn event(&mut self, event: &Event) {
        match event {
            Event::Start { simulate, cached } => {
                self.simulate = *simulate;
                self.reporter.say(&start_line(&self.head, self.points, *simulate, *cached));
                if let Some(bars) = &self.reporter.bars {
                    let bar = bars.add(ProgressBar::new(*simulate as u64));
                    if let Ok(style) = ProgressStyle::with_template("{prefix} {bar:30} {pos}/{len} {elapsed} {msg}") {
                        bar.set_style(style);
                    }
                    bar.set_prefix(self.head.clone());
                    self.bar = Some(bar);
                }
            }
            Event::Point { index, seconds, label } => match &self.bar {
                Some(bar) => {
                    bar.set_position(*index as u64);
                    bar.set_message(label.clone());
                }
                None => self.reporter.say(&format!(
                    "{}: point {index} of {} simulated ({label}, {seconds:.1} s)",
                    self.head, self.simulate
                )),
            },
        }
    }

    pub fn end(&mut self, done: &Done) {
        if let Some(bar) = self.bar.take() {
            bar.finish_and_clear();
        }
        self.reporter.say(&end_line(&self.head, done));
    }
}

pub fn start_line(head: &str, points: usize, simulate: usize, cached: usize) -> String {
    format!("{head}: {points} points, {simulate} to simulate, {cached} cached")
}

pub fn end_line(head: &str, done: &Done) -> String {
    let mut line = format!(
        "{head}: done, {} simulated, load {:.1} s, analyses {:.1} s, total {:.1} s",
        done.simulated, done.load_seconds, done.analysis_seconds, done.total_seconds
    );
    if !done.halted.is_empty() {
        let labels: Vec<&str> = done.halted.iter().map(|h| h.label.as_str()).collect();
        line.push_str(&format!(", {} halted by their count ({})", labels.len(), labels.join(", ")));
    }
    line
}

// ---------------------------------------------------------------------------
// Tests
// ---------------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    use crate::spice::job::HaltedPoint;

    #[test]
    fn events_read_back() {
        let events = [
            Event::Start { simulate: 4, cached: 2 },
            Event::Point { index: 3, seconds: 20.25, label: "gpio_strong/off".into() },
            Event::Point { index: 1, seconds: 0.5, label: "a label with spaces".into() },
        ];
        for event in events {
            assert_eq!(Event::parse(&event.line()).unwrap(), Some(event));
        }
        assert_eq!(Event::parse("ngspice printed this").unwrap(), None);
    }

    #[test]
    fn garbled_events_fail() {
        for line in [
            "@progress ",
            "@progress start",
            "@progress start simulate=4",
            "@progress start simulate=four cached=2",
            "@progress start simulate=4 cached=2 extra=1",
            "@progress point index=3 seconds=2.0",
            "@progress point index=3 seconds=2.0 label=",
            "@progress point index=x seconds=2.0 label=a",
            "@progress stop simulate=4 cached=2",
        ] {
            assert!(Event::parse(line).is_err(), "{line}");
        }
    }

    #[test]
    fn lines_name_the_job_and_its_seconds() {
        let done = Done {
            version: "ngspice-45".into(),
            keys: vec![],
            simulated: 2,
            load_seconds: 35.04,
            analysis_seconds: 61.96,
            total_seconds: 97.5,
            counts: vec![],
            halted: vec![],
        };
        let head = "job tt_gpio_strong (corner tt, modes gpio_strong)";
        assert_eq!(
            start_line(head, 6, 2, 4),
            "job tt_gpio_strong (corner tt, modes gpio_strong): 6 points, 2 to simulate, 4 cached"
        );
        assert_eq!(
            end_line(head, &done),
            "job tt_gpio_strong (corner tt, modes gpio_strong): done, 2 simulated, load 35.0 s, analyses 62.0 s, total 97.5 s"
        );
        let halted = |label: &str| HaltedPoint { index: 0, label: label.into(), line: String::new() };
        let done = Done { halted: vec![halted("gpio_strong/line_fall"), halted("gpio_strong/line_rise")], ..done };
        assert!(
            end_line(head, &done).ends_with("total 97.5 s, 2 halted by their count (gpio_strong/line_fall, gpio_strong/line_rise)"),
            "{}",
            end_line(head, &done)
        );
    }
}
