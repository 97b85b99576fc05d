//! The shape every cell generator takes: ports named once, sizes checked once, and two views drawn apart.

use std::collections::BTreeSet;
use std::fmt;

use crate::layout::{Cell, Library, Pin};
use crate::netlist::{Netlist, Subckt};
use crate::tech::{Layer, MosKind, Size};

/// Sizes that a cell's floorplan was not drawn for.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct ParamError {
    pub cell: String,
    pub reason: String,
}

impl ParamError {
    pub fn new(cell: &str, reason: impl Into<String>) -> Self {
        ParamError { cell: cell.to_string(), reason: reason.into() }
    }
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.cell, self.reason)
    }
}

impl std::error::Error for ParamError {}

/// Refuses the first device that is narrower or shorter than its model allows.
pub fn check_sizes(cell: &str, devices: &[(MosKind, Size)]) -> Result<(), ParamError> {
    for &(kind, size) in devices {
        kind.check(size.width, size.length).map_err(|reason| ParamError::new(cell, reason))?;
    }
    Ok(())
}

/// A cell with a schematic and a layout built from the same checked parameters.
pub trait Generator {
    fn name(&self) -> String;

    /// Ports in subcircuit order. The schematic takes them as they are, and the layout pins each of them.
    fn ports(&self) -> Vec<String>;

    /// Adds the cell's subcircuit, and those of the cells it instances, to `netlist`.
    fn schematic(&self, netlist: &mut Netlist);

    /// Adds the cell, and the cells it places, to `library`, and returns the cell's pins.
    fn layout(&self, library: &mut Library) -> Vec<Pin>;
}

/// A cell's ports as an enum in subcircuit order, each with its net name.
#[macro_export]
macro_rules! ports {
    ($vis:vis enum $name:ident { $($port:ident = $net:literal),+ $(,)? }) => {
        #[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
        $vis enum $name {
            $($port),+
        }

        impl $name {
            pub const ALL: &'static [$name] = &[$($name::$port),+];

            pub fn net(self) -> &'static str {
                match self {
                    $($name::$port => $net),+
                }
            }

            pub fn from_net(net: &str) -> Option<$name> {
                $name::ALL.iter().copied().find(|port| port.net() == net)
            }

            pub fn names() -> Vec<String> {
                $name::ALL.iter().map(|port| port.net().to_string()).collect()
            }
        }

        impl AsRef<str> for $name {
            fn as_ref(&self) -> &str {
                self.net()
            }
        }
    };
}

/// The Generator of a leaf cell whose module holds `NAME`, a `Port` enum from `ports!`, and
/// `schematic::schematic` and `layout::draw`, each taking the cell's `params`. Given its devices as
/// `kind field` pairs of `Params`, it also writes `new`, which refuses a size under its model's.
#[macro_export]
macro_rules! leaf_generator {
    ($cell:ident { $($kind:ident $field:ident),+ $(,)? }) => {
        impl $cell {
            pub fn new(params: Params) -> Result<$cell, $crate::generator::ParamError> {
                $crate::generator::check_sizes(NAME, &[$(($crate::tech::MosKind::$kind, params.$field)),+])?;
                Ok($cell { params })
            }
        }

        $crate::leaf_generator!($cell);
    };
    ($cell:ty) => {
        impl $crate::generator::Generator for $cell {
            fn name(&self) -> String {
                NAME.to_string()
            }

            fn ports(&self) -> Vec<String> {
                Port::names()
            }

            fn schematic(&self, netlist: &mut $crate::netlist::Netlist) {
                netlist.add(schematic::schematic(&self.params));
            }

            fn layout(&self, library: &mut $crate::layout::Library) -> Vec<$crate::layout::Pin> {
                library.add(layout::draw(&self.params))
            }
        }
    };
}

/// Every way in which a cell's schematic and layout disagree about its ports; empty when they agree.
pub fn port_mismatches(ports: &[String], subckt: &Subckt, cell: &Cell, pins: &[Pin]) -> Vec<String> {
    let mut found = Vec::new();
    if subckt.ports != ports {
        found.push(format!("schematic ports {:?}, expected {ports:?}", subckt.ports));
    }

    let expected: BTreeSet<&str> = ports.iter().map(String::as_str).collect();
    let pinned: BTreeSet<&str> = pins.iter().map(|p| p.net.as_str()).collect();
    if pinned != expected {
        found.push(format!("pins {pinned:?}, expected {expected:?}"));
    }
    if pins != cell.pins.as_slice() {
        found.push("the pins handed back are not the cell's pins".to_string());
    }

    // every pin carries a label of its net and a pin shape over it
    for pin in pins {
        let label_layer = pin.layer.label();
        let labelled = cell
            .labels
            .iter()
            .any(|l| Some(l.layer) == label_layer && l.text == pin.net && pin.rect.contains_point(l.at));
        if !labelled {
            found.push(format!("{} pin at {:?} has no label", pin.net, pin.rect));
        }
        let shaped =
            pin.layer.pin().is_some_and(|layer| cell.shapes.iter().any(|s| s.layer == layer && s.rect == pin.rect));
        if !shaped {
            found.push(format!("{} pin at {:?} has no pin shape", pin.net, pin.rect));
        }
    }

    // labels on pin layers name ports only
    let pin_labels: BTreeSet<&str> = cell
        .labels
        .iter()
        .filter(|l| Layer::ALL.iter().any(|layer| layer.pin().is_some() && layer.label() == Some(l.layer)))
        .map(|l| l.text.as_str())
        .collect();
    if pin_labels != expected {
        found.push(format!("pin labels {pin_labels:?}, expected {expected:?}"));
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Rect;

    fn ports() -> Vec<String> {
        vec!["A".to_string(), "VSS".to_string()]
    }

    fn cell() -> Cell {
        let mut cell = Cell::new("t");
        cell.port(Layer::Met1, "A", Rect::new(0, 0, 300, 140));
        cell.port(Layer::Met2, "VSS", Rect::new(0, 200, 140, 600));
        cell
    }

    fn mismatches(subckt: &Subckt, cell: &Cell) -> Vec<String> {
        port_mismatches(&ports(), subckt, cell, &cell.pins)
    }

    #[test]
    fn agreeing_views_pass() {
        let cell = cell();
        assert!(mismatches(&Subckt::new("t", &["A", "VSS"]), &cell).is_empty());
    }

    #[test]
    fn schematic_ports_in_another_order_fail() {
        let found = mismatches(&Subckt::new("t", &["VSS", "A"]), &cell());
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("schematic ports"));
    }

    #[test]
    fn a_missing_pin_fails() {
        let mut cell = Cell::new("t");
        cell.port(Layer::Met1, "A", Rect::new(0, 0, 300, 140));
        let found = mismatches(&Subckt::new("t", &["A", "VSS"]), &cell);
        assert!(found.iter().any(|f| f.starts_with("pins")), "{found:?}");
        assert!(found.iter().any(|f| f.starts_with("pin labels")), "{found:?}");
    }

    #[test]
    fn an_extra_label_on_a_pin_layer_fails() {
        let mut cell = cell();
        cell.label(Layer::Met1Label, "B", crate::geometry::Point::new(50, 50));
        let found = mismatches(&Subckt::new("t", &["A", "VSS"]), &cell);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].starts_with("pin labels"));
    }

    #[test]
    fn a_pin_without_its_label_or_shape_fails() {
        let mut cell = cell();
        cell.labels.retain(|l| l.text != "VSS");
        cell.shapes.retain(|s| s.layer != Layer::Met1Pin);
        let found = mismatches(&Subckt::new("t", &["A", "VSS"]), &cell);
        assert!(found.iter().any(|f| f.starts_with("VSS pin") && f.ends_with("has no label")), "{found:?}");
        assert!(found.iter().any(|f| f.starts_with("A pin") && f.ends_with("has no pin shape")), "{found:?}");
    }

    #[test]
    fn pins_that_are_not_the_cells_fail() {
        let cell = cell();
        let pins = vec![cell.pins[1].clone(), cell.pins[0].clone()];
        let found = port_mismatches(&ports(), &Subckt::new("t", &["A", "VSS"]), &cell, &pins);
        assert_eq!(found, ["the pins handed back are not the cell's pins"]);
    }

    #[test]
    fn sizes_under_the_model_are_refused() {
        let good = (MosKind::Plvt, Size::new(420, 350));
        assert_eq!(check_sizes("t", &[good, (MosKind::Nlvt, Size::new(420, 150))]), Ok(()));
        let error = check_sizes("t", &[good, (MosKind::Plvt, Size::new(420, 150))]).unwrap_err();
        assert_eq!(error.cell, "t");
        assert!(error.reason.contains("pfet_01v8_lvt is 150 nm long"), "{error}");
    }

    #[test]
    fn li_labels_of_inner_nets_are_allowed() {
        let mut cell = cell();
        cell.label(Layer::LiLabel, "Q", crate::geometry::Point::new(50, 50));
        assert!(mismatches(&Subckt::new("t", &["A", "VSS"]), &cell).is_empty());
    }
}
