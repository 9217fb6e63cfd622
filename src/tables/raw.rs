use super::TableError;

/// one plot of an ASCII raw file written by ngspice's `write`
#[derive(Debug)]
pub struct RawPlot {
    pub name: String,
    pub variables: Vec<String>,
    /// one vector per variable; the imaginary part of a complex plot is in `imaginary`
    pub values: Vec<Vec<f64>>,
    pub imaginary: Option<Vec<Vec<f64>>>,
}

impl RawPlot {
    /// the vector named `name`, matched without regard to case
    pub fn vector(&self, name: &str) -> Result<&[f64], String> {
        self.index(name).map(|i| self.values[i].as_slice())
    }

    /// a device parameter such as `@m.x1.mname[gm]`, which an operating point may write as `v(@m...)` or `i(@m...)`
    pub fn parameter(&self, name: &str) -> Result<&[f64], String> {
        self.vector(name)
            .or_else(|_| self.vector(&format!("v({name})")))
            .or_else(|_| self.vector(&format!("i({name})")))
    }

    pub fn imaginary(&self, name: &str) -> Result<&[f64], String> {
        let i = self.index(name)?;
        match &self.imaginary {
            Some(parts) => Ok(parts[i].as_slice()),
            None => Err(format!(
                "plot '{}' is real, so {name} has no imaginary part",
                self.name
            )),
        }
    }

    fn index(&self, name: &str) -> Result<usize, String> {
        self.variables
            .iter()
            .position(|v| v.eq_ignore_ascii_case(name))
            .ok_or_else(|| format!("column {name} is missing from plot '{}'", self.name))
    }
}

fn number(text: &str, line: usize) -> Result<f64, String> {
    text.trim()
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .ok_or_else(|| format!("line {line}: '{}' is not a number", text.trim()))
}

fn header<'a>(
    lines: &mut impl Iterator<Item = (usize, &'a str)>,
    key: &str,
) -> Result<(usize, &'a str), String> {
    match lines.next() {
        Some((n, line)) if line.starts_with(key) => Ok((n, line[key.len()..].trim())),
        Some((n, line)) => Err(format!("line {n}: expected '{key}', found '{line}'")),
        None => Err(format!("the file ends before '{key}'")),
    }
}

/// reads every plot of an ASCII raw file; a short, garbled or non-ASCII file is an error
pub fn parse(text: &str) -> Result<Vec<RawPlot>, String> {
    let mut lines = text.lines().enumerate().map(|(i, l)| (i + 1, l)).peekable();
    let mut plots = Vec::new();
    while lines.peek().is_some() {
        header(&mut lines, "Title:")?;
        header(&mut lines, "Date:")?;
        if lines.peek().is_some_and(|(_, l)| l.starts_with("Command:")) {
            lines.next();
        }
        let (_, name) = header(&mut lines, "Plotname:")?;
        let (n, flags) = header(&mut lines, "Flags:")?;
        let complex = match flags {
            "real" => false,
            "complex" => true,
            other => return Err(format!("line {n}: flags '{other}' are not read")),
        };
        let (n, count) = header(&mut lines, "No. Variables:")?;
        let count = count
            .parse::<usize>()
            .map_err(|_| format!("line {n}: bad variable count"))?;
        let (n, points) = header(&mut lines, "No. Points:")?;
        let points = points
            .parse::<usize>()
            .map_err(|_| format!("line {n}: bad point count"))?;
        header(&mut lines, "Variables:")?;
        let mut variables = Vec::with_capacity(count.min(text.len()));
        for expected in 0..count {
            let (n, line) = lines
                .next()
                .ok_or("the file ends inside the variable list")?;
            let mut fields = line.split_whitespace();
            let index = fields.next().and_then(|f| f.parse::<usize>().ok());
            let name = fields.next();
            match (index, name) {
                (Some(i), Some(name)) if i == expected => variables.push(name.to_string()),
                _ => return Err(format!("line {n}: '{line}' is not variable {expected}")),
            }
        }
        let (n, kind) = header(&mut lines, "Values:")?;
        if !kind.is_empty() {
            return Err(format!("line {n}: only ASCII values are read"));
        }
        // a point takes a line of its own, so the text bounds a count that the header may give wrongly
        let room = points.min(text.len());
        let mut values = vec![Vec::with_capacity(room); count];
        let mut imaginary = vec![Vec::with_capacity(if complex { room } else { 0 }); count];
        for point in 0..points {
            for (variable, column) in values.iter_mut().enumerate() {
                while variable == 0 && lines.peek().is_some_and(|(_, l)| l.trim().is_empty()) {
                    lines.next();
                }
                let (n, line) = lines
                    .next()
                    .ok_or_else(|| format!("the file ends at point {point} of {points}"))?;
                let mut fields = line.split_whitespace();
                if variable == 0 {
                    match fields.next().map(str::parse::<usize>) {
                        Some(Ok(i)) if i == point => {}
                        _ => {
                            return Err(format!("line {n}: '{line}' does not start point {point}"));
                        }
                    }
                }
                let field = fields.next().ok_or_else(|| format!("line {n}: no value"))?;
                if fields.next().is_some() {
                    return Err(format!("line {n}: '{line}' has more than one value"));
                }
                if complex {
                    let (re, im) = field
                        .split_once(',')
                        .ok_or_else(|| format!("line {n}: '{field}' is not a complex value"))?;
                    column.push(number(re, n)?);
                    imaginary[variable].push(number(im, n)?);
                } else {
                    column.push(number(field, n)?);
                }
            }
        }
        while lines.peek().is_some_and(|(_, l)| l.trim().is_empty()) {
            lines.next();
        }
        plots.push(RawPlot {
            name: name.to_string(),
            variables,
            values,
            imaginary: complex.then_some(imaginary),
        });
    }
    if plots.is_empty() {
        return Err("the file holds no plot".into());
    }
    Ok(plots)
}

/// the one plot of a raw file that a run wrote
pub fn read(path: &std::path::Path) -> Result<RawPlot, TableError> {
    let folder = path.parent().unwrap_or(path);
    let text = std::fs::read_to_string(path)
        .map_err(|e| TableError::run(folder, format!("cannot read {}: {e}", path.display())))?;
    let mut plots =
        parse(&text).map_err(|e| TableError::run(folder, format!("{}: {e}", path.display())))?;
    if plots.len() != 1 {
        return Err(TableError::run(
            folder,
            format!("{} holds {} plots, not one", path.display(), plots.len()),
        ));
    }
    Ok(plots.remove(0))
}

#[cfg(test)]
mod tests {
    use super::*;

    const REAL: &str = "Title: sweep\nDate: today\nCommand: ngspice-45\nPlotname: DC transfer characteristic\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vid1)\tcurrent\nValues:\n 0\t0.000000e+00\n\t1.000000e-09\n\n 1\t1.000000e-02\n\t2.500000e-09\n\n";

    #[test]
    fn real_plot_reads_by_column() {
        let plots = parse(REAL).unwrap();
        assert_eq!(plots.len(), 1);
        assert_eq!(plots[0].vector("I(VID1)").unwrap(), &[1e-9, 2.5e-9]);
        assert_eq!(plots[0].vector("v(v-sweep)").unwrap(), &[0.0, 0.01]);
    }

    #[test]
    fn complex_plot_keeps_both_parts() {
        let text = "Title: c\nDate: d\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\ti(vc1)\tcurrent\nValues:\n 0\t1.0e+06,0.0e+00\n\t-1.0e-12,-6.3e-07\n";
        let plot = &parse(text).unwrap()[0];
        assert_eq!(plot.vector("i(vc1)").unwrap(), &[-1e-12]);
        assert_eq!(plot.imaginary("i(vc1)").unwrap(), &[-6.3e-7]);
    }

    #[test]
    fn missing_column_is_named() {
        let error = parse(REAL).unwrap()[0].vector("i(vid2)").unwrap_err();
        assert!(error.contains("i(vid2)"), "{error}");
    }

    #[test]
    fn truncated_file_fails() {
        let cut = &REAL[..REAL.len() - 20];
        let error = parse(cut).unwrap_err();
        assert!(error.contains("ends at point 1"), "{error}");
    }

    #[test]
    fn garbled_value_fails() {
        let error = parse(&REAL.replace("2.500000e-09", "2.5x-09")).unwrap_err();
        assert!(error.contains("'2.5x-09' is not a number"), "{error}");
        let error = parse(&REAL.replace("2.500000e-09", "nan")).unwrap_err();
        assert!(error.contains("'nan' is not a number"), "{error}");
    }

    #[test]
    fn empty_file_fails() {
        assert!(parse("").is_err());
        assert!(parse("Title: x\n").is_err());
    }
}
