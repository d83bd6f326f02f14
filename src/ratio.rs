// Ratio error of a mirror array from the currents that its bench writes

use std::fmt;

/// A member of the mirror and its share in unit counts
#[derive(Debug, Clone, PartialEq)]
pub struct Share {
    pub name: String,
    pub units: u32,
}

impl Share {
    /// NAME:UNITS, as on the command line
    pub fn parse(text: &str) -> Result<Share, String> {
        let (name, units) = text
            .split_once(':')
            .ok_or_else(|| format!("'{text}' is not NAME:UNITS"))?;
        let units: u32 = units
            .parse()
            .ok()
            .filter(|&u| u > 0)
            .ok_or_else(|| format!("'{text}': the units are not a count of at least 1"))?;
        if name.is_empty() {
            return Err(format!("'{text}' names no member"));
        }
        Ok(Share {
            name: name.to_string(),
            units,
        })
    }
}

/// One output at one drain voltage against the reference
#[derive(Debug, Clone, PartialEq)]
pub struct Error {
    pub name: String,
    /// output drain minus reference drain, V
    pub offset: f64,
    /// (Iout / units) / (Iref / units) - 1, in percent
    pub percent: f64,
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(
            f,
            "{} at {:+} V: {:+.4} %",
            self.name, self.offset, self.percent
        )
    }
}

#[derive(Debug, Clone, PartialEq)]
struct Reading {
    name: String,
    offset: f64,
    amps: f64,
}

fn reading(line: &str) -> Result<Reading, String> {
    let fields: Vec<&str> = line.split_whitespace().collect();
    let [name, offset, amps] = fields.as_slice() else {
        return Err(format!("'{line}' is not NAME OFFSET_V AMPS"));
    };
    let number = |text: &str| -> Result<f64, String> {
        text.parse::<f64>()
            .ok()
            .filter(|v| v.is_finite())
            .ok_or_else(|| format!("'{line}': '{text}' is not a number"))
    };
    Ok(Reading {
        name: name.to_string(),
        offset: number(offset)?,
        amps: number(amps)?,
    })
}

/// Every output's error at every drain offset. The file holds one line a current, NAME OFFSET_V
/// AMPS with currents as magnitudes, exactly one for the reference at offset 0 and exactly one
/// for every output at each of -drain and +drain.
pub fn errors(
    text: &str,
    reference: &Share,
    outputs: &[Share],
    drain: f64,
) -> Result<Vec<Error>, String> {
    if !(drain.is_finite() && drain > 0.0) {
        return Err(format!("drain offset {drain} V is not above 0"));
    }
    let mut readings = Vec::new();
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        readings.push(reading(line)?);
    }
    let known = |name: &str| name == reference.name || outputs.iter().any(|o| o.name == name);
    if let Some(stray) = readings.iter().find(|r| !known(&r.name)) {
        return Err(format!("current of {} is not asked for", stray.name));
    }

    let find = |name: &str, offset: f64| -> Result<f64, String> {
        let found: Vec<&Reading> = readings
            .iter()
            .filter(|r| r.name == name && (r.offset - offset).abs() < 1e-9)
            .collect();
        match found.as_slice() {
            [one] if one.amps > 0.0 => Ok(one.amps),
            [one] => Err(format!(
                "current of {name} at {offset:+} V is {} A, not above 0",
                one.amps
            )),
            [] => Err(format!("current of {name} at {offset:+} V is missing")),
            _ => Err(format!("current of {name} at {offset:+} V is given twice")),
        }
    };
    let per_unit = find(&reference.name, 0.0)? / f64::from(reference.units);
    let mut found = Vec::new();
    for output in outputs {
        for offset in [-drain, drain] {
            let amps = find(&output.name, offset)?;
            found.push(Error {
                name: output.name.clone(),
                offset,
                percent: (amps / f64::from(output.units) / per_unit - 1.0) * 100.0,
            });
        }
    }
    if readings.len() != 1 + 2 * outputs.len() {
        return Err(format!(
            "{} currents given, and the bench asks for {}",
            readings.len(),
            1 + 2 * outputs.len()
        ));
    }
    Ok(found)
}

/// The error of the largest magnitude, the first of equals
pub fn worst(errors: &[Error]) -> Option<&Error> {
    errors
        .iter()
        .fold(None, |worst: Option<&Error>, error| match worst {
            Some(w) if w.percent.abs() >= error.percent.abs() => Some(w),
            _ => Some(error),
        })
}

/// Figures as the bench prints them
pub fn report(errors: &[Error]) -> Result<String, String> {
    let worst = worst(errors).ok_or("no output current")?;
    let mut text = String::new();
    for error in errors {
        text.push_str(&format!("ratio error {error}\n"));
    }
    text.push_str(&format!("ratio_error_pct = {:.4}\n", worst.percent.abs()));
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn share(name: &str, units: u32) -> Share {
        Share {
            name: name.into(),
            units,
        }
    }

    fn one_to_two(text: &str) -> Result<Vec<Error>, String> {
        errors(text, &share("MREF", 2), &[share("MOUT", 4)], 0.3)
    }

    #[test]
    fn exact_ratio_is_zero() {
        let found = one_to_two("MREF 0 2e-05\nMOUT -0.3 4e-05\nMOUT 0.3 4e-05\n").unwrap();
        assert_eq!(found.len(), 2);
        assert!(found.iter().all(|e| e.percent.abs() < 1e-9));
        assert!(
            report(&found)
                .unwrap()
                .ends_with("ratio_error_pct = 0.0000\n")
        );
    }

    #[test]
    fn one_percent_either_way() {
        let high = one_to_two("MREF 0 2e-05\nMOUT -0.3 4.04e-05\nMOUT 0.3 4e-05\n").unwrap();
        let low = one_to_two("MREF 0 2e-05\nMOUT -0.3 3.96e-05\nMOUT 0.3 4e-05\n").unwrap();
        for found in [high, low] {
            assert!(
                report(&found)
                    .unwrap()
                    .ends_with("ratio_error_pct = 1.0000\n")
            );
        }
    }

    #[test]
    fn larger_error_wins_whichever_output_holds_it() {
        let outputs = [share("MOUT1", 1), share("MOUT2", 2)];
        let first = "MREF 0 1e-05\nMOUT1 -0.3 1.01e-05\nMOUT1 0.3 1e-05\nMOUT2 -0.3 2.001e-05\nMOUT2 0.3 2e-05\n";
        let second = "MREF 0 1e-05\nMOUT1 -0.3 1.001e-05\nMOUT1 0.3 1e-05\nMOUT2 -0.3 2.02e-05\nMOUT2 0.3 2e-05\n";
        let found = errors(first, &share("MREF", 1), &outputs, 0.3).unwrap();
        assert_eq!(worst(&found).unwrap().name, "MOUT1");
        assert!(
            report(&found)
                .unwrap()
                .ends_with("ratio_error_pct = 1.0000\n")
        );
        let found = errors(second, &share("MREF", 1), &outputs, 0.3).unwrap();
        assert_eq!(worst(&found).unwrap().name, "MOUT2");
        assert!(
            report(&found)
                .unwrap()
                .ends_with("ratio_error_pct = 1.0000\n")
        );
    }

    #[test]
    fn larger_error_wins_at_either_drain() {
        let low = one_to_two("MREF 0 2e-05\nMOUT -0.3 3.9e-05\nMOUT 0.3 4.02e-05\n").unwrap();
        assert_eq!(worst(&low).unwrap().offset, -0.3);
        let high = one_to_two("MREF 0 2e-05\nMOUT -0.3 4.02e-05\nMOUT 0.3 3.9e-05\n").unwrap();
        assert_eq!(worst(&high).unwrap().offset, 0.3);
    }

    #[test]
    fn missing_current_fails() {
        let error = one_to_two("MREF 0 2e-05\nMOUT -0.3 4e-05\n").unwrap_err();
        assert_eq!(error, "current of MOUT at +0.3 V is missing");
        let error = one_to_two("MOUT -0.3 4e-05\nMOUT 0.3 4e-05\n").unwrap_err();
        assert_eq!(error, "current of MREF at +0 V is missing");
        assert!(one_to_two("").is_err());
    }

    #[test]
    fn garbled_or_repeated_currents_fail() {
        for text in [
            "MREF 0 2e-05\nMOUT -0.3 nan\nMOUT 0.3 4e-05\n",
            "MREF 0 2e-05\nMOUT -0.3\nMOUT 0.3 4e-05\n",
            "MREF 0 2e-05\nMOUT -0.3 4e-05 1\nMOUT 0.3 4e-05\n",
            "MREF 0 0\nMOUT -0.3 4e-05\nMOUT 0.3 4e-05\n",
            "MREF 0 2e-05\nMOUT -0.3 4e-05\nMOUT -0.3 4e-05\nMOUT 0.3 4e-05\n",
            "MREF 0 2e-05\nMOUT -0.3 4e-05\nMOUT 0.3 4e-05\nMOTHER 0.3 4e-05\n",
        ] {
            assert!(one_to_two(text).is_err(), "{text}");
        }
    }

    #[test]
    fn shares_parse() {
        assert_eq!(Share::parse("MOUT2:2").unwrap(), share("MOUT2", 2));
        for text in ["MOUT2", "MOUT2:0", "MOUT2:x", ":2"] {
            assert!(Share::parse(text).is_err(), "{text}");
        }
    }
}
