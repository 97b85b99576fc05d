//! MOS devices in a row along one strip of diffusion, with their contacts.

use crate::geometry::{Coord, Rect};
use crate::layout::Cell;
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind};

/// One step along the strip, left to right.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Step {
    /// Diffusion contact column
    Contact,
    /// Gate of the given length
    Gate(Coord),
    /// Extra diffusion before the next step
    Space(Coord),
}

#[derive(Clone, Debug)]
pub struct Stack {
    pub kind: MosKind,
    pub width: Coord,
    pub steps: Vec<Step>,
}

#[derive(Clone, Debug)]
pub struct StackLayout {
    pub diff: Rect,
    /// Gate poly over the diffusion plus the end caps, one per gate step.
    pub gates: Vec<Rect>,
    /// Contact columns, one per contact step: the span of their licons.
    pub contacts: Vec<Rect>,
}

impl Stack {
    pub fn new(kind: MosKind, width: Coord, steps: &[Step]) -> Self {
        let shortest = steps.iter().filter_map(|step| match step {
            Step::Gate(length) => Some(*length),
            _ => None,
        });
        if let Err(reason) = kind.check(width, shortest.min().unwrap_or(kind.min_length())) {
            panic!("stack of {steps:?}: {reason}");
        }
        Stack { kind, width, steps: steps.to_vec() }
    }

    /// Number of licons that fit across the strip.
    pub fn contacts_across(&self) -> Coord {
        ((self.width - 2 * LICON_DIFF_ENCLOSURE + LICON_SPACE) / (LICON + LICON_SPACE)).max(1)
    }

    /// Left edge of each contact and gate, and the strip's length.
    fn positions(&self) -> (Vec<(Step, Coord)>, Coord) {
        let mut x = 0;
        let mut last: Option<Step> = None;
        let mut placed = Vec::new();
        for &step in &self.steps {
            match step {
                Step::Space(extra) => {
                    x += extra;
                    continue;
                }
                Step::Contact => {
                    x += match last {
                        None => LICON_DIFF_ENCLOSURE,
                        Some(Step::Gate(_)) => LICON_GATE_SPACE,
                        _ => panic!("two contacts in a row"),
                    };
                    placed.push((step, x));
                    x += LICON;
                }
                Step::Gate(length) => {
                    x += match last {
                        None => DIFF_EXTENSION,
                        Some(Step::Contact) => LICON_GATE_SPACE,
                        Some(Step::Gate(_)) => POLY_SPACE,
                        _ => unreachable!(),
                    };
                    placed.push((step, x));
                    x += length;
                }
            }
            last = Some(step);
        }
        x += match last {
            Some(Step::Contact) => LICON_DIFF_ENCLOSURE,
            Some(Step::Gate(_)) => DIFF_EXTENSION,
            _ => panic!("empty stack"),
        };
        (placed, x)
    }

    /// Draw the strip with its lower left corner at (x0, y0): diffusion, gate poly and licons.
    pub fn draw(&self, cell: &mut Cell, x0: Coord, y0: Coord) -> StackLayout {
        let (placed, length) = self.positions();
        let diff = Rect::new(x0, y0, x0 + length, y0 + self.width);
        cell.rect(Layer::Diff, diff);
        let across = self.contacts_across();
        let column = across * LICON + (across - 1) * LICON_SPACE;
        // centred, then down onto the manufacturing grid for widths that are odd multiples of it
        let cy0 = y0 + (self.width - column) / 2 / GRID * GRID;
        let mut gates = Vec::new();
        let mut contacts = Vec::new();
        for (step, x) in placed {
            match step {
                Step::Gate(length) => {
                    let gate = Rect::new(x0 + x, y0 - POLY_ENDCAP, x0 + x + length, y0 + self.width + POLY_ENDCAP);
                    cell.rect(Layer::Poly, gate);
                    gates.push(gate);
                }
                Step::Contact => {
                    for i in 0..across {
                        let y = cy0 + i * (LICON + LICON_SPACE);
                        cell.rect(Layer::Licon, Rect::new(x0 + x, y, x0 + x + LICON, y + LICON));
                    }
                    contacts.push(Rect::new(x0 + x, cy0, x0 + x + LICON, cy0 + column));
                }
                Step::Space(_) => unreachable!(),
            }
        }
        StackLayout { diff, gates, contacts }
    }
}

/// Width of each of `count` equal fingers of a device of total `width`, if they are wide enough
/// for the model, sit on the grid and leave the end contacts 60 nm of diffusion above and below
/// (they have only 40 nm beside them).
fn split(kind: MosKind, width: Coord, count: Coord) -> Option<Coord> {
    let finger = width / count;
    if finger * count != width || finger % GRID != 0 || kind.check(finger, kind.min_length()).is_err() {
        return None;
    }
    let stack = Stack::new(kind, finger, &[Step::Contact, Step::Gate(kind.min_length()), Step::Contact]);
    let across = stack.contacts_across();
    let column = across * LICON + (across - 1) * LICON_SPACE;
    (finger - column >= 2 * LICON_DIFF_ENCLOSURE_ONE).then_some(finger)
}

/// Fewest equal fingers no wider than `most` that `split` accepts, as (count, finger width).
pub fn fingers(kind: MosKind, width: Coord, most: Coord) -> (Coord, Coord) {
    let fewest = (width + most - 1) / most;
    (fewest..=width / kind.min_width())
        .find_map(|count| split(kind, width, count).map(|finger| (count, finger)))
        .unwrap_or_else(|| panic!("{width} nm does not split into equal fingers of at most {most} nm"))
}

/// Contact, gate, contact, ... with `count` gates.
pub fn finger_steps(count: Coord, length: Coord) -> Vec<Step> {
    let mut steps = vec![Step::Contact];
    for _ in 0..count {
        steps.extend([Step::Gate(length), Step::Contact]);
    }
    steps
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacted_pitch_of_a_series_pair() {
        let stack = Stack::new(MosKind::Nlvt, 420, &[Step::Contact, Step::Gate(150), Step::Contact]);
        let mut cell = Cell::new("t");
        let drawn = stack.draw(&mut cell, 0, 0);
        assert_eq!(drawn.contacts[0].x0, 40);
        assert_eq!(drawn.gates[0].x0, 265);
        assert_eq!(drawn.contacts[1].x0, 470);
        assert_eq!(drawn.diff.x1, 680);
        assert_eq!(drawn.gates[0].y0, -130);
    }

    #[test]
    fn uncontacted_gates_keep_poly_spacing() {
        let stack = Stack::new(MosKind::Nlvt, 840, &[Step::Contact, Step::Gate(150), Step::Gate(150), Step::Contact]);
        let mut cell = Cell::new("t");
        let drawn = stack.draw(&mut cell, 0, 0);
        assert_eq!(drawn.gates[1].x0 - drawn.gates[0].x1, POLY_SPACE);
        assert_eq!(stack.contacts_across(), 2);
        assert_eq!(cell.shapes.iter().filter(|s| s.layer == Layer::Licon).count(), 4);
    }

    #[test]
    fn contacts_stay_on_the_grid_for_an_odd_width() {
        let stack = Stack::new(MosKind::Nlvt, 555, &[Step::Contact, Step::Gate(150), Step::Contact]);
        let drawn = stack.draw(&mut Cell::new("t"), 0, 0);
        assert_eq!(drawn.contacts[0].y0, 190);
        assert!(drawn.contacts[0].y0 >= LICON_DIFF_ENCLOSURE);
    }

    #[test]
    fn fingers_are_the_fewest_that_fit() {
        assert_eq!(fingers(MosKind::Plvt, 8000, 1000), (8, 1000));
        assert_eq!(fingers(MosKind::Nlvt, 2520, 840), (3, 840));
        assert_eq!(fingers(MosKind::Nlvt, 840, 840), (1, 840));
        assert_eq!(fingers(MosKind::Nlvt, 1300, 840), (2, 650));
        assert_eq!(
            finger_steps(2, 150),
            [Step::Contact, Step::Gate(150), Step::Contact, Step::Gate(150), Step::Contact]
        );
    }

    #[test]
    #[should_panic(expected = "does not split into equal fingers")]
    fn widths_off_the_grid_are_refused() {
        fingers(MosKind::Plvt, 1003, 1000);
    }

    #[test]
    fn pmos_at_its_minimum_length_is_drawn() {
        let stack = Stack::new(MosKind::Plvt, 420, &[Step::Contact, Step::Gate(350), Step::Contact]);
        let drawn = stack.draw(&mut Cell::new("t"), 0, 0);
        assert_eq!(drawn.gates[0].width(), 350);
    }

    #[test]
    #[should_panic(expected = "pfet_01v8_lvt is 340 nm long")]
    fn pmos_under_its_minimum_length_is_refused() {
        Stack::new(MosKind::Plvt, 420, &[Step::Contact, Step::Gate(340), Step::Contact]);
    }

    #[test]
    #[should_panic(expected = "nfet_01v8_lvt is 410 nm wide")]
    fn nmos_under_its_minimum_width_is_refused() {
        Stack::new(MosKind::Nlvt, 410, &[Step::Contact, Step::Gate(150), Step::Contact]);
    }
}
