use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, via1};
use crate::primitives::tap::Tap;
use crate::regfile::row_cell::{self, EDGE_DIFF, GATE_CONTACT_Y, HEIGHT, Inverter, PIN_SPAN, TAP_X};
use crate::tech::Layer;
use crate::tech::rules::*;

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);

    let strips_x = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;
    let first =
        row_cell::place_inverter(&mut cell, p.first_n, p.first_p, strips_x - LICON / 2 - POLY_LICON_PDIFF_SPACE);
    let second =
        row_cell::place_inverter(&mut cell, p.second_n, p.second_p, first.right() + POLY_LICON_PDIFF_SPACE + LICON / 2);

    // the pmos keeps its well enclosure inside the cell, for DRC of the cell alone
    let width = (second.n.diff.x1 + EDGE_DIFF).max(second.p.diff.x1 + NWELL_PDIFF_ENCLOSURE);
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    for inverter in [&first, &second] {
        row_cell::gate_poly(&mut cell, inverter);
    }
    input(&mut cell, first.contact);
    outputs(&mut cell, &first, &second);
    let taps = supplies(&mut cell, &[&first, &second], width);
    row_cell::wells_and_implants(&mut cell, &taps, width);
    cell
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
    let ckb = row_cell::output(cell, first, second.contact.x + LICON / 2 + LI_LICON_ENCLOSURE_ONE, "CKB");
    pin_stack(cell, Port::Ckb, second.contact);
    strap(cell, &ckb, Some(second.contact.x));

    let ck_right = second.drains().iter().map(|c| c.x1).max().unwrap();
    let ck = row_cell::output(cell, second, ck_right, "CK");
    let last = strap(cell, &ck, None);
    via1(cell, last, Direction::Horizontal);
    let line = Rect::new(last.x - MET2_WIDTH / 2, PIN_SPAN.0, last.x + MET2_WIDTH / 2, PIN_SPAN.1);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::Ck, line);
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::primitives::mos::fingers;
    use crate::regfile::row_cell::{N_MOST, P_MOST};
    use crate::tech::{MosKind, Size};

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
            row_cell::assert_row_outline(&draw(&params));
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
