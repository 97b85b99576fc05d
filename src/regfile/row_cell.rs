//! The frame that the row cells share: the bitcell's row pitch, rails, strip heights and the taps at the left edge.

use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon};
use crate::primitives::tap::{Tap, TapKind, implant, tap};
use crate::tech::Layer;
use crate::tech::rules::*;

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
