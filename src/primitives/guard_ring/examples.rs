use super::GuardRing;
use crate::generator::Generator;
use crate::geometry::{Coord, Point, Rect};
use crate::layout::{Cell, Library, Pin};
use crate::netlist::{Netlist, Subckt};
use crate::ports;
use crate::primitives::contact::{Direction, poly_contact};
use crate::primitives::mos::{Stack, finger_steps, fingers};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

pub const EMPTY_NAME: &str = "guard_ring_empty";
pub const NFET_NAME: &str = "guard_ring_nfet";

const EMPTY_INSIDE: Coord = 3000;

const NFET_SIZE: Size = Size::new(840, 150);
const NFET_FINGER_MAX: Coord = 420;

// mcon landings sized for the met1 minimum area
const LANDING: (Coord, Coord) = (MCON + 2 * 100, MCON + 2 * MET1_MCON_ENCLOSURE);

ports! {
    pub enum NfetPort {
        D = "D",
        G = "G",
        S = "S",
        Vss = "VSS",
    }
}

/// The ring alone around an empty box.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct GuardRingEmpty {
    pub ring: GuardRing,
}

/// One nMOS inside the ring, which is its only substrate tap.
#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct GuardRingNfet {
    pub ring: GuardRing,
}

pub fn example_cells() -> Vec<Box<dyn Generator>> {
    vec![Box::new(GuardRingEmpty::default()), Box::new(GuardRingNfet::default())]
}

impl Generator for GuardRingEmpty {
    fn name(&self) -> String {
        EMPTY_NAME.to_string()
    }

    fn ports(&self) -> Vec<String> {
        vec!["VSS".to_string()]
    }

    fn schematic(&self, netlist: &mut Netlist) {
        netlist.add(Subckt::new(EMPTY_NAME, &self.ports()));
    }

    fn layout(&self, library: &mut Library) -> Vec<Pin> {
        let mut cell = Cell::new(EMPTY_NAME);
        let margin = self.ring.width + IMPLANT_DIFF_ENCLOSURE;
        let inside = Rect::new(margin, margin, margin + EMPTY_INSIDE, margin + EMPTY_INSIDE);
        let outer = self.ring.draw(&mut cell, inside, "VSS");
        frame(&mut cell, outer);
        library.add(cell)
    }
}

impl Generator for GuardRingNfet {
    fn name(&self) -> String {
        NFET_NAME.to_string()
    }

    fn ports(&self) -> Vec<String> {
        NfetPort::names()
    }

    fn schematic(&self, netlist: &mut Netlist) {
        let mut subckt = Subckt::new(NFET_NAME, &self.ports());
        subckt.mos("M0", MosKind::Nlvt, ["D", "G", "S", "VSS"], NFET_SIZE.width, NFET_SIZE.length);
        netlist.add(subckt);
    }

    fn layout(&self, library: &mut Library) -> Vec<Pin> {
        // The device is drawn once at the origin to find where the ring may start, then again
        // where that puts the cell's lower left corner on the origin.
        let keep_out = nfet(&mut Cell::new(NFET_NAME), 0, 0);
        let margin = self.ring.width + IMPLANT_DIFF_ENCLOSURE;
        let (dx, dy) = (margin - keep_out.x0, margin - keep_out.y0);

        let mut cell = Cell::new(NFET_NAME);
        let inside = nfet(&mut cell, dx, dy);
        assert_eq!(inside, keep_out.translate(dx, dy));

        // n+ and LVTN fill the hole up to the ring's p+
        let implant = inside.expand(-IMPLANT_DIFF_ENCLOSURE);
        cell.rect(Layer::Nsdm, implant);
        cell.rect(Layer::Lvtn, implant);

        let outer = self.ring.draw(&mut cell, inside, NfetPort::Vss.net());
        frame(&mut cell, outer);
        library.add(cell)
    }
}

/// Outline over the ring's psdm, which reaches furthest.
fn frame(cell: &mut Cell, outer: Rect) {
    let outline = outer.expand(IMPLANT_DIFF_ENCLOSURE);
    cell.outline = Some(outline);
    cell.rect(Layer::Boundary, outline);
}

fn landing(cell: &mut Cell, center: Point) -> Rect {
    cell.rect(Layer::Mcon, Rect::from_center(center, MCON, MCON));
    let met1 = Rect::from_center(center, LANDING.0, LANDING.1);
    cell.rect(Layer::Met1, met1);
    met1
}

/// The device with its strip's lower left corner at (x0, y0), contacted up to its met1 ports.
/// Returns the box that the ring must stay outside of.
fn nfet(cell: &mut Cell, x0: Coord, y0: Coord) -> Rect {
    let (count, finger) = fingers(MosKind::Nlvt, NFET_SIZE.width, NFET_FINGER_MAX);
    assert!(count % 2 == 0, "{NFET_NAME}: sources at both ends need an even number of fingers, not {count}");
    let stack = Stack::new(MosKind::Nlvt, finger, &finger_steps(count, NFET_SIZE.length)).draw(cell, x0, y0);
    let diff = stack.diff;
    let middle = diff.center().x;

    // gates joined above the strip, contacted in the middle
    let contact = Point::new(middle, diff.y1 + POLY_LICON_NDIFF_SPACE + LICON / 2);
    let (pad, cut) = poly_contact(cell, contact, Direction::Horizontal);
    let first = stack.gates[0];
    let last = stack.gates[stack.gates.len() - 1];
    cell.rect(Layer::Poly, Rect::new(first.x0, diff.y1 + POLY_DIFF_SPACE, last.x1, pad.y1));
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    let gate = landing(cell, contact);
    cell.port(Layer::Met1, NfetPort::G, gate);

    // drains on their own columns, strapped on met1
    let mut drain: Option<Rect> = None;
    for column in stack.contacts.iter().skip(1).step_by(2) {
        cell.rect(Layer::Li, column.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
        let pad = landing(cell, column.center());
        drain = Some(drain.map_or(pad, |d| d.union(&pad)));
    }
    let drain = drain.expect("at least one drain");
    cell.rect(Layer::Met1, drain);
    cell.port(Layer::Met1, NfetPort::D, drain);

    // sources down to an li bar under the strip, an li space below the drain columns
    let bar_top = stack.contacts[1].y0 - LI_LICON_ENCLOSURE_ONE - LI_SPACE;
    let sources: Vec<Rect> = stack.contacts.iter().step_by(2).copied().collect();
    let bar = Rect::new(sources[0].x0, bar_top - LI_WIDTH, sources[sources.len() - 1].x1, bar_top);
    cell.rect(Layer::Li, bar);
    for column in &sources {
        cell.rect(Layer::Li, Rect::new(column.x0, bar.y0, column.x1, column.y1 + LI_LICON_ENCLOSURE_ONE));
    }
    let source = landing(cell, Point::new(middle, bar.center().y));
    cell.port(Layer::Met1, NfetPort::S, source);

    // Magic counts the ring's tap as p+ diffusion when it checks the poly contact (licon.9).
    let clearance = |layer: Layer| match layer {
        Layer::Diff => Some(DIFF_SPACE),
        Layer::Poly => Some(POLY_TAP_SPACE),
        Layer::Licon => Some(POLY_LICON_PDIFF_SPACE),
        Layer::Li => Some(LI_SPACE),
        Layer::Met1 => Some(MET1_SPACE),
        _ => None,
    };
    cell.shapes
        .iter()
        .filter_map(|s| clearance(s.layer).map(|space| s.rect.expand(space)))
        .reduce(|a, b| a.union(&b))
        .expect("device shapes")
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::generator::port_mismatches;
    use crate::primitives::guard_ring::MIN_WIDTH;

    fn built(generator: &dyn Generator) -> (Cell, Vec<Pin>, Subckt) {
        let mut library = Library::new("t");
        let mut netlist = Netlist::default();
        let pins = generator.layout(&mut library);
        generator.schematic(&mut netlist);
        let name = generator.name();
        (library.cell(&name).unwrap().clone(), pins, netlist.subckt(&name).unwrap().clone())
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn outline_bounds_every_shape_from_the_origin() {
        for generator in example_cells() {
            let (cell, _, _) = built(generator.as_ref());
            let outline = cell.outline.unwrap();
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline, "{}", cell.name);
            assert_eq!((outline.x0, outline.y0), (0, 0), "{}", cell.name);
            assert!(on(&cell, Layer::Nwell).is_empty());
        }
    }

    #[test]
    fn pins_match_the_schematic() {
        for generator in example_cells() {
            let (cell, pins, subckt) = built(generator.as_ref());
            let found = port_mismatches(&generator.ports(), &subckt, &cell, &pins);
            assert!(found.is_empty(), "{}: {found:#?}", cell.name);
        }
        let (_, _, subckt) = built(&GuardRingNfet::default());
        assert_eq!(subckt.ports, ["D", "G", "S", "VSS"]);
        assert_eq!(subckt.devices.len(), 1);
        assert_eq!(subckt.devices[0].body, "VSS");
        let (_, _, empty) = built(&GuardRingEmpty::default());
        assert!(empty.devices.is_empty());
    }

    #[test]
    fn the_empty_ring_is_a_few_microns() {
        let (cell, _, _) = built(&GuardRingEmpty::default());
        let outline = cell.outline.unwrap();
        assert_eq!(outline.width(), EMPTY_INSIDE + 2 * (MIN_WIDTH + IMPLANT_DIFF_ENCLOSURE));
        assert_eq!(outline.height(), outline.width());
    }

    #[test]
    fn the_device_keeps_clear_of_the_ring() {
        for ring in [GuardRing::default(), GuardRing::new(500, 505).unwrap()] {
            let (cell, _, _) = built(&GuardRingNfet { ring });
            let taps = on(&cell, Layer::Tap);
            let diff = on(&cell, Layer::Diff);
            assert_eq!(diff.len(), 1);
            for tap in &taps {
                assert!(tap.intersection(&diff[0].expand(DIFF_SPACE)).is_none(), "{tap:?} near the diffusion");
            }
            let nsdm = on(&cell, Layer::Nsdm);
            assert!(nsdm[0].expand(-IMPLANT_DIFF_ENCLOSURE).contains(&diff[0]));
            for psdm in on(&cell, Layer::Psdm) {
                assert!(psdm.intersection(&nsdm[0]).is_none(), "p+ {psdm:?} over n+");
            }
            let lvtn = on(&cell, Layer::Lvtn);
            let gates: Vec<Rect> = on(&cell, Layer::Poly).iter().filter_map(|p| p.intersection(&diff[0])).collect();
            assert_eq!(gates.len(), 2);
            assert!(gates.iter().all(|g| lvtn[0].contains(g)));
        }
    }
}
