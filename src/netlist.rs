//! A small SPICE writer for the subcircuits of our own cells.

use std::fmt::Write;

/// One instance line of a subcircuit: a device or a call of another subcircuit.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    /// Instance name with its SPICE prefix, as "XM1".
    pub name: String,
    /// Nets on the model's terminals, in the model's terminal order.
    pub nodes: Vec<String>,
    /// Model or subcircuit name, as "sg13_hv_nmos".
    pub model: String,
    /// Parameters as (name, value), written `name=value` in this order; lengths via [`microns`].
    pub params: Vec<(String, String)>,
}

/// A SPICE subcircuit of one cell: its name, ports and instances.
#[derive(Clone, Debug, PartialEq)]
pub struct Subckt {
    /// Subcircuit name, as written after `.subckt` and `.ends`.
    pub name: String,
    /// Port names in `.subckt` order.
    pub ports: Vec<String>,
    /// Instances in the order they are written.
    pub instances: Vec<Instance>,
}

impl Subckt {
    /// Empty subcircuit with the given name and ports.
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|port| port.to_string()).collect(),
            instances: Vec::new(),
        }
    }

    /// Appends an instance; parameter values are written as given ([`microns`] for lengths in nm).
    pub fn add(&mut self, name: &str, nodes: &[&str], model: &str, params: &[(&str, String)]) {
        self.instances.push(Instance {
            name: name.to_string(),
            nodes: nodes.iter().map(|node| node.to_string()).collect(),
            model: model.to_string(),
            params: params.iter().map(|(key, value)| (key.to_string(), value.clone())).collect(),
        });
    }

    /// SPICE text: a `*` title line naming the cell, `.subckt`, one line per instance and `.ends`.
    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        writeln!(text, "* {} written by ibaprim", self.name).unwrap();
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for instance in &self.instances {
            let mut line = format!("{} {} {}", instance.name, instance.nodes.join(" "), instance.model);
            for (key, value) in &instance.params {
                write!(line, " {}={}", key, value).unwrap();
            }
            writeln!(text, "{}", line).unwrap();
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

/// Writes a length in nm as micrometres with the SPICE suffix u (2000 gives 2u, 450 gives 0.45u).
pub fn microns(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let whole = nm.abs() / 1000;
    let fraction = nm.abs() % 1000;
    if fraction == 0 {
        format!("{}{}u", sign, whole)
    } else {
        let digits = format!("{:03}", fraction);
        format!("{}{}.{}u", sign, whole, digits.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn microns_are_short() {
        assert_eq!(microns(2000), "2u");
        assert_eq!(microns(450), "0.45u");
        assert_eq!(microns(1005), "1.005u");
        assert_eq!(microns(-300), "-0.3u");
    }

    #[test]
    fn subckt_text() {
        let mut subckt = Subckt::new("hvn", &["D", "G", "S", "B"]);
        subckt.add("XM1", &["D", "G", "S", "B"], "sg13_hv_nmos", &[("w", microns(2000)), ("l", microns(1000))]);
        assert_eq!(
            subckt.to_spice(),
            "* hvn written by ibaprim\n.subckt hvn D G S B\nXM1 D G S B sg13_hv_nmos w=2u l=1u\n.ends hvn\n"
        );
    }
}
