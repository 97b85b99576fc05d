//! Subcircuits and the SPICE writer.

use std::fmt::Write;

use crate::geometry::Coord;
use crate::tech::{MosKind, to_um};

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
    pub fn new(name: impl Into<String>, ports: &[impl AsRef<str>]) -> Self {
        Subckt {
            name: name.into(),
            ports: ports.iter().map(|p| p.as_ref().to_string()).collect(),
            ..Default::default()
        }
    }

    /// One MOS device, terminals in the order drain, gate, source, body.
    pub fn mos(&mut self, name: &str, kind: MosKind, terminals: [&str; 4], width: Coord, length: Coord) {
        if let Err(reason) = kind.check(width, length) {
            panic!("{name}: {reason}");
        }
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

    pub fn instance(&mut self, name: &str, subckt: &Subckt, nets: &[impl AsRef<str>]) {
        assert_eq!(nets.len(), subckt.ports.len(), "{name}: port count of {}", subckt.name);
        self.instances.push(SubcktInstance {
            name: name.to_string(),
            subckt: subckt.name.clone(),
            nets: nets.iter().map(|n| n.as_ref().to_string()).collect(),
        });
    }
}

/// Subcircuits, each after the subcircuits it instances.
#[derive(Clone, Debug, Default)]
pub struct Netlist {
    pub subckts: Vec<Subckt>,
}

impl Netlist {
    pub fn add(&mut self, subckt: Subckt) {
        for instance in &subckt.instances {
            assert!(
                self.subckt(&instance.subckt).is_some(),
                "{} instances unknown subcircuit {}",
                subckt.name,
                instance.subckt
            );
        }
        if let Some(old) = self.subckts.iter_mut().find(|s| s.name == subckt.name) {
            *old = subckt;
        } else {
            self.subckts.push(subckt);
        }
    }

    pub fn subckt(&self, name: &str) -> Option<&Subckt> {
        self.subckts.iter().find(|s| s.name == name)
    }

    /// SPICE text of `top` and everything below it.
    pub fn to_spice(&self, top: &str) -> String {
        let mut names = Vec::new();
        self.collect(top, &mut names);
        let subckts: Vec<&Subckt> = names.iter().filter_map(|name| self.subckt(name)).collect();
        write_spice(&format!("{top}, written by doorport-tiler"), &subckts)
    }

    fn collect(&self, name: &str, out: &mut Vec<String>) {
        if out.iter().any(|n| n == name) {
            return;
        }
        let subckt = self.subckt(name).unwrap_or_else(|| panic!("no subcircuit {name}"));
        for instance in &subckt.instances {
            self.collect(&instance.subckt, out);
        }
        out.push(name.to_string());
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
    #[should_panic(expected = "nfet_01v8_lvt is 360 nm wide")]
    fn refuses_a_width_with_no_model() {
        let mut s = Subckt::new("bad", &["D"]);
        s.mos("M", MosKind::Nlvt, ["D", "D", "D", "D"], 360, 150);
    }

    #[test]
    #[should_panic(expected = "pfet_01v8_lvt is 150 nm long")]
    fn refuses_a_short_pmos() {
        let mut s = Subckt::new("bad", &["D"]);
        s.mos("M", MosKind::Plvt, ["D", "D", "D", "D"], 420, 150);
    }

    #[test]
    fn netlist_writes_what_the_top_instances_first() {
        let mut inv = Subckt::new("inv", &["A", "Y", "VDD", "VSS"]);
        inv.mos("MN", MosKind::Nlvt, ["Y", "A", "VSS", "VSS"], 420, 150);
        let mut top = Subckt::new("top", &["IN", "OUT", "VDD", "VSS"]);
        top.instance("I0", &inv, &["IN", "OUT", "VDD", "VSS"]);
        let mut netlist = Netlist::default();
        netlist.add(inv.clone());
        netlist.add(top.clone());
        netlist.add(Subckt::new("unused", &["A"]));
        assert_eq!(netlist.to_spice("top"), write_spice("top, written by doorport-tiler", &[&inv, &top]));
        assert_eq!(netlist.to_spice("inv"), write_spice("inv, written by doorport-tiler", &[&inv]));
    }

    #[test]
    #[should_panic(expected = "top instances unknown subcircuit inv")]
    fn netlist_refuses_an_unknown_instance() {
        let inv = Subckt::new("inv", &["A", "Y", "VDD", "VSS"]);
        let mut top = Subckt::new("top", &["IN", "OUT", "VDD", "VSS"]);
        top.instance("I0", &inv, &["IN", "OUT", "VDD", "VSS"]);
        Netlist::default().add(top);
    }
}
