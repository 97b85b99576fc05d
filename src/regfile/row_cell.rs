//! The frame that the row cells share: the bitcell's row pitch, rails, strip heights and the taps at the left edge.

use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact};
use crate::primitives::mos::{Stack, StackLayout, finger_steps, fingers};
use crate::primitives::tap::{Tap, TapKind, implant, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

pub const HEIGHT: Coord = super::bitcell::layout::HEIGHT;

// strips: nmos from the bottom, pmos down from the top
pub const NMOS_Y: Coord = 235;
pub const PMOS_TOP: Coord = 2610;
pub const N_MOST: Coord = 840;
pub const P_MOST: Coord = 1000;

// gate contacts between the strips, on a poly bar
pub const GATE_CONTACT_Y: Coord = 1350;
pub const BAR: (Coord, Coord) = (1275, 1425);

pub const RAIL: Coord = 295;
pub const RAIL_MCON: Coord = 180;
pub const NWELL_Y: Coord = 1425;

// met1 pad of an mcon, wide along x
pub const MCON_HALF_X: Coord = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
pub const MCON_HALF_Y: Coord = MCON / 2 + MET1_MCON_ENCLOSURE;

/// A mirrored neighbour's diffusion sits as far past the side edge as ours sits inside it.
pub const EDGE_DIFF: Coord = DIFF_SPACE / 2;

/// Span of the short met2 pins of the row cells.
pub const PIN_SPAN: (Coord, Coord) = (850, 1850);

// taps at the left edge
pub const TAP_X: Coord = 390;
pub const WELL_TAP_Y: Coord = 2520;

/// Both supply rails over the full width, drawn as ports.
pub fn rails(cell: &mut Cell, width: Coord, vss: impl AsRef<str>, vdd: impl AsRef<str>) {
    let vss_rail = Rect::new(0, 0, width, RAIL);
    let vdd_rail = Rect::new(0, HEIGHT - RAIL, width, HEIGHT);
    cell.rect(Layer::Met1, vss_rail);
    cell.rect(Layer::Met1, vdd_rail);
    cell.port(Layer::Met1, vss, vss_rail);
    cell.port(Layer::Met1, vdd, vdd_rail);
}

/// li from each nmos contact column down to the VSS rail, and its mcon there.
pub fn drop_to_vss<'a>(cell: &mut Cell, contacts: impl Iterator<Item = &'a Rect>) {
    let low = RAIL_MCON - MCON / 2;
    for contact in contacts {
        cell.rect(Layer::Li, Rect::new(contact.x0, low, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
        mcon(cell, Point::new(contact.center().x, RAIL_MCON), Direction::Horizontal);
    }
}

/// li from each pmos contact column up to the VDD rail, and its mcon there.
pub fn rise_to_vdd<'a>(cell: &mut Cell, contacts: impl Iterator<Item = &'a Rect>) {
    let high = HEIGHT - RAIL_MCON + MCON / 2;
    for contact in contacts {
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, high));
        mcon(cell, Point::new(contact.center().x, HEIGHT - RAIL_MCON), Direction::Horizontal);
    }
}

/// A substrate tap under the VSS rail and a well tap under the VDD rail, at the left edge.
pub fn left_taps(cell: &mut Cell) -> [Tap; 2] {
    let substrate = tap(cell, TapKind::Substrate, Point::new(TAP_X, RAIL));
    cell.rect(Layer::Li, Rect::new(substrate.li.x0, RAIL_MCON - MCON / 2, substrate.li.x1, substrate.li.y1));
    mcon(cell, Point::new(TAP_X, RAIL_MCON), Direction::Horizontal);
    let well = tap(cell, TapKind::Well, Point::new(TAP_X, WELL_TAP_Y));
    cell.rect(Layer::Li, Rect::new(well.li.x0, well.li.y0, well.li.x1, HEIGHT - RAIL_MCON + MCON / 2));
    mcon(cell, Point::new(TAP_X, HEIGHT - RAIL_MCON), Direction::Horizontal);
    [substrate, well]
}

/// Implants of the left taps, out to the left, top and bottom edges. Returns the x where the
/// devices' implants begin.
pub fn tap_implants(cell: &mut Cell, taps: &[Tap; 2]) -> Coord {
    let column = taps[0].diff.x1 + IMPLANT_DIFF_ENCLOSURE;
    for t in taps {
        let grown = t.diff.expand(IMPLANT_DIFF_ENCLOSURE);
        let to_edge = match t.kind {
            TapKind::Substrate => Rect::new(0, 0, column, grown.y1),
            TapKind::Well => Rect::new(0, grown.y0, column, HEIGHT),
        };
        cell.rect(implant(t.kind), to_edge);
    }
    column
}

/// Both strips of an inverter and its gate contact, as the row cells draw them.
pub struct Inverter {
    pub contact: Point,
    pub n: StackLayout,
    pub p: StackLayout,
}

impl Inverter {
    pub fn right(&self) -> Coord {
        self.n.diff.x1.max(self.p.diff.x1)
    }

    /// Every other contact of both strips, starting from the second.
    pub fn drains(&self) -> Vec<Rect> {
        let n = self.n.contacts.iter().skip(1).step_by(2);
        let p = self.p.contacts.iter().skip(1).step_by(2);
        n.chain(p).copied().collect()
    }
}

/// LVTN and the n-well over the whole cell, the left taps' implants, and the device implants right of them,
/// all out to the edges.
pub fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], width: Coord) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, width, HEIGHT));
    let column = tap_implants(cell, taps);
    cell.rect(Layer::Nsdm, Rect::new(column, 0, width, NWELL_Y));
    cell.rect(Layer::Psdm, Rect::new(column, NWELL_Y, width, HEIGHT));
}

/// A strip of equal fingers, nmos from the bottom and pmos down from the top.
pub fn strip(cell: &mut Cell, kind: MosKind, size: Size, most: Coord, x0: Coord) -> StackLayout {
    let (count, finger) = fingers(kind, size.width, most);
    let y0 = match kind {
        MosKind::Nlvt => NMOS_Y,
        MosKind::Plvt => PMOS_TOP - finger,
    };
    Stack::new(kind, finger, &finger_steps(count, size.length)).draw(cell, x0, y0)
}

/// Both strips of an inverter right of its gate contact at `contact_x`.
pub fn place_inverter(cell: &mut Cell, n: Size, p: Size, contact_x: Coord) -> Inverter {
    let x0 = contact_x + LICON / 2 + POLY_LICON_PDIFF_SPACE;
    Inverter {
        contact: Point::new(contact_x, GATE_CONTACT_Y),
        n: strip(cell, MosKind::Nlvt, n, N_MOST, x0),
        p: strip(cell, MosKind::Plvt, p, P_MOST, x0),
    }
}

/// Gate contact at the left end of a poly bar that every finger hangs from.
pub fn gate_poly(cell: &mut Cell, inverter: &Inverter) {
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

/// Drains down and up to one li track between the strips, out to `right`. Returns the drain columns.
pub fn output(cell: &mut Cell, inverter: &Inverter, right: Coord, net: &str) -> Vec<Coord> {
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

/// A row cell's outline starts at the origin, has the row height and holds every shape.
#[cfg(test)]
pub fn assert_row_outline(cell: &Cell) {
    let outline = cell.outline.unwrap();
    assert_eq!((outline.x0, outline.y0, outline.y1), (0, 0, HEIGHT));
    assert!(cell.shapes.iter().all(|shape| outline.contains(&shape.rect)));
}
