//! Closed p+ substrate ring, contacted up to met1.

mod examples;

pub use examples::{EMPTY_NAME, GuardRingEmpty, GuardRingNfet, NFET_NAME, NfetPort, example_cells};

use crate::generator::ParamError;
use crate::geometry::{Coord, Rect};
use crate::layout::Cell;
use crate::tech::Layer;
use crate::tech::rules::*;

const NAME: &str = "guard_ring";

/// Narrowest ring that holds a licon with the diffusion enclosure on both sides.
pub const MIN_WIDTH: Coord = LICON + 2 * LICON_DIFF_ENCLOSURE;

/// Densest licon pitch along a side.
pub const MIN_PITCH: Coord = LICON + LICON_SPACE;

// licon.7 wants 120 nm of tap past a licon in one direction, and a narrow ring has only 40 nm
// across, so the bottom and top rows stop this far short of the outer corners.
const LICON_END: Coord = LICON_TAP_ENCLOSURE_ONE;

// Smallest hole that the psdm ring can leave inside its tap ring.
const MIN_INSIDE: Coord = 2 * IMPLANT_DIFF_ENCLOSURE + IMPLANT_SPACE;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct GuardRing {
    pub width: Coord,
    pub contact_pitch: Coord,
}

impl Default for GuardRing {
    fn default() -> Self {
        GuardRing { width: MIN_WIDTH, contact_pitch: MIN_PITCH }
    }
}

/// Sides of a ring, in the order that `GuardRing::sides` gives them.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

impl Side {
    pub const ALL: [Side; 4] = [Side::Bottom, Side::Top, Side::Left, Side::Right];

    fn horizontal(self) -> bool {
        matches!(self, Side::Bottom | Side::Top)
    }
}

/// Cuts of one layer along one side, in order along the side.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Row {
    pub side: Side,
    pub cuts: Vec<Rect>,
}

impl GuardRing {
    pub fn new(width: Coord, contact_pitch: Coord) -> Result<GuardRing, ParamError> {
        if width < MIN_WIDTH {
            return Err(ParamError::new(NAME, format!("{width} nm wide, under the {MIN_WIDTH} nm that a licon needs")));
        }
        if contact_pitch < MIN_PITCH {
            return Err(ParamError::new(
                NAME,
                format!("licon pitch of {contact_pitch} nm, under the {MIN_PITCH} nm of licon size and spacing"),
            ));
        }
        for (what, value) in [("width", width), ("licon pitch", contact_pitch)] {
            if value % GRID != 0 {
                return Err(ParamError::new(NAME, format!("{what} of {value} nm is off the {GRID} nm grid")));
            }
        }
        Ok(GuardRing { width, contact_pitch })
    }

    /// The licon pitch, unless that is denser than mcons may be placed.
    pub fn mcon_pitch(&self) -> Coord {
        self.contact_pitch.max(MCON + MCON_SPACE)
    }

    pub fn outer(&self, inside: Rect) -> Rect {
        inside.expand(self.width)
    }

    /// The four sides, each as wide as the ring. The bottom and top sides run the full outer
    /// width, so every corner square is covered twice.
    pub fn sides(&self, inside: Rect) -> [Rect; 4] {
        let outer = self.outer(inside);
        let w = self.width;
        Side::ALL.map(|side| match side {
            Side::Bottom => Rect::new(outer.x0, outer.y0, outer.x1, inside.y0),
            Side::Top => Rect::new(outer.x0, inside.y1, outer.x1, outer.y1),
            Side::Left => Rect::new(outer.x0, outer.y0, outer.x0 + w, outer.y1),
            Side::Right => Rect::new(outer.x1 - w, outer.y0, outer.x1, outer.y1),
        })
    }

    pub fn licons(&self, inside: Rect) -> [Row; 4] {
        self.rows(inside, LICON, self.contact_pitch, LICON_END, LICON_SPACE)
    }

    pub fn mcons(&self, inside: Rect) -> [Row; 4] {
        self.rows(inside, MCON, self.mcon_pitch(), MET1_MCON_ENCLOSURE_ONE, MCON_SPACE)
    }

    /// Square cuts of `size` along every side, centred across the ring. The bottom and top rows
    /// stop `end` short of the outer corners. The left and right rows stop `space` short of the
    /// bottom and top rows, so that no two cuts meet at a corner.
    fn rows(&self, inside: Rect, size: Coord, pitch: Coord, end: Coord, space: Coord) -> [Row; 4] {
        let outer = self.outer(inside);
        let across = (self.width - size) / 2 / GRID * GRID;
        let bottom_y = outer.y0 + across;
        let top_y = outer.y1 - across - size;
        let left_x = outer.x0 + across;
        let right_x = outer.x1 - across - size;
        let row_span = (outer.x0 + end, outer.x1 - end);
        let column_span = (bottom_y + size + space, top_y - space);

        Side::ALL.map(|side| {
            let (span, fixed) = match side {
                Side::Bottom => (row_span, bottom_y),
                Side::Top => (row_span, top_y),
                Side::Left => (column_span, left_x),
                Side::Right => (column_span, right_x),
            };
            let cuts = spread(span, size, pitch)
                .into_iter()
                .map(|along| {
                    if side.horizontal() {
                        Rect::new(along, fixed, along + size, fixed + size)
                    } else {
                        Rect::new(fixed, along, fixed + size, along + size)
                    }
                })
                .collect();
            Row { side, cuts }
        })
    }

    /// Draws the ring with its inner edge on `inside` and returns its outer edge. The caller keeps
    /// its own shapes clear of the ring. The psdm reaches an implant enclosure past both edges,
    /// and the bottom side's met1 is the port of `net`.
    pub fn draw(&self, cell: &mut Cell, inside: Rect, net: &str) -> Rect {
        let outer = self.draw_ring(cell, inside);
        cell.port(Layer::Met1, net, self.sides(inside)[0]);
        outer
    }

    /// The ring alone, for a caller that ties it to its net itself.
    pub fn draw_ring(&self, cell: &mut Cell, inside: Rect) -> Rect {
        assert!(
            inside.width() >= MIN_INSIDE && inside.height() >= MIN_INSIDE,
            "{}: a guard ring around {inside:?} leaves its psdm less than {IMPLANT_SPACE} nm of hole",
            cell.name
        );
        let sides = self.sides(inside);
        for side in sides {
            cell.rect(Layer::Tap, side);
            cell.rect(Layer::Psdm, side.expand(IMPLANT_DIFF_ENCLOSURE));
            cell.rect(Layer::Li, side);
            cell.rect(Layer::Met1, side);
        }
        for row in self.licons(inside) {
            for cut in row.cuts {
                cell.rect(Layer::Licon, cut);
            }
        }
        for row in self.mcons(inside) {
            for cut in row.cuts {
                cell.rect(Layer::Mcon, cut);
            }
        }
        self.outer(inside)
    }
}

/// Lower edges of as many cuts of `size` at `pitch` as fit in `span`, centred in it.
fn spread(span: (Coord, Coord), size: Coord, pitch: Coord) -> Vec<Coord> {
    let length = span.1 - span.0;
    if length < size {
        return Vec::new();
    }
    let count = (length - size) / pitch + 1;
    let used = (count - 1) * pitch + size;
    let first = span.0 + (length - used) / 2 / GRID * GRID;
    (0..count).map(|i| first + i * pitch).collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::Point;

    fn inside() -> Rect {
        Rect::new(0, 0, 3000, 2000)
    }

    fn coarse() -> GuardRing {
        GuardRing::new(500, 505).unwrap()
    }

    fn drawn(ring: &GuardRing) -> Cell {
        let mut cell = Cell::new("t");
        ring.draw(&mut cell, inside(), "VSS");
        cell
    }

    fn on(cell: &Cell, layer: Layer) -> Vec<Rect> {
        cell.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    fn gap(a: &Rect, b: &Rect) -> f64 {
        let dx = (a.x0 - b.x1).max(b.x0 - a.x1).max(0) as f64;
        let dy = (a.y0 - b.y1).max(b.y0 - a.y1).max(0) as f64;
        dx.hypot(dy)
    }

    /// Points around the loop midway through the ring's width, one every grid step.
    fn centre_loop(ring: &GuardRing) -> Vec<Point> {
        let middle = inside().expand(ring.width / 2);
        let mut points = Vec::new();
        for x in (middle.x0..=middle.x1).step_by(GRID as usize) {
            points.extend([Point::new(x, middle.y0), Point::new(x, middle.y1)]);
        }
        for y in (middle.y0..=middle.y1).step_by(GRID as usize) {
            points.extend([Point::new(middle.x0, y), Point::new(middle.x1, y)]);
        }
        points
    }

    #[test]
    fn the_ring_is_closed() {
        for ring in [GuardRing::default(), coarse()] {
            let cell = drawn(&ring);
            for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
                let shapes = on(&cell, layer);
                for point in centre_loop(&ring) {
                    assert!(shapes.iter().any(|r| r.contains_point(point)), "{layer:?} open at {point:?}");
                }
            }

            // every corner square is covered by the two sides that meet there
            let [bottom, top, left, right] = ring.sides(inside());
            for (row, column) in [(bottom, left), (bottom, right), (top, left), (top, right)] {
                let overlap = row.intersection(&column).expect("sides overlap at the corner");
                assert_eq!((overlap.width(), overlap.height()), (ring.width, ring.width));
            }
        }
    }

    #[test]
    fn edges_follow_inside_and_width() {
        for ring in [GuardRing::default(), coarse()] {
            let mut cell = Cell::new("t");
            let outer = ring.draw(&mut cell, inside(), "VSS");
            assert_eq!(outer, inside().expand(ring.width));
            let taps = on(&cell, Layer::Tap);
            assert_eq!(taps.iter().copied().reduce(|a, b| a.union(&b)), Some(outer));
            assert!(taps.iter().all(|tap| tap.intersection(&inside()).is_none()));
            let [bottom, top, left, right] = ring.sides(inside());
            assert_eq!((bottom.y1, top.y0, left.x1, right.x0), (inside().y0, inside().y1, inside().x0, inside().x1));
        }
    }

    #[test]
    fn licons_keep_the_pitch_along_each_side() {
        for ring in [GuardRing::default(), coarse()] {
            for (rows, pitch) in
                [(ring.licons(inside()), ring.contact_pitch), (ring.mcons(inside()), ring.mcon_pitch())]
            {
                for row in rows {
                    assert!(row.cuts.len() >= 2, "{:?} row has {} cuts", row.side, row.cuts.len());
                    for pair in row.cuts.windows(2) {
                        let step = if row.side.horizontal() {
                            pair[1].center().x - pair[0].center().x
                        } else {
                            pair[1].center().y - pair[0].center().y
                        };
                        assert_eq!(step, pitch, "{:?} row", row.side);
                    }
                }
            }
        }
    }

    #[test]
    fn cuts_keep_spacing_and_enclosure_at_the_corners() {
        for ring in [GuardRing::default(), coarse()] {
            let cell = drawn(&ring);
            let outer = ring.outer(inside());
            for (layer, space, ring_enclosure) in
                [(Layer::Licon, LICON_SPACE, LICON_DIFF_ENCLOSURE), (Layer::Mcon, MCON_SPACE, MET1_MCON_ENCLOSURE)]
            {
                let cuts = on(&cell, layer);
                for (i, a) in cuts.iter().enumerate() {
                    assert!(outer.expand(-ring_enclosure).contains(a), "{layer:?} {a:?} outside the ring");
                    assert!(a.intersection(&inside().expand(ring_enclosure)).is_none(), "{layer:?} {a:?} too far in");
                    for b in &cuts[i + 1..] {
                        assert!(gap(a, b) >= space as f64, "{layer:?} {a:?} and {b:?} too close");
                    }
                }
            }

            // licon.7 along the bottom and top rows
            for row in &ring.licons(inside())[..2] {
                assert!(row.cuts[0].x0 - outer.x0 >= LICON_TAP_ENCLOSURE_ONE);
                assert!(outer.x1 - row.cuts.last().unwrap().x1 >= LICON_TAP_ENCLOSURE_ONE);
            }
        }
    }

    #[test]
    fn shapes_stay_on_the_grid() {
        let ring = GuardRing::new(255, 345).unwrap();
        let cell = drawn(&ring);
        for shape in &cell.shapes {
            let r = shape.rect;
            assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|c| c % GRID == 0), "{:?} {r:?}", shape.layer);
        }
    }

    #[test]
    fn the_net_is_a_met1_port() {
        let cell = drawn(&GuardRing::default());
        assert_eq!(cell.pins.len(), 1);
        assert_eq!((cell.pins[0].net.as_str(), cell.pins[0].layer), ("VSS", Layer::Met1));
        assert!(on(&cell, Layer::Met1).contains(&cell.pins[0].rect));
        assert!(on(&cell, Layer::Nwell).is_empty());
    }

    #[test]
    fn new_refuses_under_the_minimum() {
        assert_eq!(GuardRing::new(MIN_WIDTH, MIN_PITCH), Ok(GuardRing::default()));
        assert_eq!(MIN_WIDTH, 250);
        assert_eq!(MIN_PITCH, 340);
        let narrow = GuardRing::new(MIN_WIDTH - GRID, MIN_PITCH).unwrap_err();
        assert!(narrow.reason.contains("245 nm wide"), "{narrow}");
        let dense = GuardRing::new(MIN_WIDTH, MIN_PITCH - GRID).unwrap_err();
        assert!(dense.reason.contains("pitch of 335 nm"), "{dense}");
        assert!(GuardRing::new(252, MIN_PITCH).is_err());
    }

    #[test]
    #[should_panic(expected = "leaves its psdm less than")]
    fn a_hole_too_small_for_the_implant_is_refused() {
        GuardRing::default().draw(&mut Cell::new("t"), Rect::new(0, 0, 600, 3000), "VSS");
    }
}
