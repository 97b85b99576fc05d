use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step, fingers};
use crate::primitives::tap::{Tap, TapKind, tap};
use crate::regfile::row_cell::{
    self, EDGE_DIFF, GATE_CONTACT_Y, HEIGHT, Inverter, MCON_HALF_X, MCON_HALF_Y, N_MOST, NMOS_Y, NWELL_Y, P_MOST,
    PIN_SPAN, PMOS_TOP, RAIL, RAIL_MCON, TAP_X, WELL_TAP_Y,
};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

// horizontal met1 tracks
const X_TRACK: Coord = 625;
const D_TRACK: Coord = 1350;
const QB_TRACK: Coord = 1800;
const HOLD_P_TRACK: Coord = 2295;
const CLOCK_VIA_Y: Coord = 2250;

// The hold nmos sits higher than the other nmos strips, so that HOLD_N can pass under its X contact in li.
const HOLD_N_Y: Coord = 415;
const HOLD_N_LI: (Coord, Coord) = (85, 255);

const D_PIN_HALF: Coord = 600;

/// The late clock cell in the same column draws its clock lines where the latch has them, so CKL
/// and CK keep these columns whatever the sizes.
const CKL_X: Coord = 7600;
const CK_X: Coord = CKL_X + 2 * PAD_SHORT + POLY_SPACE;

// poly contact pads, half their width across the long side and the short side
const PAD_LONG: Coord = LICON / 2 + LICON_POLY_ENCLOSURE_ONE;
const PAD_SHORT: Coord = LICON / 2 + LICON_POLY_ENCLOSURE;

/// The four series and parallel stacks of the latch proper.
struct Core {
    /// HOLD_P | CKB | X | CKLB | HOLD_P | QB | VDD
    hold_p: StackLayout,
    /// X | CKB | CKLB | D
    input_n: StackLayout,
    /// D | CKL | CK | X
    input_p: StackLayout,
    /// VSS | QB | HOLD_N | CKL | X | CK | HOLD_N
    hold_n: StackLayout,
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);

    let core = place_core(&mut cell, p);
    let first_x = core.input_p.diff.x1 + POLY_LICON_PDIFF_SPACE + LICON / 2;
    let qb_inverter = row_cell::place_inverter(&mut cell, p.out_n, p.out_p, first_x);

    // a second pair of taps between the inverters, because the far end of the cell is out of
    // latch-up reach of the taps at the left edge
    let middle = middle_taps(&mut cell, qb_inverter.right() + DIFF_SPACE + LICON_TAP_ENCLOSURE_ONE + LICON / 2);
    let second_x = middle[0].diff.x1 + DIFF_SPACE - POLY_LICON_PDIFF_SPACE - LICON / 2;
    let q_inverter = row_cell::place_inverter(&mut cell, p.out_n, p.out_p, second_x);

    // the pmos keeps its well enclosure inside the cell, for DRC of the cell alone
    let width = (q_inverter.n.diff.x1 + EDGE_DIFF).max(q_inverter.p.diff.x1 + NWELL_PDIFF_ENCLOSURE);
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    let pads = plan_pads(&core);
    core_gates(&mut cell, &core, &pads);
    for inverter in [&qb_inverter, &q_inverter] {
        row_cell::gate_poly(&mut cell, inverter);
    }
    clock_lines(&mut cell, &pads);
    data_input(&mut cell, &core);
    storage_node(&mut cell, &core, &qb_inverter);
    hold_nodes(&mut cell, &core);
    outputs(&mut cell, &qb_inverter, &q_inverter, &pads);
    let taps = supplies(&mut cell, &core, &[&qb_inverter, &q_inverter], width);
    wells_and_implants(&mut cell, &taps, &middle, width);
    cell
}

/// Width of a stack that is drawn as one strip.
fn single_strip(kind: MosKind, size: Size, most: Coord) -> Coord {
    let (count, finger) = fingers(kind, size.width, most);
    assert!(count == 1, "{NAME}: a series stack of {} nm does not fit one strip of at most {most} nm", size.width);
    finger
}

/// Left edge at which `stack` puts its gate `index` at `gate_x0`.
fn origin_for(stack: &Stack, index: usize, gate_x0: Coord) -> Coord {
    let probe = stack.draw(&mut Cell::new("probe"), 0, 0);
    gate_x0 - probe.gates[index].x0
}

fn within(inner: &Rect, outer: &Rect) -> bool {
    outer.x0 <= inner.x0 && inner.x1 <= outer.x1
}

fn place_core(cell: &mut Cell, p: &Params) -> Core {
    use MosKind::{Nlvt, Plvt};
    use Step::*;

    // hold pmos from the left taps
    let x0 = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;
    let width = single_strip(Plvt, p.hold_p, P_MOST);
    let length = p.hold_p.length;
    let steps = [Contact, Gate(length), Contact, Gate(length), Contact, Gate(length), Contact];
    let hold_p = Stack::new(Plvt, width, &steps).draw(cell, x0, PMOS_TOP - width);

    // input nmos under it, its CKB and CKLB gates flush with the inner edges of the pmos gates
    let width = single_strip(Nlvt, p.input_n, N_MOST);
    let length = p.input_n.length;
    let (ckb, cklb) = (hold_p.gates[0], hold_p.gates[1]);
    let between = cklb.x0 - ckb.x1 - POLY_SPACE;
    let steps = [Contact, Gate(length), Space(between), Gate(length), Contact];
    let stack = Stack::new(Nlvt, width, &steps);
    let input_n = stack.draw(cell, origin_for(&stack, 0, ckb.x1 - length), NMOS_Y);

    // hold nmos with its CK gate a poly space right of the CKL pad
    let width = single_strip(Nlvt, p.hold_n, N_MOST);
    let length = p.hold_n.length;
    let steps = [Contact, Gate(length), Contact, Gate(length), Contact, Gate(length), Contact];
    let stack = Stack::new(Nlvt, width, &steps);
    let hold_n = stack.draw(cell, origin_for(&stack, 2, CKL_X + PAD_SHORT + POLY_SPACE), HOLD_N_Y);
    assert!(hold_n.diff.y1 + NWELL_NDIFF_SPACE <= NWELL_Y, "{NAME}: hold nmos of {width} nm reaches the well");

    // input pmos over it, the gap between its gates centred on the X contact below. The D contact
    // moves left until its li clears the QB pad of the hold nmos, and the X contact moves right
    // until its li clears the CK riser and the HOLD_N contact under it.
    let width = single_strip(Plvt, p.input_p, P_MOST);
    let length = p.input_p.length;
    let ckl_x0 = hold_n.contacts[2].center().x - POLY_SPACE / 2 - length;
    let d_limit = feedback_pad_x() - LICON / 2 - LI_LICON_ENCLOSURE_ONE - LI_SPACE;
    let before = (ckl_x0 - LICON_GATE_SPACE - d_limit).max(0);
    let x_limit = (CK_X + LICON / 2).max(hold_n.contacts[3].x1) + LI_SPACE;
    let after = (x_limit - (ckl_x0 + 2 * length + POLY_SPACE + LICON_GATE_SPACE)).max(0);
    let steps = [Contact, Space(before), Gate(length), Gate(length), Space(after), Contact];
    let stack = Stack::new(Plvt, width, &steps);
    let input_p = stack.draw(cell, origin_for(&stack, 0, ckl_x0), PMOS_TOP - width);
    assert!(hold_p.diff.x1 + DIFF_SPACE <= input_p.diff.x0, "{NAME}: input pmos runs into the hold pmos");

    for (n, p) in [(0, 0), (1, 1)] {
        assert!(within(&input_n.gates[n], &hold_p.gates[p]), "{NAME}: input nmos gate {n} leaves its pmos gate");
    }
    for (n, p) in [(1, 0), (2, 1)] {
        assert!(within(&hold_n.gates[n], &input_p.gates[p]), "{NAME}: hold nmos gate {n} leaves its pmos gate");
    }
    Core { hold_p, input_n, input_p, hold_n }
}

/// Centre of the QB pad over the hold nmos, a poly space left of the CKL pad.
fn feedback_pad_x() -> Coord {
    CKL_X - PAD_SHORT - POLY_SPACE - PAD_LONG
}

/// Centres of the poly contacts of the latch proper.
struct Pads {
    ckb: Point,
    cklb: Point,
    ckl: Point,
    ck: Point,
    /// on the hold pmos and the hold nmos
    qb: [Point; 2],
}

/// CKB, CKLB and the hold pmos QB hang below the hold pmos, a licon's space from its diffusion.
/// On the hold nmos, QB sits low, and the CKL and CK pads sit a poly space apart to its right.
/// Their li must clear the li of the X contact between them.
fn plan_pads(core: &Core) -> Pads {
    let (ckb_p, cklb_p, qb_p) = (core.hold_p.gates[0], core.hold_p.gates[1], core.hold_p.gates[2]);
    let left_y = core.hold_p.diff.y0 - POLY_LICON_PDIFF_SPACE - LICON / 2;

    let x_li_top = core.hold_n.contacts[2].y1 + LI_LICON_ENCLOSURE_ONE;
    let clear_of_x = x_li_top + LI_SPACE + LI_LICON_ENCLOSURE_ONE + LICON / 2;
    let right_y = clear_of_x.max(core.hold_n.diff.y1 + POLY_LICON_NDIFF_SPACE + LICON / 2);
    assert!(right_y + LICON / 2 + POLY_LICON_PDIFF_SPACE <= core.input_p.diff.y0, "{NAME}: no room for CKL and CK");

    let qb_n_y = core.hold_n.diff.y1 + POLY_LICON_NDIFF_SPACE + LICON / 2;
    assert!(qb_n_y + PAD_SHORT + POLY_DIFF_SPACE <= core.input_p.diff.y0, "{NAME}: no room for QB over the hold nmos");

    Pads {
        ckb: Point::new(ckb_p.x0 + PAD_LONG, left_y),
        cklb: Point::new(cklb_p.x1 - PAD_LONG, left_y),
        ckl: Point::new(CKL_X, right_y),
        ck: Point::new(CK_X, right_y),
        qb: [Point::new(qb_p.center().x, left_y), Point::new(feedback_pad_x(), qb_n_y)],
    }
}

/// Poly from an nmos gate up to the pmos gate above it.
fn column(cell: &mut Cell, n: &Rect, p: &Rect) {
    cell.rect(Layer::Poly, Rect::new(n.x0, n.y1 - POLY_WIDTH, n.x1, p.y0 + POLY_WIDTH));
}

/// Poly contact below a pmos gate, joined to the gate's end cap over the part of the pad that lies
/// under the gate. Returns the licon.
fn hang(cell: &mut Cell, gate: &Rect, center: Point, wide: Direction) -> Rect {
    let (pad, cut) = poly_contact(cell, center, wide);
    let x0 = pad.x0.max(gate.x0);
    let x1 = pad.x1.min(gate.x1);
    assert!(x1 - x0 >= POLY_WIDTH, "{NAME}: pad at {center:?} misses its gate");
    cell.rect(Layer::Poly, Rect::new(x0, pad.y0, x1, gate.y0));
    cut
}

/// Poly contact on top of an nmos gate's column. Returns the licon.
fn cap(cell: &mut Cell, gate: &Rect, center: Point, wide: Direction) -> Rect {
    let (pad, cut) = poly_contact(cell, center, wide);
    assert!(pad.x0 <= gate.x0 && gate.x1 <= pad.x1, "{NAME}: pad at {center:?} misses its gate");
    cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, pad.y0 + POLY_WIDTH));
    cut
}

/// One nitride cut over poly contacts that sit closer than its spacing.
fn npc_over(cell: &mut Cell, centers: &[Point]) {
    let cuts = centers.iter().map(|&at| Rect::from_center(at, LICON, LICON));
    cell.rect(Layer::Npc, cuts.reduce(|a, b| a.union(&b)).unwrap().expand(NPC_ENCLOSURE));
}

fn core_gates(cell: &mut Cell, core: &Core, pads: &Pads) {
    use Direction::{Horizontal, Vertical};
    let (hold_p, input_n, input_p, hold_n) = (&core.hold_p, &core.input_n, &core.input_p, &core.hold_n);

    // clock columns, nmos gate to pmos gate
    column(cell, &input_n.gates[0], &hold_p.gates[0]);
    column(cell, &input_n.gates[1], &hold_p.gates[1]);
    column(cell, &hold_n.gates[1], &input_p.gates[0]);
    column(cell, &hold_n.gates[2], &input_p.gates[1]);

    // contacts with li pads; CKL and CK get their li risers with the clock lines
    for (gate, at) in [(hold_p.gates[0], pads.ckb), (hold_p.gates[1], pads.cklb), (hold_p.gates[2], pads.qb[0])] {
        let cut = hang(cell, &gate, at, Horizontal);
        cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    }
    let cut = cap(cell, &hold_n.gates[0], pads.qb[1], Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    hang(cell, &input_p.gates[0], pads.ckl, Vertical);
    hang(cell, &input_p.gates[1], pads.ck, Vertical);

    // QB, CKL and CK share a nitride cut over the hold nmos
    npc_over(cell, &[pads.qb[1], pads.ckl, pads.ck]);
}

/// mcon and via1 at `at`, and a met2 line over the full height there.
fn clock_line(cell: &mut Cell, port: Port, at: Point) {
    mcon(cell, at, Direction::Horizontal);
    via1(cell, at, Direction::Vertical);
    let line = Rect::new(at.x - MET2_WIDTH / 2, 0, at.x + MET2_WIDTH / 2, HEIGHT);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, port, line);
}

/// CKB and CKLB take their vias on their pads. CKL and CK rise in li over the input pmos first.
fn clock_lines(cell: &mut Cell, pads: &Pads) {
    clock_line(cell, Port::Ckb, pads.ckb);
    clock_line(cell, Port::Cklb, pads.cklb);
    for (port, at) in [(Port::Ckl, pads.ckl), (Port::Ck, pads.ck)] {
        let cut = Rect::from_center(at, LICON, LICON);
        cell.rect(Layer::Li, Rect::new(cut.x0, cut.y0 - LI_LICON_ENCLOSURE_ONE, cut.x1, CLOCK_VIA_Y + MCON / 2));
        clock_line(cell, port, Point::new(at.x, CLOCK_VIA_Y));
    }
}

/// D joined by met1 from the end of the input nmos to the start of the input pmos, with the pin
/// halfway.
fn data_input(cell: &mut Cell, core: &Core) {
    let (left, right) = (core.input_n.contacts[1], core.input_p.contacts[0]);
    cell.rect(Layer::Li, Rect::new(left.x0, left.y0 - LI_LICON_ENCLOSURE_ONE, left.x1, D_TRACK + MCON / 2));
    cell.rect(Layer::Li, Rect::new(right.x0, D_TRACK - MCON / 2, right.x1, right.y1 + LI_LICON_ENCLOSURE_ONE));
    let (left, right) = (left.center().x, right.center().x);
    for x in [left, right] {
        mcon(cell, Point::new(x, D_TRACK), Direction::Horizontal);
    }
    let track = Rect::new(left - MCON_HALF_X, D_TRACK - MCON_HALF_Y, right + MCON_HALF_X, D_TRACK + MCON_HALF_Y);
    cell.rect(Layer::Met1, track);

    let pin = Point::new((left + right) / 2 / GRID * GRID, D_TRACK);
    via1(cell, pin, Direction::Vertical);
    let line = Rect::new(pin.x - MET2_WIDTH / 2, pin.y - D_PIN_HALF, pin.x + MET2_WIDTH / 2, pin.y + D_PIN_HALF);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::D, line);
}

/// X from the contacts of all four stacks to the QB inverter's gate, on one met1 track.
fn storage_node(cell: &mut Cell, core: &Core, qb_inverter: &Inverter) {
    let low = X_TRACK - MCON / 2;
    let high = X_TRACK + MCON / 2;
    let below = [core.input_n.contacts[0], core.hold_n.contacts[2]];
    let above = [core.hold_p.contacts[1], core.input_p.contacts[1]];
    let mut columns = Vec::new();
    for contact in below {
        let top = (contact.y1 + LI_LICON_ENCLOSURE_ONE).max(high);
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, top));
        columns.push(contact.center().x);
    }
    for contact in above {
        cell.rect(Layer::Li, Rect::new(contact.x0, low, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
        columns.push(contact.center().x);
    }
    let gate = Rect::from_center(qb_inverter.contact, LICON, LICON);
    cell.rect(Layer::Li, Rect::new(gate.x0, low, gate.x1, gate.y1 + LI_LICON_ENCLOSURE_ONE));
    columns.push(qb_inverter.contact.x);

    for &x in &columns {
        mcon(cell, Point::new(x, X_TRACK), Direction::Horizontal);
    }
    let first = columns.iter().min().unwrap();
    let last = columns.iter().max().unwrap();
    let track = Rect::new(first - MCON_HALF_X, X_TRACK - MCON_HALF_Y, last + MCON_HALF_X, X_TRACK + MCON_HALF_Y);
    cell.rect(Layer::Met1, track);
    cell.label(Layer::LiLabel, "X", core.hold_n.contacts[2].center());
}

/// HOLD_P joined by met1 over the hold pmos, HOLD_N by li under the hold nmos.
fn hold_nodes(cell: &mut Cell, core: &Core) {
    let ends = [core.hold_p.contacts[0], core.hold_p.contacts[2]];
    for contact in &ends {
        let low = (HOLD_P_TRACK - MCON / 2).min(contact.y0 - LI_LICON_ENCLOSURE_ONE);
        let li = Rect::new(contact.x0, low, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE);
        cell.rect(Layer::Li, li);
        mcon(cell, Point::new(contact.center().x, HOLD_P_TRACK), Direction::Horizontal);
    }
    let strap = Rect::new(
        ends[0].center().x - MCON_HALF_X,
        HOLD_P_TRACK - MCON_HALF_Y,
        ends[1].center().x + MCON_HALF_X,
        HOLD_P_TRACK + MCON_HALF_Y,
    );
    cell.rect(Layer::Met1, strap);
    cell.label(Layer::LiLabel, "HOLD_P", ends[0].center());

    let ends = [core.hold_n.contacts[1], core.hold_n.contacts[3]];
    for contact in &ends {
        cell.rect(Layer::Li, Rect::new(contact.x0, HOLD_N_LI.0, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
    }
    let under = Rect::new(ends[0].x0, HOLD_N_LI.0, ends[1].x1, HOLD_N_LI.1);
    cell.rect(Layer::Li, under);
    cell.label(Layer::LiLabel, "HOLD_N", under.center());
}

/// met2 pin over an mcon and via1 at `at`.
fn pin_stack(cell: &mut Cell, port: Port, at: Point) {
    mcon(cell, at, Direction::Horizontal);
    via1(cell, at, Direction::Horizontal);
    let line = Rect::new(at.x - MET2_WIDTH / 2, PIN_SPAN.0, at.x + MET2_WIDTH / 2, PIN_SPAN.1);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, port, line);
}

/// QB from the first inverter to the second's gate and its pin, and back along the QB track to
/// both hold gates. Q from the second inverter to its pin.
fn outputs(cell: &mut Cell, qb_inverter: &Inverter, q_inverter: &Inverter, pads: &Pads) {
    row_cell::output(cell, qb_inverter, q_inverter.contact.x + LICON / 2 + LI_LICON_ENCLOSURE_ONE, "QB");
    pin_stack(cell, Port::Qb, q_inverter.contact);

    // QB track: down in met1 from the hold pmos pad, up in li from the hold nmos pad
    let [above, below] = pads.qb;
    mcon(cell, above, Direction::Horizontal);
    cell.rect(Layer::Met1, Rect::new(above.x - MCON_HALF_X, QB_TRACK - MCON_HALF_Y, above.x + MCON_HALF_X, above.y));
    let cut = Rect::from_center(below, LICON, LICON);
    cell.rect(Layer::Li, Rect::new(cut.x0, cut.y0, cut.x1, QB_TRACK + MCON / 2));
    mcon(cell, Point::new(below.x, QB_TRACK), Direction::Horizontal);
    let drain = qb_inverter.p.contacts[1].center().x;
    mcon(cell, Point::new(drain, QB_TRACK), Direction::Horizontal);
    let left = above.x.min(below.x);
    cell.rect(
        Layer::Met1,
        Rect::new(left - MCON_HALF_X, QB_TRACK - MCON_HALF_Y, drain + MCON_HALF_X, QB_TRACK + MCON_HALF_Y),
    );

    let last = q_inverter.drains().iter().map(|c| c.x1).max().unwrap();
    row_cell::output(cell, q_inverter, last, "Q");
    let column = q_inverter.drains().iter().map(|c| c.center().x).max().unwrap();
    pin_stack(cell, Port::Q, Point::new(column, GATE_CONTACT_Y));
}

fn supplies(cell: &mut Cell, core: &Core, inverters: &[&Inverter], width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, Port::Vss, Port::Vdd);

    // sources to the rails
    row_cell::drop_to_vss(cell, [core.hold_n.contacts[0]].iter());
    row_cell::rise_to_vdd(cell, [core.hold_p.contacts[3]].iter());
    for inverter in inverters {
        row_cell::drop_to_vss(cell, inverter.n.contacts.iter().step_by(2));
        row_cell::rise_to_vdd(cell, inverter.p.contacts.iter().step_by(2));
    }
    row_cell::left_taps(cell)
}

/// A substrate tap under the VSS rail and a well tap under the VDD rail, at `x`.
fn middle_taps(cell: &mut Cell, x: Coord) -> [Tap; 2] {
    let substrate = tap(cell, TapKind::Substrate, Point::new(x, RAIL));
    cell.rect(Layer::Li, Rect::new(substrate.li.x0, RAIL_MCON - MCON / 2, substrate.li.x1, substrate.li.y1));
    mcon(cell, Point::new(x, RAIL_MCON), Direction::Horizontal);
    let well = tap(cell, TapKind::Well, Point::new(x, WELL_TAP_Y));
    cell.rect(Layer::Li, Rect::new(well.li.x0, well.li.y0, well.li.x1, HEIGHT - RAIL_MCON + MCON / 2));
    mcon(cell, Point::new(x, HEIGHT - RAIL_MCON), Direction::Horizontal);
    [substrate, well]
}

fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], middle: &[Tap; 2], width: Coord) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, width, HEIGHT));

    // tap implants at the left edge and around the middle taps, out to the edges
    let column = row_cell::tap_implants(cell, taps);
    let substrate = middle[0].diff.expand(IMPLANT_DIFF_ENCLOSURE);
    let well = middle[1].diff.expand(IMPLANT_DIFF_ENCLOSURE);
    cell.rect(Layer::Psdm, Rect::new(substrate.x0, 0, substrate.x1, substrate.y1));
    cell.rect(Layer::Nsdm, Rect::new(well.x0, well.y0, well.x1, HEIGHT));

    // device implants on either side of the middle taps
    cell.rect(Layer::Nsdm, Rect::new(column, 0, substrate.x0, NWELL_Y));
    cell.rect(Layer::Nsdm, Rect::new(substrate.x1, 0, width, NWELL_Y));
    cell.rect(Layer::Psdm, Rect::new(column, NWELL_Y, well.x0, HEIGHT));
    cell.rect(Layer::Psdm, Rect::new(well.x1, NWELL_Y, width, HEIGHT));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn second() -> Params {
        Params {
            input_n: Size::new(640, 150),
            input_p: Size::new(840, 350),
            out_p: Size::new(2000, 1000),
            ..Params::default()
        }
    }

    fn pin(cell: &Cell, port: Port) -> Rect {
        cell.pins.iter().find(|pin| pin.net == port.net()).unwrap().rect
    }

    #[test]
    fn outline_bounds_every_shape() {
        for params in [Params::default(), second()] {
            row_cell::assert_row_outline(&draw(&params));
        }
    }

    #[test]
    fn clocks_run_the_full_height_at_fixed_x() {
        let default = draw(&Params::default());
        let other = draw(&second());
        let columns = [(Port::Ckb, 1225), (Port::Cklb, 3175), (Port::Ckl, 7530), (Port::Ck, 8010)];
        for (port, x0) in columns {
            let line = pin(&default, port);
            assert_eq!(line, Rect::new(x0, 0, x0 + MET2_WIDTH, HEIGHT));
            assert_eq!(line, pin(&other, port));
        }
    }

    #[test]
    fn data_pins_stay_clear_of_the_long_edges() {
        for params in [Params::default(), second()] {
            let cell = draw(&params);
            for port in [Port::D, Port::Q, Port::Qb] {
                let line = pin(&cell, port);
                assert_eq!(cell.pins.iter().find(|pin| pin.net == port.net()).unwrap().layer, Layer::Met2);
                assert!(line.height() >= 500);
                assert!(line.y0 >= MET2_SPACE / 2 && line.y1 <= HEIGHT - MET2_SPACE / 2);
            }
        }
    }

    #[test]
    fn wide_output_pmos_is_split_into_equal_fingers() {
        assert_eq!(fingers(MosKind::Plvt, Params::default().out_p.width, P_MOST), (3, 1000));
        assert_eq!(fingers(MosKind::Plvt, second().out_p.width, P_MOST), (2, 1000));
    }

    #[test]
    fn every_diffusion_is_in_latch_up_reach_of_both_taps() {
        let wide = Params { out_n: Size::new(3000, 150), out_p: Size::new(5000, 1000), ..Params::default() };
        for params in [Params::default(), wide] {
            let cell = draw(&params);
            let taps: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Tap).map(|s| s.rect).collect();
            for diff in cell.shapes.iter().filter(|s| s.layer == Layer::Diff) {
                let nmos = diff.rect.y1 < NWELL_Y;
                let reach = taps
                    .iter()
                    .filter(|tap| (tap.y1 < NWELL_Y) == nmos)
                    .map(|tap| (diff.rect.x1 - tap.x0).max(tap.x1 - diff.rect.x0))
                    .min()
                    .unwrap();
                assert!(reach < 15_000, "diffusion at {:?} is {reach} nm from its tap", diff.rect);
            }
        }
    }

    #[test]
    #[should_panic(expected = "does not fit one strip")]
    fn wide_series_stack_is_refused() {
        draw(&Params { input_p: Size::new(2000, 350), ..Params::default() });
    }
}
