use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, finger_steps, fingers};
use crate::primitives::tap::Tap;
use crate::regfile::row_cell::{self, BAR, GATE_CONTACT_Y, HEIGHT, N_MOST, NMOS_Y, NWELL_Y, P_MOST, PMOS_TOP, TAP_X};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

const PIN_SPAN: (Coord, Coord) = (850, 1850);

/// A mirrored neighbour's diffusion sits as far past the side edge as ours sits inside it.
const EDGE_DIFF: Coord = DIFF_SPACE / 2;

struct Inverter {
    contact: Point,
    n: StackLayout,
    p: StackLayout,
}

impl Inverter {
    fn right(&self) -> Coord {
        self.n.diff.x1.max(self.p.diff.x1)
    }

    fn drains(&self) -> Vec<Rect> {
        let n = self.n.contacts.iter().skip(1).step_by(2);
        let p = self.p.contacts.iter().skip(1).step_by(2);
        n.chain(p).copied().collect()
    }
}

fn strip(cell: &mut Cell, kind: MosKind, size: Size, most: Coord, x0: Coord) -> StackLayout {
    let (count, finger) = fingers(kind, size.width, most);
    let y0 = match kind {
        MosKind::Nlvt => NMOS_Y,
        MosKind::Plvt => PMOS_TOP - finger,
    };
    Stack::new(kind, finger, &finger_steps(count, size.length)).draw(cell, x0, y0)
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);

    let strips_x = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;
    let first = place_inverter(&mut cell, p.first_n, p.first_p, strips_x - LICON / 2 - POLY_LICON_PDIFF_SPACE);
    let second = place_inverter(&mut cell, p.second_n, p.second_p, first.right() + POLY_LICON_PDIFF_SPACE + LICON / 2);

    // the pmos keeps its well enclosure inside the cell, for DRC of the cell alone
    let width = (second.n.diff.x1 + EDGE_DIFF).max(second.p.diff.x1 + NWELL_PDIFF_ENCLOSURE);
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    for inverter in [&first, &second] {
        gate_poly(&mut cell, inverter);
    }
    input(&mut cell, first.contact);
    outputs(&mut cell, &first, &second);
    let taps = supplies(&mut cell, &[&first, &second], width);
    wells_and_implants(&mut cell, &taps, width);
    cell
}

/// Both strips of an inverter, right of its gate contact at `contact_x`.
fn place_inverter(cell: &mut Cell, n: Size, p: Size, contact_x: Coord) -> Inverter {
    let x0 = contact_x + LICON / 2 + POLY_LICON_PDIFF_SPACE;
    Inverter {
        contact: Point::new(contact_x, GATE_CONTACT_Y),
        n: strip(cell, MosKind::Nlvt, n, N_MOST, x0),
        p: strip(cell, MosKind::Plvt, p, P_MOST, x0),
    }
}

/// Gate contact at the left end of a poly bar that every finger hangs from.
fn gate_poly(cell: &mut Cell, inverter: &Inverter) {
    poly_contact(cell, inverter.contact, Direction::Horizontal);
    let gates = inverter.n.gates.iter().chain(&inverter.p.gates);
    let right = gates.map(|gate| gate.x1).max().unwrap();
    cell.rect(Layer::Poly, Rect::new(inverter.contact.x, BAR.0, right, BAR.1));
    for gate in &inverter.n.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, BAR.1));
    }
    for gate in &inverter.p.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, BAR.0, gate.x1, gate.y0 + POLY_WIDTH));
    }
}

/// Contact stack from a gate contact's li up to a met2 pin.
fn pin_stack(cell: &mut Cell, port: Port, at: Point) {
    mcon(cell, at, Direction::Horizontal);
    via1(cell, at, Direction::Horizontal);
    let line = Rect::new(at.x - MET2_WIDTH / 2, PIN_SPAN.0, at.x + MET2_WIDTH / 2, PIN_SPAN.1);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, port, line);
}

fn input(cell: &mut Cell, at: Point) {
    cell.rect(Layer::Li, Rect::from_center(at, LICON, LICON).expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    pin_stack(cell, Port::Clk, at);
}

fn outputs(cell: &mut Cell, first: &Inverter, second: &Inverter) {
    let ckb = output(cell, first, second.contact.x + LICON / 2 + LI_LICON_ENCLOSURE_ONE, "CKB");
    pin_stack(cell, Port::Ckb, second.contact);
    strap(cell, &ckb, Some(second.contact.x));

    let ck_right = second.drains().iter().map(|c| c.x1).max().unwrap();
    let ck = output(cell, second, ck_right, "CK");
    let last = strap(cell, &ck, None);
    via1(cell, last, Direction::Horizontal);
    let line = Rect::new(last.x - MET2_WIDTH / 2, PIN_SPAN.0, last.x + MET2_WIDTH / 2, PIN_SPAN.1);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::Ck, line);
}

/// Drains down and up to one li track between the strips, out to `right`. Returns the drain columns.
fn output(cell: &mut Cell, inverter: &Inverter, right: Coord, net: &str) -> Vec<Coord> {
    let track = (GATE_CONTACT_Y - LICON / 2, GATE_CONTACT_Y + LICON / 2);
    for contact in inverter.n.contacts.iter().skip(1).step_by(2) {
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, track.1));
    }
    for contact in inverter.p.contacts.iter().skip(1).step_by(2) {
        cell.rect(Layer::Li, Rect::new(contact.x0, track.0, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
    }
    let drains = inverter.drains();
    let left = drains.iter().map(|c| c.x0).min().unwrap();
    let li = Rect::new(left, track.0, right, track.1);
    cell.rect(Layer::Li, li);
    cell.label(Layer::LiLabel, net, li.center());
    let mut columns: Vec<Coord> = drains.iter().map(|c| c.center().x).collect();
    columns.sort();
    columns
}

/// met1 over an output track, with mcons at the drain columns that keep their spacing,
/// out to `end` if given. Returns the last mcon.
fn strap(cell: &mut Cell, columns: &[Coord], end: Option<Coord>) -> Point {
    let mut placed: Vec<Coord> = Vec::new();
    for &x in columns {
        if placed.last().is_none_or(|&previous| x - previous >= MCON + MCON_SPACE) {
            placed.push(x);
        }
    }
    if let Some(end) = end {
        while placed.last().is_some_and(|&previous| end - previous < MCON + MCON_SPACE) {
            placed.pop();
        }
    }
    for &x in &placed {
        mcon(cell, Point::new(x, GATE_CONTACT_Y), Direction::Horizontal);
    }
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let high = MCON / 2 + MET1_MCON_ENCLOSURE;
    let last = *placed.last().unwrap();
    let right = end.unwrap_or(last) + half;
    cell.rect(Layer::Met1, Rect::new(placed[0] - half, GATE_CONTACT_Y - high, right, GATE_CONTACT_Y + high));
    Point::new(last, GATE_CONTACT_Y)
}

fn supplies(cell: &mut Cell, inverters: &[&Inverter], width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, Port::Vss, Port::Vdd);

    // sources to the rails
    for inverter in inverters {
        row_cell::drop_to_vss(cell, inverter.n.contacts.iter().step_by(2));
        row_cell::rise_to_vdd(cell, inverter.p.contacts.iter().step_by(2));
    }
    row_cell::left_taps(cell)
}

fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], width: Coord) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, width, HEIGHT));

    // tap implants at the left edge, device implants right of them, all out to the edges
    let column = row_cell::tap_implants(cell, taps);
    cell.rect(Layer::Nsdm, Rect::new(column, 0, width, NWELL_Y));
    cell.rect(Layer::Psdm, Rect::new(column, NWELL_Y, width, HEIGHT));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn upper() -> Params {
        Params {
            first_n: Size::new(840, 150),
            first_p: Size::new(3000, 350),
            second_n: Size::new(3360, 150),
            second_p: Size::new(8000, 350),
        }
    }

    #[test]
    fn outline_bounds_every_shape() {
        for params in [Params::default(), upper()] {
            let cell = draw(&params);
            let outline = cell.outline.unwrap();
            assert_eq!((outline.x0, outline.y0, outline.y1), (0, 0, HEIGHT));
            assert!(cell.shapes.iter().all(|shape| outline.contains(&shape.rect)));
        }
    }

    #[test]
    fn pins_are_met2_lines() {
        let cell = draw(&Params::default());
        for port in [Port::Clk, Port::Ckb, Port::Ck] {
            let pin = cell.pins.iter().find(|pin| pin.net == port.net()).unwrap();
            assert_eq!(pin.layer, Layer::Met2);
            assert!(pin.rect.height() >= 500);
        }
    }

    #[test]
    fn wide_devices_are_split_into_equal_fingers() {
        let params = upper();
        assert_eq!(fingers(MosKind::Plvt, params.first_p.width, P_MOST), (3, 1000));
        assert_eq!(fingers(MosKind::Nlvt, params.second_n.width, N_MOST), (4, 840));
        assert_eq!(fingers(MosKind::Plvt, params.second_p.width, P_MOST), (8, 1000));
        assert_eq!(fingers(MosKind::Plvt, 5000, P_MOST), (5, 1000));
    }
}
