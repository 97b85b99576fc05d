//! Contact and via pieces.

use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::tech::Layer;
use crate::tech::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

fn enclose(cut: Rect, least: Coord, most: Coord, wide: Direction) -> Rect {
    match wide {
        Direction::Horizontal => cut.expand_xy(most, least),
        Direction::Vertical => cut.expand_xy(least, most),
    }
}

pub fn licon_at(center: Point) -> Rect {
    Rect::from_center(center, LICON, LICON)
}

/// Poly contact: licon, poly pad, nitride cut and li over the cut. The caller's li
/// route must reach past the cut on one side. Returns (poly pad, cut).
pub fn poly_contact(cell: &mut Cell, center: Point, poly_wide: Direction) -> (Rect, Rect) {
    let cut = licon_at(center);
    let poly = enclose(cut, LICON_POLY_ENCLOSURE, LICON_POLY_ENCLOSURE_ONE, poly_wide);
    cell.rect(Layer::Licon, cut);
    cell.rect(Layer::Poly, poly);
    cell.rect(Layer::Npc, cut.expand(NPC_ENCLOSURE));
    cell.rect(Layer::Li, cut);
    (poly, cut)
}

/// mcon with its met1 pad. Returns the met1 pad.
pub fn mcon(cell: &mut Cell, center: Point, met1_wide: Direction) -> Rect {
    let cut = Rect::from_center(center, MCON, MCON);
    let met1 = enclose(cut, MET1_MCON_ENCLOSURE, MET1_MCON_ENCLOSURE_ONE, met1_wide);
    cell.rect(Layer::Mcon, cut);
    cell.rect(Layer::Met1, met1);
    met1
}

/// via1 with its met1 and met2 pads. Returns (met1 pad, met2 pad).
pub fn via1(cell: &mut Cell, center: Point, wide: Direction) -> (Rect, Rect) {
    let cut = Rect::from_center(center, VIA1, VIA1);
    let met1 = enclose(cut, MET1_VIA1_ENCLOSURE, MET1_VIA1_ENCLOSURE_ONE, wide);
    let met2 = enclose(cut, MET2_VIA1_ENCLOSURE, MET2_VIA1_ENCLOSURE_ONE, wide);
    cell.rect(Layer::Via1, cut);
    cell.rect(Layer::Met1, met1);
    cell.rect(Layer::Met2, met2);
    (met1, met2)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn via1_pads_meet_enclosure() {
        let mut cell = Cell::new("t");
        let (m1, m2) = via1(&mut cell, Point::new(0, 0), Direction::Vertical);
        assert_eq!(m1, Rect::new(-130, -160, 130, 160));
        assert_eq!(m2, m1);
        assert!(m1.area() >= MET1_AREA_MIN);
    }

    #[test]
    fn poly_contact_has_cut_and_npc() {
        let mut cell = Cell::new("t");
        let (poly, cut) = poly_contact(&mut cell, Point::new(0, 0), Direction::Vertical);
        assert_eq!(poly, Rect::new(-135, -165, 135, 165));
        assert_eq!(cut, Rect::new(-85, -85, 85, 85));
        assert!(cell.shapes.iter().any(|s| s.layer == Layer::Npc && s.rect == Rect::new(-185, -185, 185, 185)));
    }
}
