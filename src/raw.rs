//! Reader of the ASCII raw files that ngspice writes with `set filetype=ascii` and `write`.

use std::fs;
use std::path::Path;

/// The one plot of an ASCII raw file.
#[derive(Clone, Debug, PartialEq)]
pub struct Raw {
    /// The `Plotname:` line, such as `Operating Point` or `AC Analysis`.
    pub plotname: String,
    /// True when `Flags:` is `complex`, as in an AC plot.
    pub complex: bool,
    /// Vector names in file order, the scale (such as `frequency`) first when there is one.
    pub names: Vec<String>,
    /// `values[point][variable]` as (real, imaginary); the imaginary part is 0 in a real plot.
    pub values: Vec<Vec<(f64, f64)>>,
}

fn header<'a>(lines: &[&'a str], key: &str) -> Result<&'a str, String> {
    lines
        .iter()
        .find_map(|line| line.strip_prefix(key))
        .map(str::trim)
        .ok_or_else(|| format!("no '{}' line", key.trim_end()))
}

fn number(token: &str) -> Result<f64, String> {
    token.parse::<f64>().map_err(|_| format!("'{}' is not a number", token))
}

fn value(token: &str, complex: bool) -> Result<(f64, f64), String> {
    match (complex, token.split_once(',')) {
        (true, Some((real, imaginary))) => Ok((number(real)?, number(imaginary)?)),
        (false, None) => Ok((number(token)?, 0.0)),
        (true, None) => Err(format!("'{}' is not a complex value", token)),
        (false, Some(_)) => Err(format!("'{}' is complex in a real plot", token)),
    }
}

/// Parses the text of a raw file with one plot.
///
/// Fails when a header line or the `Variables:` or `Values:` line is missing, the flags are
/// neither real nor complex, the plot is empty, the variable list does not match its count or
/// names a vector twice, the value count does not match, a point is misnumbered, or a value
/// is no number or not of the plot's kind.
pub fn parse(text: &str) -> Result<Raw, String> {
    let lines: Vec<&str> = text.lines().collect();
    let variables_at = lines.iter().position(|line| line.trim() == "Variables:").ok_or("no 'Variables:' line")?;
    let values_at = lines.iter().position(|line| line.trim() == "Values:").ok_or("no 'Values:' line")?;
    if values_at < variables_at {
        return Err("'Values:' comes before 'Variables:'".into());
    }
    let head = &lines[..variables_at];
    let plotname = header(head, "Plotname:")?.to_string();
    let flags = header(head, "Flags:")?;
    let complex = match flags.split_whitespace().next() {
        Some("real") => false,
        Some("complex") => true,
        _ => return Err(format!("unknown flags '{}'", flags)),
    };
    let count: usize = header(head, "No. Variables:")?.parse().map_err(|_| "unreadable variable count")?;
    let points: usize = header(head, "No. Points:")?.parse().map_err(|_| "unreadable point count")?;
    if count == 0 || points == 0 {
        return Err("the plot is empty".into());
    }

    let listed = &lines[variables_at + 1..values_at];
    if listed.len() != count {
        return Err(format!("{} variables listed, the header says {}", listed.len(), count));
    }
    let mut names = Vec::with_capacity(count);
    for (index, line) in listed.iter().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() < 3 || fields[0] != index.to_string() {
            return Err(format!("unreadable variable line '{}'", line.trim()));
        }
        if names.iter().any(|name: &String| name == fields[1]) {
            return Err(format!("variable '{}' is listed twice", fields[1]));
        }
        names.push(fields[1].to_string());
    }

    let tokens: Vec<&str> = lines[values_at + 1..].iter().flat_map(|line| line.split_whitespace()).collect();
    if tokens.len() != points * (count + 1) {
        return Err(format!(
            "{} values found, {} points of {} variables need {}",
            tokens.len(),
            points,
            count,
            points * (count + 1)
        ));
    }
    let mut values = Vec::with_capacity(points);
    for (point, chunk) in tokens.chunks(count + 1).enumerate() {
        if chunk[0] != point.to_string() {
            return Err(format!("point {} is numbered '{}'", point, chunk[0]));
        }
        values.push(chunk[1..].iter().map(|token| value(token, complex)).collect::<Result<Vec<_>, _>>()?);
    }
    Ok(Raw { plotname, complex, names, values })
}

/// Reads and parses a raw file; fails when it cannot be read or does not parse, naming the path.
pub fn read(path: &Path) -> Result<Raw, String> {
    let text = fs::read_to_string(path).map_err(|error| format!("cannot read {}: {}", path.display(), error))?;
    parse(&text).map_err(|error| format!("{}: {}", path.display(), error))
}

impl Raw {
    /// Position of a vector in `names` and in each point of `values`; fails for an unknown name.
    pub fn index(&self, name: &str) -> Result<usize, String> {
        self.names.iter().position(|known| known == name).ok_or_else(|| format!("no vector {}", name))
    }

    /// The vector's values at every point, as (real, imaginary); fails for an unknown name.
    pub fn vector(&self, name: &str) -> Result<Vec<(f64, f64)>, String> {
        let index = self.index(name)?;
        Ok(self.values.iter().map(|point| point[index]).collect())
    }

    /// The value of a real vector in a plot of one point, such as an operating point.
    ///
    /// Fails when the plot has more than one point, the name is unknown or the value has an
    /// imaginary part.
    pub fn scalar(&self, name: &str) -> Result<f64, String> {
        if self.values.len() != 1 {
            return Err(format!("{} has {} points where one was expected", name, self.values.len()));
        }
        let (real, imaginary) = self.values[0][self.index(name)?];
        if imaginary != 0.0 {
            return Err(format!("{} is complex where a real value was expected", name));
        }
        Ok(real)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const OP: &str = "Title: * test\nDate: Fri Dec 25 06:08:38  2026\nPlotname: Operating Point\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tv(a)\tvoltage\n\t1\ti(va)\tcurrent\nValues:\n 0\t5.981116e-01\n\t-1.0e-07\n";

    const AC: &str = "Title: * cap\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\ti(va)\tcurrent\nValues:\n 0\t1.0e+06,0.0e+00\n\t3.5e-15,2.408e-07\n";

    #[test]
    fn reads_an_operating_point() {
        let raw = parse(OP).unwrap();
        assert_eq!(raw.plotname, "Operating Point");
        assert_eq!(raw.names, vec!["v(a)", "i(va)"]);
        assert_eq!(raw.scalar("v(a)").unwrap(), 0.5981116);
        assert_eq!(raw.scalar("i(va)").unwrap(), -1.0e-7);
        assert!(raw.scalar("v(b)").is_err());
    }

    #[test]
    fn reads_a_complex_plot() {
        let raw = parse(AC).unwrap();
        assert!(raw.complex);
        assert_eq!(raw.vector("i(va)").unwrap(), vec![(3.5e-15, 2.408e-7)]);
        assert!(raw.scalar("i(va)").is_err());
    }

    #[test]
    fn refuses_garbled_files() {
        let cases = [
            ("", "no 'Variables:' line"),
            (&OP.replace("Values:\n", "")[..], "no 'Values:' line"),
            (&OP.replace("No. Variables: 2", "No. Variables: 3")[..], "3"),
            (&OP.replace("No. Points: 1", "No. Points: 2")[..], "values found"),
            (&OP.replace("5.981116e-01", "5.98x")[..], "not a number"),
            (&OP.replace("\t-1.0e-07\n", "")[..], "values found"),
            (&OP.replace("\t-1.0e-07\n", "\t-1.0e-07\n\t2.0\n")[..], "values found"),
            (&OP.replace("Flags: real", "Flags: binary")[..], "unknown flags"),
            (&OP.replace("Flags: real\n", "")[..], "Flags"),
            (&OP.replace("\t1\ti(va)", "\t1\tv(a)")[..], "twice"),
            (&OP.replace(" 0\t5.98", " 1\t5.98")[..], "numbered"),
            (&AC.replace("3.5e-15,2.408e-07", "3.5e-15")[..], "not a complex value"),
            (&OP.replace("5.981116e-01", "5.9e-01,1.0")[..], "complex in a real plot"),
        ];
        for (text, expected) in cases {
            match parse(text) {
                Err(error) => assert!(error.contains(expected), "'{}' lacks '{}'", error, expected),
                Ok(_) => panic!("accepted a garbled file expecting '{}'", expected),
            }
        }
    }

    #[test]
    fn a_missing_file_fails() {
        assert!(read(Path::new("tests/cases/constants/no_such.raw")).is_err());
    }
}
