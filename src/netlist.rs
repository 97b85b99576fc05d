//! Subcircuits and the SPICE writer.

use std::fmt::Write;

use crate::geometry::Coord;
use crate::tech::{to_um, MosKind};

#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub width: Coord,
    pub length: Coord,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SubcktInstance {
    pub name: String,
    pub subckt: String,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
    pub instances: Vec<SubcktInstance>,
}

impl Subckt {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Subckt {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            ..Default::default()
        }
    }

    /// One MOS device, terminals in the order drain, gate, source, body.
    pub fn mos(&mut self, name: &str, kind: MosKind, terminals: [&str; 4], width: Coord, length: Coord) {
        assert!(width >= kind.min_width(), "{name}: width {width} under the model's minimum");
        assert!(length >= 150, "{name}: length {length} under the minimum");
        self.devices.push(Mos {
            name: name.to_string(),
            kind,
            drain: terminals[0].to_string(),
            gate: terminals[1].to_string(),
            source: terminals[2].to_string(),
            body: terminals[3].to_string(),
            width,
            length,
        });
    }

    pub fn instance(&mut self, name: &str, subckt: &Subckt, nets: &[&str]) {
        assert_eq!(nets.len(), subckt.ports.len(), "{name}: port count of {}", subckt.name);
        self.instances.push(SubcktInstance {
            name: name.to_string(),
            subckt: subckt.name.clone(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
        });
    }
}

/// SPICE text of the given subcircuits, in order, after a one-line header.
pub fn write_spice(header: &str, subckts: &[&Subckt]) -> String {
    let mut out = String::new();
    writeln!(out, "* {header}").unwrap();
    for s in subckts {
        writeln!(out).unwrap();
        writeln!(out, ".subckt {} {}", s.name, s.ports.join(" ")).unwrap();
        for d in &s.devices {
            writeln!(
                out,
                "X{} {} {} {} {} {} w={} l={}",
                d.name,
                d.drain,
                d.gate,
                d.source,
                d.body,
                d.kind.model(),
                format_um(d.width),
                format_um(d.length)
            )
            .unwrap();
        }
        for i in &s.instances {
            writeln!(out, "X{} {} {}", i.name, i.nets.join(" "), i.subckt).unwrap();
        }
        writeln!(out, ".ends").unwrap();
    }
    out
}

fn format_um(value: Coord) -> String {
    let text = format!("{:.3}", to_um(value));
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_devices_and_instances() {
        let mut inv = Subckt::new("inv", &["A", "Y", "VDD", "VSS"]);
        inv.mos("MN", MosKind::Nlvt, ["Y", "A", "VSS", "VSS"], 420, 150);
        inv.mos("MP", MosKind::Plvt, ["Y", "A", "VDD", "VDD"], 840, 350);
        let mut top = Subckt::new("top", &["IN", "OUT", "VDD", "VSS"]);
        top.instance("I0", &inv, &["IN", "OUT", "VDD", "VSS"]);
        let text = write_spice("test", &[&inv, &top]);
        assert!(text.contains(".subckt inv A Y VDD VSS\n"));
        assert!(text.contains("XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15\n"));
        assert!(text.contains("XMP Y A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35\n"));
        assert!(text.contains("XI0 IN OUT VDD VSS inv\n"));
        assert_eq!(text.matches(".ends").count(), 2);
    }

    #[test]
    #[should_panic]
    fn refuses_a_width_with_no_model() {
        let mut s = Subckt::new("bad", &["D"]);
        s.mos("M", MosKind::Nlvt, ["D", "D", "D", "D"], 360, 150);
    }
}
