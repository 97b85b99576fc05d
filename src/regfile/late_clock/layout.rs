use super::{NAME, Params, Port};
use crate::generator::Generator;
use crate::geometry::{Coord, Point, Rect};
use crate::layout::{Cell, Library};
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step, finger_steps, fingers};
use crate::primitives::tap::Tap;
use crate::regfile::address_latch::{self, AddressLatch};
use crate::regfile::row_cell::{
    self, BAR, GATE_CONTACT_Y, HEIGHT, Inverter, MCON_HALF_X, MCON_HALF_Y, N_MOST, NMOS_Y, P_MOST, PMOS_TOP, TAP_X,
};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

// horizontal met1 tracks
const DELAYED_TRACK: Coord = 550;
const NAND_N_TRACK: Coord = 930;
const CKB_TRACK: Coord = GATE_CONTACT_Y;
const CKLB_TRACK: Coord = 1800;
const CKL_TRACK: Coord = 2250;

// li pad of a poly contact, wide along x
const PAD_LI_HALF: Coord = LICON / 2 + LI_LICON_ENCLOSURE_ONE;

/// The NAND as two mirrored halves, each device drawn as two fingers.
struct Nand {
    /// CKL | CKB | NAND_N | DELAYED | VSS | DELAYED | NAND_N | CKB | CKL
    n: StackLayout,
    /// CKL | CKB | VDD | DELAYED | CKL | DELAYED | VDD | CKB | CKL
    p: StackLayout,
}

impl Nand {
    fn right(&self) -> Coord {
        self.n.diff.x1.max(self.p.diff.x1)
    }
}

/// Where the address latch column has its clock lines, and its width.
struct Column {
    ckb: Coord,
    ckl: Coord,
    cklb: Coord,
    width: Coord,
}

/// The latch as drawn at its default sizes, which is how the register file places it.
fn latch_column() -> Column {
    let latch = AddressLatch::default();
    let mut library = Library::new(NAME);
    let pins = latch.layout(&mut library);
    let x = |port: address_latch::Port| {
        let pin = pins.iter().find(|pin| pin.net == port.net()).expect("latch clock pin");
        pin.rect.center().x
    };
    let outline = library.cell(&latch.name()).and_then(|cell| cell.outline).expect("latch outline");
    Column {
        ckb: x(address_latch::Port::Ckb),
        ckl: x(address_latch::Port::Ckl),
        cklb: x(address_latch::Port::Cklb),
        width: outline.width(),
    }
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    let column = latch_column();

    // delay chain, NAND and the CKLB inverter, left to right from the taps
    let strips_x = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;
    let delay =
        row_cell::place_inverter(&mut cell, p.delay_n, p.delay_p, strips_x - LICON / 2 - POLY_LICON_PDIFF_SPACE);
    let delayed = row_cell::place_inverter(&mut cell, p.delayed_n, p.delayed_p, next_contact(delay.right()));
    let nand = place_nand(&mut cell, p, delayed.right() + DIFF_SPACE);
    let cklb = row_cell::place_inverter(&mut cell, p.cklb_n, p.cklb_p, next_contact(nand.right()));

    let width = column.width;
    let least = (cklb.n.diff.x1 + DIFF_SPACE / 2).max(cklb.p.diff.x1 + NWELL_PDIFF_ENCLOSURE);
    assert!(least <= width, "{NAME}: devices of {least} nm do not fit the latch column of {width} nm");
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    for inverter in [&delay, &delayed, &cklb] {
        row_cell::gate_poly(&mut cell, inverter);
    }
    let nand_gates = nand_gate_poly(&mut cell, &nand);

    clock_input(&mut cell, &delay, &nand_gates, column.ckb);
    delay_chain(&mut cell, &delay, &delayed, &nand_gates);
    nand_nodes(&mut cell, &nand);
    late_outputs(&mut cell, &nand, &cklb, &column);
    let taps = supplies(&mut cell, &[&delay, &delayed, &cklb], &nand, width);
    row_cell::wells_and_implants(&mut cell, &taps, width);
    cell
}

/// Gate contact a poly-licon space right of the diffusion that ends at `right`.
fn next_contact(right: Coord) -> Coord {
    right + POLY_LICON_PDIFF_SPACE + LICON / 2
}

/// Finger width of a NAND device, which is always drawn as two fingers.
fn half(kind: MosKind, size: Size, most: Coord) -> Coord {
    let (count, finger) = fingers(kind, size.width, most);
    assert!(count == 2, "{NAME}: a NAND device of {} nm is not two fingers of at most {most} nm", size.width);
    finger
}

/// The pmos strip at `x0`, and the nmos strip under it with its gates inside the pmos gates, so
/// that every gate column runs straight up. Diffusion is added between the nmos gates to get there.
fn place_nand(cell: &mut Cell, p: &Params, x0: Coord) -> Nand {
    use MosKind::{Nlvt, Plvt};
    use Step::*;

    let finger = half(Plvt, p.ckl_p, P_MOST);
    let pmos = Stack::new(Plvt, finger, &finger_steps(4, p.ckl_p.length)).draw(cell, x0, PMOS_TOP - finger);

    // outer nmos gates flush with the outer edges of their pmos gates, inner ones centred, VSS in the middle
    let length = p.ckl_n.length;
    let gates = &pmos.gates;
    let inner = [gates[1].center().x - length / 2, gates[2].center().x - length / 2];
    let vss = pmos.contacts[2].x0;
    let last = gates[3].x1 - length;
    let first_n_node = gates[0].x0 + length + LICON_GATE_SPACE;
    let second_n_node = last - LICON_GATE_SPACE - LICON;
    let spaces = [
        inner[0] - LICON_GATE_SPACE - (first_n_node + LICON),
        vss - LICON_GATE_SPACE - (inner[0] + length),
        inner[1] - LICON_GATE_SPACE - (vss + LICON),
        second_n_node - LICON_GATE_SPACE - (inner[1] + length),
    ];
    assert!(spaces.iter().all(|&s| s >= 0), "{NAME}: nmos gates of {length} nm do not fit under the pmos gates");
    let steps = [
        Contact,
        Gate(length),
        Contact,
        Space(spaces[0]),
        Gate(length),
        Space(spaces[1]),
        Contact,
        Space(spaces[2]),
        Gate(length),
        Space(spaces[3]),
        Contact,
        Gate(length),
        Contact,
    ];
    let width = half(Nlvt, p.ckl_n, N_MOST);
    let nmos = Stack::new(Nlvt, width, &steps).draw(cell, x0, NMOS_Y);
    assert_eq!(nmos.contacts[4].x0, pmos.contacts[4].x0);
    Nand { n: nmos, p: pmos }
}

/// Gate contacts of the NAND between its strips.
struct NandGates {
    ckb: [Point; 2],
    delayed: Point,
}

/// The CKB columns each take a contact just inside the CKL li at the ends. The DELAYED columns
/// are joined by a bar with one contact over the first of them.
fn nand_gate_poly(cell: &mut Cell, nand: &Nand) -> NandGates {
    let (n, p) = (&nand.n.gates, &nand.p.gates);
    let inset = LI_SPACE + PAD_LI_HALF;
    let ckb = [
        Point::new(nand.n.contacts[0].x1 + inset, GATE_CONTACT_Y),
        Point::new(nand.n.contacts[4].x0 - inset, GATE_CONTACT_Y),
    ];
    for (at, (n, p)) in ckb.iter().zip([(n[0], p[0]), (n[3], p[3])]) {
        let (pad, _) = poly_contact(cell, *at, Direction::Horizontal);
        let x0 = pad.x0.min(n.x0);
        let x1 = pad.x1.max(n.x1);
        assert!(p.x0 <= x0 && x1 <= p.x1, "{NAME}: CKB pad at {at:?} leaves its pmos gate");
        cell.rect(Layer::Poly, Rect::new(n.x0, n.y1 - POLY_WIDTH, n.x1, p.y0 + POLY_WIDTH));
        cell.rect(Layer::Poly, Rect::new(x0, pad.y0, x1, p.y0 + POLY_WIDTH));
    }

    let delayed = Point::new(n[1].center().x, GATE_CONTACT_Y);
    let (pad, _) = poly_contact(cell, delayed, Direction::Horizontal);
    assert!(p[1].x0 <= pad.x0 && pad.x1 <= p[1].x1, "{NAME}: DELAYED pad leaves its pmos gate");
    cell.rect(Layer::Poly, Rect::new(n[1].x0, BAR.0, n[2].x1, BAR.1));
    for gate in [n[1], n[2]] {
        cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, BAR.1));
    }
    for gate in [p[1], p[2]] {
        cell.rect(Layer::Poly, Rect::new(gate.x0, BAR.0, gate.x1, gate.y0 + POLY_WIDTH));
    }
    NandGates { ckb, delayed }
}

/// met1 along `y` between `from` and `to`, wide enough for mcons at both ends.
fn track(cell: &mut Cell, from: Coord, to: Coord, y: Coord) {
    cell.rect(
        Layer::Met1,
        Rect::new(from.min(to) - MCON_HALF_X, y - MCON_HALF_Y, from.max(to) + MCON_HALF_X, y + MCON_HALF_Y),
    );
}

/// via1 at `line` on a met1 track at `y`, and the clock line over the full height there.
fn clock_line(cell: &mut Cell, port: Port, line: Coord, y: Coord) {
    via1(cell, Point::new(line, y), Direction::Vertical);
    let met2 = Rect::new(line - MET2_WIDTH / 2, 0, line + MET2_WIDTH / 2, HEIGHT);
    cell.rect(Layer::Met2, met2);
    cell.port(Layer::Met2, port, met2);
}

/// CKB from its line to the first inverter and both CKB contacts of the NAND, on one met1 track.
fn clock_input(cell: &mut Cell, delay: &Inverter, nand: &NandGates, line: Coord) {
    let contacts = [delay.contact, nand.ckb[0], nand.ckb[1]];
    for at in contacts {
        cell.rect(Layer::Li, Rect::from_center(at, LICON, LICON).expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
        mcon(cell, at, Direction::Horizontal);
    }
    let right = contacts.iter().map(|at| at.x).max().unwrap();
    track(cell, delay.contact.x.min(line), right.max(line), CKB_TRACK);
    clock_line(cell, Port::Ckb, line, CKB_TRACK);
}

/// DELAY in li to the second gate. DELAYED from the second nmos drain on a low met1 track, and up
/// in li over the first DELAYED finger to its contact.
fn delay_chain(cell: &mut Cell, delay: &Inverter, delayed: &Inverter, nand: &NandGates) {
    row_cell::output(cell, delay, delayed.contact.x + PAD_LI_HALF, "DELAY");
    let right = delayed.drains().iter().map(|c| c.x1).max().unwrap();
    row_cell::output(cell, delayed, right, "DELAYED");

    let drain = delayed.n.contacts[1].center().x;
    let gate = nand.delayed;
    let riser = Rect::new(gate.x - LICON / 2, DELAYED_TRACK - MCON / 2, gate.x + LICON / 2, gate.y + PAD_LI_HALF);
    cell.rect(Layer::Li, riser);
    for x in [drain, gate.x] {
        mcon(cell, Point::new(x, DELAYED_TRACK), Direction::Horizontal);
    }
    track(cell, drain, gate.x, DELAYED_TRACK);
}

/// NAND_N joined in met1 over the nmos. CKL joined by li at both ends of the strips and in met1
/// over the pmos.
fn nand_nodes(cell: &mut Cell, nand: &Nand) {
    let (n, p) = (&nand.n.contacts, &nand.p.contacts);
    for contact in [n[1], n[3]] {
        let top = (contact.y1 + LI_LICON_ENCLOSURE_ONE).max(NAND_N_TRACK + MCON / 2);
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, top));
        mcon(cell, Point::new(contact.center().x, NAND_N_TRACK), Direction::Horizontal);
    }
    track(cell, n[1].center().x, n[3].center().x, NAND_N_TRACK);
    cell.label(Layer::LiLabel, "NAND_N", n[1].center());

    for (low, high) in [(n[0], p[0]), (n[4], p[4])] {
        let li = Rect::new(low.x0, low.y0 - LI_LICON_ENCLOSURE_ONE, low.x1, high.y1 + LI_LICON_ENCLOSURE_ONE);
        cell.rect(Layer::Li, li);
    }
    let middle = p[2];
    cell.rect(Layer::Li, middle.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
    for contact in [p[0], p[2], p[4]] {
        mcon(cell, Point::new(contact.center().x, CKL_TRACK), Direction::Horizontal);
    }
    cell.label(Layer::LiLabel, "CKL", n[0].center());
}

/// CKL over the pmos out to its line, and in li from the right end of the NAND to the last gate.
/// CKLB from the last pmos drain back to its line.
fn late_outputs(cell: &mut Cell, nand: &Nand, cklb: &Inverter, column: &Column) {
    let (left, right) = (nand.p.contacts[0].center().x, nand.p.contacts[4].center().x);
    track(cell, left.min(column.ckl), right.max(column.ckl), CKL_TRACK);
    clock_line(cell, Port::Ckl, column.ckl, CKL_TRACK);
    let end = nand.n.contacts[4];
    let li = Rect::new(end.x0, GATE_CONTACT_Y - LICON / 2, cklb.contact.x + PAD_LI_HALF, GATE_CONTACT_Y + LICON / 2);
    cell.rect(Layer::Li, li);

    let right = cklb.drains().iter().map(|c| c.x1).max().unwrap();
    row_cell::output(cell, cklb, right, "CKLB");
    let drain = cklb.p.contacts[1].center().x;
    mcon(cell, Point::new(drain, CKLB_TRACK), Direction::Horizontal);
    track(cell, drain, column.cklb, CKLB_TRACK);
    clock_line(cell, Port::Cklb, column.cklb, CKLB_TRACK);
}

fn supplies(cell: &mut Cell, inverters: &[&Inverter], nand: &Nand, width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, Port::Vss, Port::Vdd);

    // sources to the rails
    for inverter in inverters {
        row_cell::drop_to_vss(cell, inverter.n.contacts.iter().step_by(2));
        row_cell::rise_to_vdd(cell, inverter.p.contacts.iter().step_by(2));
    }
    row_cell::drop_to_vss(cell, [nand.n.contacts[2]].iter());
    row_cell::rise_to_vdd(cell, [nand.p.contacts[1], nand.p.contacts[3]].iter());
    row_cell::left_taps(cell)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn second() -> Params {
        Params {
            delayed_p: Size::new(420, 700),
            ckl_n: Size::new(1260, 150),
            ckl_p: Size::new(1260, 1000),
            ..Params::default()
        }
    }

    fn pin(cell: &Cell, net: &str) -> Rect {
        cell.pins.iter().find(|pin| pin.net == net).unwrap().rect
    }

    #[test]
    fn outline_bounds_every_shape() {
        for params in [Params::default(), second()] {
            row_cell::assert_row_outline(&draw(&params));
        }
    }

    #[test]
    fn clock_lines_continue_the_latch_column() {
        let mut library = Library::new("t");
        let latch_pins = AddressLatch::default().layout(&mut library);
        let latch = library.cell(address_latch::NAME).unwrap();
        for params in [Params::default(), second()] {
            let cell = draw(&params);
            assert_eq!(cell.outline.unwrap().width(), latch.outline.unwrap().width());
            for net in ["CKB", "CKL", "CKLB"] {
                let line = pin(&cell, net);
                assert_eq!((line.y0, line.y1), (0, HEIGHT));
                assert_eq!(line, latch_pins.iter().find(|pin| pin.net == net).unwrap().rect);
            }
        }
    }

    #[test]
    fn ck_line_is_free_of_met2() {
        let mut library = Library::new("t");
        let latch_pins = AddressLatch::default().layout(&mut library);
        let ck = latch_pins.iter().find(|pin| pin.net == "CK").unwrap().rect;
        let clear = ck.expand_xy(MET2_SPACE, 0);
        for params in [Params::default(), second()] {
            let cell = draw(&params);
            for shape in cell.shapes.iter().filter(|s| matches!(s.layer, Layer::Met2 | Layer::Met2Pin)) {
                assert!(shape.rect.intersection(&clear).is_none(), "met2 at {:?}", shape.rect);
            }
        }
    }

    #[test]
    fn nand_devices_are_two_equal_fingers() {
        let default = Params::default();
        assert_eq!(half(MosKind::Nlvt, default.ckl_n, N_MOST), 840);
        assert_eq!(half(MosKind::Plvt, default.ckl_p, P_MOST), 840);
        assert_eq!(half(MosKind::Nlvt, second().ckl_n, N_MOST), 630);
        assert_eq!(half(MosKind::Plvt, second().ckl_p, P_MOST), 630);
        assert_eq!(fingers(MosKind::Plvt, default.cklb_p.width, P_MOST), (2, 840));
    }

    #[test]
    fn nand_gate_columns_run_straight() {
        for params in [Params::default(), second()] {
            let mut cell = Cell::new("t");
            let nand = place_nand(&mut cell, &params, 0);
            for (n, p) in nand.n.gates.iter().zip(&nand.p.gates) {
                assert!(p.x0 <= n.x0 && n.x1 <= p.x1, "nmos gate {n:?} leaves pmos gate {p:?}");
            }
            assert_eq!(nand.n.contacts[0].x0, nand.p.contacts[0].x0);
        }
    }

    #[test]
    #[should_panic(expected = "is not two fingers")]
    fn narrow_nand_is_refused() {
        draw(&Params { ckl_n: Size::new(840, 150), ..Params::default() });
    }
}
