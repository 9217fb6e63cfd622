pub struct Series {
    pub label: String,
    pub points: Vec<(f64, f64)>,
}

pub struct Axis {
    pub label: String,
    pub log: bool,
}

impl Axis {
    /// the axes of a gm/ID plot: current density on a log scale against gm/ID
    pub fn gm_id() -> (Axis, Axis) {
        (
            Axis {
                label: "ID/W (A/um)".into(),
                log: true,
            },
            Axis {
                label: "gm/ID (1/V)".into(),
                log: false,
            },
        )
    }
}

pub struct Plot {
    pub title: String,
    pub x: Axis,
    pub y: Axis,
    pub series: Vec<Series>,
}

const WIDTH: f64 = 640.0;
const HEIGHT: f64 = 420.0;

/// plot area in pixels, the legend takes the space right of it
const LEFT: f64 = 70.0;
const RIGHT: f64 = 490.0;
const TOP: f64 = 40.0;
const BOTTOM: f64 = 360.0;

const GRID: &str = "#d0d0d0";
const PALETTE: [&str; 8] = [
    "#1f77b4", "#d62728", "#2ca02c", "#ff7f0e", "#9467bd", "#8c564b", "#e377c2", "#17becf",
];

/// a data range mapped onto a pixel span, with its ticks
struct Scale {
    log: bool,
    /// range ends, as decades on a log axis
    low: f64,
    high: f64,
    start: f64,
    end: f64,
    /// tick values in data units with their labels
    ticks: Vec<(f64, String)>,
}

impl Scale {
    fn new(axis: &Axis, min: f64, max: f64, start: f64, end: f64) -> Scale {
        let (low, high, ticks) = if axis.log {
            decades(min, max)
        } else {
            linear(min, max)
        };
        Scale {
            log: axis.log,
            low,
            high,
            start,
            end,
            ticks,
        }
    }

    fn map(&self, value: f64) -> f64 {
        let value = if self.log { value.log10() } else { value };
        self.start + (value - self.low) / (self.high - self.low) * (self.end - self.start)
    }
}

fn decades(min: f64, max: f64) -> (f64, f64, Vec<(f64, String)>) {
    let first = min.log10().floor() as i32;
    let last = (max.log10().ceil() as i32).max(first + 1);
    let ticks = (first..=last)
        .map(|exponent| (10f64.powi(exponent), format!("1e{exponent}")))
        .collect();
    (first as f64, last as f64, ticks)
}

/// ticks at 1, 2 or 5 times a power of ten, four to eight of them
fn linear(min: f64, max: f64) -> (f64, f64, Vec<(f64, String)>) {
    let (min, max) = if min == max {
        let pad = if min == 0.0 { 1.0 } else { min.abs() / 2.0 };
        (min - pad, max + pad)
    } else {
        (min, max)
    };

    let rough = (max - min) / 6.0;
    let mut exponent = rough.log10().floor() as i32;
    let fraction = rough / 10f64.powi(exponent);
    let factor = if fraction <= 1.0 {
        1.0
    } else if fraction <= 2.0 {
        2.0
    } else if fraction <= 5.0 {
        5.0
    } else {
        exponent += 1;
        1.0
    };
    let step = factor * 10f64.powi(exponent);
    let decimals = (-exponent).max(0) as usize;

    let first = (min / step).floor() as i64;
    let last = (max / step).ceil() as i64;
    let ticks = (first..=last)
        .map(|i| {
            let value = i as f64 * step;
            (value, format!("{value:.decimals$}"))
        })
        .collect();
    (first as f64 * step, last as f64 * step, ticks)
}

fn escape(text: &str) -> String {
    let mut escaped = String::with_capacity(text.len());
    for c in text.chars() {
        match c {
            '&' => escaped.push_str("&amp;"),
            '<' => escaped.push_str("&lt;"),
            '>' => escaped.push_str("&gt;"),
            '"' => escaped.push_str("&quot;"),
            '\'' => escaped.push_str("&apos;"),
            _ => escaped.push(c),
        }
    }
    escaped
}

impl Plot {
    /// checks every point and fits both scales around the data
    fn scales(&self) -> Result<(Scale, Scale), String> {
        if self.series.is_empty() {
            return Err(format!("plot \"{}\" has no series", self.title));
        }

        let mut x_range = (f64::INFINITY, f64::NEG_INFINITY);
        let mut y_range = (f64::INFINITY, f64::NEG_INFINITY);
        for series in &self.series {
            if series.points.is_empty() {
                return Err(format!("series \"{}\" has no points", series.label));
            }
            for &(x, y) in &series.points {
                for (value, axis) in [(x, &self.x), (y, &self.y)] {
                    if !value.is_finite() {
                        return Err(format!(
                            "series \"{}\" has the non-finite value {value} on axis \"{}\"",
                            series.label, axis.label
                        ));
                    }
                    if axis.log && value <= 0.0 {
                        return Err(format!(
                            "series \"{}\" has the value {value} on log axis \"{}\"",
                            series.label, axis.label
                        ));
                    }
                }
                x_range = (x_range.0.min(x), x_range.1.max(x));
                y_range = (y_range.0.min(y), y_range.1.max(y));
            }
        }

        Ok((
            Scale::new(&self.x, x_range.0, x_range.1, LEFT, RIGHT),
            Scale::new(&self.y, y_range.0, y_range.1, BOTTOM, TOP),
        ))
    }

    pub fn svg(&self) -> Result<String, String> {
        let (x, y) = self.scales()?;
        let mut lines = vec![
            format!(
                r#"<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">"#
            ),
            format!(r#"<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>"#),
            format!(
                r#"<text x="{:.2}" y="24.00" text-anchor="middle" font-size="14">{}</text>"#,
                (LEFT + RIGHT) / 2.0,
                escape(&self.title)
            ),
        ];

        // grid and tick labels
        for (value, label) in &x.ticks {
            let position = x.map(*value);
            lines.push(format!(
                r#"<line x1="{position:.2}" y1="{TOP:.2}" x2="{position:.2}" y2="{BOTTOM:.2}" stroke="{GRID}"/>"#
            ));
            lines.push(format!(
                r#"<text x="{position:.2}" y="{:.2}" text-anchor="middle">{label}</text>"#,
                BOTTOM + 18.0
            ));
        }
        for (value, label) in &y.ticks {
            let position = y.map(*value);
            lines.push(format!(
                r#"<line x1="{LEFT:.2}" y1="{position:.2}" x2="{RIGHT:.2}" y2="{position:.2}" stroke="{GRID}"/>"#
            ));
            lines.push(format!(
                r#"<text x="{:.2}" y="{:.2}" text-anchor="end">{label}</text>"#,
                LEFT - 6.0,
                position + 4.0
            ));
        }

        // axes and their labels
        lines.push(format!(
            r#"<line x1="{LEFT:.2}" y1="{BOTTOM:.2}" x2="{RIGHT:.2}" y2="{BOTTOM:.2}" stroke="black"/>"#
        ));
        lines.push(format!(
            r#"<line x1="{LEFT:.2}" y1="{TOP:.2}" x2="{LEFT:.2}" y2="{BOTTOM:.2}" stroke="black"/>"#
        ));
        lines.push(format!(
            r#"<text x="{:.2}" y="{:.2}" text-anchor="middle">{}</text>"#,
            (LEFT + RIGHT) / 2.0,
            BOTTOM + 40.0,
            escape(&self.x.label)
        ));
        let middle = (TOP + BOTTOM) / 2.0;
        lines.push(format!(
            r#"<text x="20.00" y="{middle:.2}" text-anchor="middle" transform="rotate(-90 20.00 {middle:.2})">{}</text>"#,
            escape(&self.y.label)
        ));

        // curves and legend
        for (i, series) in self.series.iter().enumerate() {
            let colour = PALETTE[i % PALETTE.len()];

            // every point gets a lineto, the first included, so a lone point still shows as a round dot
            let (first_x, first_y) = series.points[0];
            let mut path = format!("M{:.2} {:.2}", x.map(first_x), y.map(first_y));
            for &(point_x, point_y) in &series.points {
                path.push_str(&format!(" L{:.2} {:.2}", x.map(point_x), y.map(point_y)));
            }
            lines.push(format!(
                r#"<path d="{path}" fill="none" stroke="{colour}" stroke-width="1.5" stroke-linecap="round" stroke-linejoin="round"/>"#
            ));

            let row = TOP + 10.0 + 18.0 * i as f64;
            lines.push(format!(
                r#"<line x1="{:.2}" y1="{row:.2}" x2="{:.2}" y2="{row:.2}" stroke="{colour}" stroke-width="2"/>"#,
                RIGHT + 15.0,
                RIGHT + 35.0
            ));
            lines.push(format!(
                r#"<text x="{:.2}" y="{:.2}">{}</text>"#,
                RIGHT + 40.0,
                row + 4.0,
                escape(&series.label)
            ));
        }

        lines.push("</svg>".to_string());
        Ok(lines.join("\n") + "\n")
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample() -> Plot {
        Plot {
            title: "nfet_g5v0d10v5".to_string(),
            x: Axis {
                label: "ID/W (A/m)".to_string(),
                log: true,
            },
            y: Axis {
                label: "gm/ID (1/V)".to_string(),
                log: false,
            },
            series: vec![
                Series {
                    label: "L = 0.5 um".to_string(),
                    points: vec![(1e-6, 0.0), (1e-5, 6.0), (1e-3, 30.0)],
                },
                Series {
                    label: "L = 1 um".to_string(),
                    points: vec![(1e-4, 12.0)],
                },
            ],
        }
    }

    fn fails(plot: &Plot, needle: &str) {
        let message = plot.svg().unwrap_err();
        assert!(message.contains(needle), "{message}");
    }

    #[test]
    fn same_plot_same_text() {
        assert_eq!(sample().svg().unwrap(), sample().svg().unwrap());
    }

    #[test]
    fn bad_input() {
        let mut plot = sample();
        plot.series.clear();
        fails(&plot, "no series");

        let mut plot = sample();
        plot.series[1].points.clear();
        fails(&plot, "\"L = 1 um\" has no points");

        let mut plot = sample();
        plot.series[1].points.push((1e-4, f64::NAN));
        fails(&plot, "\"L = 1 um\" has the non-finite value NaN");

        let mut plot = sample();
        plot.series[0].points.push((f64::INFINITY, 1.0));
        fails(&plot, "\"L = 0.5 um\" has the non-finite value inf");

        let mut plot = sample();
        plot.series[1].points.push((0.0, 1.0));
        fails(&plot, "\"L = 1 um\" has the value 0 on log axis");
    }

    #[test]
    fn pixel_position() {
        // x spans decades 1e-6 to 1e-3 over 70..490, y spans 0 to 30 over 360..40
        let (x, y) = sample().scales().unwrap();
        assert!((x.map(1e-5) - 210.0).abs() < 1e-9);
        assert!((y.map(6.0) - 296.0).abs() < 1e-9);
        assert!(sample().svg().unwrap().contains(" L210.00 296.00"));
    }

    #[test]
    fn decade_ticks() {
        let axis = Axis {
            label: String::new(),
            log: true,
        };
        let scale = Scale::new(&axis, 3e-9, 4e1, LEFT, RIGHT);
        let labels: Vec<&str> = scale
            .ticks
            .iter()
            .map(|(_, label)| label.as_str())
            .collect();
        assert_eq!(
            labels,
            [
                "1e-9", "1e-8", "1e-7", "1e-6", "1e-5", "1e-4", "1e-3", "1e-2", "1e-1", "1e0",
                "1e1", "1e2"
            ]
        );
        assert_eq!((scale.low, scale.high), (-9.0, 2.0));
    }

    #[test]
    fn linear_ticks() {
        let (low, high, ticks) = linear(0.4, 28.7);
        assert_eq!((low, high), (0.0, 30.0));
        let labels: Vec<&str> = ticks.iter().map(|(_, label)| label.as_str()).collect();
        assert_eq!(labels, ["0", "5", "10", "15", "20", "25", "30"]);
    }

    #[test]
    fn escaped_text() {
        let mut plot = sample();
        plot.title = "gm/ID < 30 & rising".to_string();
        assert!(plot.svg().unwrap().contains(">gm/ID &lt; 30 &amp; rising<"));
    }
}
