use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, finger_steps, fingers};
use crate::primitives::tap::{Tap, TapKind, implant, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind};

pub const WIDTH: Coord = 3960;

const RAIL: Coord = 295;
const RAIL_MCON: Coord = 180;

// pins that meet the bitcell column below and the data flop above
const WBL_LINE: (Coord, Coord) = (130, 390);
const WBLB_LINE: (Coord, Coord) = (2200, 2460);
const D_LINE: (Coord, Coord) = (1200, 1460);

// nmos above the substrate tap under the VSS rail
const SUBSTRATE_TAP_Y: Coord = RAIL;
const NMOS_Y: Coord = SUBSTRATE_TAP_Y + LICON / 2 + LICON_DIFF_ENCLOSURE_ONE + DIFF_SPACE;

// The pmos keep the well's enclosure from the side edges, because the cell must pass DRC on its own.
const PMOS_X: Coord = NWELL_PDIFF_ENCLOSURE;
const PMOS_TOP_SPACE: Coord = 235;
const WELL_TAP_X: Coord = WIDTH - NWELL_PDIFF_ENCLOSURE - LICON / 2 - LICON_TAP_ENCLOSURE_ONE;
const WELL_TAP_DEPTH: Coord = NWELL_PDIFF_ENCLOSURE + LICON / 2 + LICON_DIFF_ENCLOSURE_ONE;

// finger limits of this floorplan
const N_MOST: Coord = 1260;
const INPUT_P_MOST: Coord = 840;
const DRIVER_P_MOST: Coord = 2520;

// DB runs up the right side on met1, from the input nmos drain to the input pmos drains
const DB_X: Coord = 3395;

const TRACK_HALF: Coord = MCON / 2 + MET1_MCON_ENCLOSURE;
const VIA_HALF: Coord = VIA1 / 2 + MET1_VIA1_ENCLOSURE_ONE;

/// Heights that follow from the device sizes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Floorplan {
    /// fingers of each bitline driver's nmos, and their width
    driver_n: (Coord, Coord),
    input_n: Coord,
    driver_p: Coord,
    /// fingers of the input pmos, and their width
    input_p: (Coord, Coord),
    n_top: Coord,
    /// DB and D gate contacts between the nmos and the driver pmos
    db_gate_y: Coord,
    d_gate_y: Coord,
    driver_p_y: Coord,
    /// D gate contacts of the input pmos
    input_gate_y: Coord,
    input_p_y: Coord,
    height: Coord,
}

impl Floorplan {
    fn new(p: &Params) -> Floorplan {
        let driver_n = fingers(MosKind::Nlvt, p.driver_n.width, N_MOST);
        assert!(driver_n.0 <= 2, "{NAME}: {} nm of bitline nmos needs more than two fingers", p.driver_n.width);
        let (input_count, input_n) = fingers(MosKind::Nlvt, p.input_n.width, N_MOST);
        assert_eq!(input_count, 1, "{NAME}: the input nmos is drawn as one finger of at most {N_MOST} nm");
        let (driver_count, driver_p) = fingers(MosKind::Plvt, p.driver_p.width, DRIVER_P_MOST);
        assert_eq!(driver_count, 1, "{NAME}: each bitline pmos is drawn as one finger of at most {DRIVER_P_MOST} nm");
        let input_p = fingers(MosKind::Plvt, p.input_p.width, INPUT_P_MOST);
        assert!(input_p.0 <= 2, "{NAME}: {} nm of input pmos needs more than two fingers", p.input_p.width);

        let n_top = NMOS_Y + driver_n.1.max(input_n);
        let db_gate_y = n_top + POLY_LICON_NDIFF_SPACE + LICON / 2;
        let d_gate_y = db_gate_y + TRACK_HALF + MET1_SPACE + VIA_HALF;
        let driver_p_y = d_gate_y + LICON / 2 + POLY_LICON_PDIFF_SPACE;
        let input_gate_y = driver_p_y + driver_p + POLY_ENDCAP + POLY_SPACE + LICON_POLY_ENCLOSURE + LICON / 2;
        let input_p_y = input_gate_y + LICON / 2 + POLY_LICON_PDIFF_SPACE;
        let height = input_p_y + input_p.1 + PMOS_TOP_SPACE;
        Floorplan {
            driver_n,
            input_n,
            driver_p,
            input_p,
            n_top,
            db_gate_y,
            d_gate_y,
            driver_p_y,
            input_gate_y,
            input_p_y,
            height,
        }
    }

    fn nwell_y(&self) -> Coord {
        self.driver_p_y - NWELL_PDIFF_ENCLOSURE
    }
}

/// Each strip of diffusion, left to right.
struct Strips {
    /// WBL | DB | VSS | DB | WBL | VSS | WBLB | D | VSS | D | WBLB, mirrored about the middle VSS
    driver_n: StackLayout,
    /// VSS | D | DB
    input_n: StackLayout,
    /// WBL | DB | VDD | D | WBLB
    driver_p: StackLayout,
    /// DB | D | VDD | D | DB, or VDD | D | DB for one finger
    input_p: StackLayout,
}

impl Strips {
    fn vdd_x(&self) -> Coord {
        self.driver_p.contacts[1].center().x
    }

    fn driver_n_gates(&self) -> (&[Rect], &[Rect]) {
        self.driver_n.gates.split_at(self.driver_n.gates.len() / 2)
    }

    /// Drain columns of the bitline nmos nearest the middle, as (WBL, WBLB).
    fn driver_n_drains(&self) -> (Rect, Rect) {
        let middle = self.driver_n.contacts.len() / 2;
        (self.driver_n.contacts[middle - 1], self.driver_n.contacts[middle + 1])
    }
}

pub(super) fn draw(p: &Params) -> Cell {
    let plan = Floorplan::new(p);
    let outline = Rect::new(0, 0, WIDTH, plan.height);
    let mut cell = Cell::new(NAME);
    cell.outline = Some(outline);
    cell.rect(Layer::Boundary, outline);

    let strips = place_strips(&mut cell, p, &plan);
    gate_poly(&mut cell, &strips, &plan);
    data_input(&mut cell, &strips, &plan);
    data_complement(&mut cell, &strips, &plan);
    bitlines(&mut cell, &strips);
    let taps = supplies(&mut cell, &strips, &plan);
    wells_and_implants(&mut cell, &strips, &taps, &plan);
    cell
}

fn place_strips(cell: &mut Cell, p: &Params, plan: &Floorplan) -> Strips {
    let driver_p = Stack::new(MosKind::Plvt, plan.driver_p, &finger_steps(2, p.driver_p.length)).draw(
        cell,
        PMOS_X,
        plan.driver_p_y,
    );
    let vdd_x = driver_p.contacts[1].center().x;

    // the bitline nmos centred under the pmos' VDD column, so that each gate runs straight up
    let (count, finger) = plan.driver_n;
    let driver_n_stack = Stack::new(MosKind::Nlvt, finger, &finger_steps(2 * count, p.driver_n.length));
    let probe = driver_n_stack.draw(&mut Cell::new("probe"), 0, 0);
    let driver_n = driver_n_stack.draw(cell, vdd_x - probe.contacts[count as usize].center().x, NMOS_Y);

    // the input nmos at the right, its DB column on the DB riser
    let input_n_stack = Stack::new(MosKind::Nlvt, plan.input_n, &finger_steps(1, p.input_n.length));
    let probe = input_n_stack.draw(&mut Cell::new("probe"), 0, 0);
    let input_n = input_n_stack.draw(cell, DB_X - probe.contacts[1].center().x, NMOS_Y);
    assert!(input_n.diff.x0 >= driver_n.diff.x1 + DIFF_SPACE, "{NAME}: the nmos strips do not fit across the cell");
    assert!(input_n.diff.x1 <= WIDTH - DIFF_SPACE / 2, "{NAME}: the input nmos does not fit across the cell");

    // the input pmos share the VDD column of the driver pmos, which is their first for one finger
    let (count, finger) = plan.input_p;
    let input_p_stack = Stack::new(MosKind::Plvt, finger, &finger_steps(count, p.input_p.length));
    let probe = input_p_stack.draw(&mut Cell::new("probe"), 0, 0);
    let vdd_column = (count - 1) as usize;
    let input_p = input_p_stack.draw(cell, vdd_x - probe.contacts[vdd_column].center().x, plan.input_p_y);
    for strip in [&driver_p, &input_p] {
        assert!(
            strip.diff.x0 >= PMOS_X && strip.diff.x1 <= WIDTH - PMOS_X,
            "{NAME}: the pmos do not fit across the cell"
        );
    }
    Strips { driver_n, input_n, driver_p, input_p }
}

/// Poly from each bitline nmos gate straight up into its pmos gate, and from the input nmos over to
/// the D block.
fn gate_poly(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    let (db_gates, d_gates) = s.driver_n_gates();
    let low = plan.n_top + POLY_DIFF_SPACE;
    let high = s.driver_p.diff.y0 - POLY_DIFF_SPACE;
    let mut blocks = Vec::new();
    for (p_gate, n_gates) in [(s.driver_p.gates[0], db_gates), (s.driver_p.gates[1], d_gates)] {
        let x0 = n_gates.iter().map(|g| g.x0).min().unwrap().min(p_gate.x0);
        let x1 = n_gates.iter().map(|g| g.x1).max().unwrap().max(p_gate.x1);
        let block = Rect::new(x0, low, x1, high);
        cell.rect(Layer::Poly, block);
        for gate in n_gates {
            cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, low + POLY_WIDTH));
        }
        blocks.push(block);
    }
    assert!(blocks[1].x0 - blocks[0].x1 >= POLY_SPACE, "{NAME}: the DB and D gates of the bitline drivers overlap");

    let input = s.input_n.gates[0];
    cell.rect(Layer::Poly, Rect::new(blocks[1].x1 - POLY_WIDTH, low, input.x1, low + POLY_WIDTH));
    cell.rect(Layer::Poly, Rect::new(input.x0, input.y1 - POLY_WIDTH, input.x1, low + POLY_WIDTH));

    // input pmos gates down to their contacts
    for gate in &s.input_p.gates {
        let pad_bottom = plan.input_gate_y - LICON / 2 - LICON_POLY_ENCLOSURE;
        cell.rect(Layer::Poly, Rect::new(gate.x0, pad_bottom, gate.x1, gate.y0 + POLY_WIDTH));
    }
}

/// Gate contact with li over the cut and an mcon on it. Returns the met1 pad.
fn gate_contact(cell: &mut Cell, at: Point) -> Rect {
    let (_, cut) = poly_contact(cell, at, Direction::Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    mcon(cell, at, Direction::Horizontal)
}

fn data_input(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    let d_x = (D_LINE.0 + D_LINE.1) / 2;

    // D block of the bitline drivers, over to the D line
    let gate = s.driver_p.gates[1].center().x;
    let pad = gate_contact(cell, Point::new(gate, plan.d_gate_y));
    let (via, _) = via1(cell, Point::new(d_x, plan.d_gate_y), Direction::Vertical);
    cell.rect(Layer::Met1, Rect::new(via.x0, pad.y0, pad.x1, pad.y1));

    // input pmos gates, joined and taken to the D line
    let mut track = via;
    for gate in &s.input_p.gates {
        let pad = gate_contact(cell, Point::new(gate.center().x, plan.input_gate_y));
        track = track.union(&pad);
    }
    via1(cell, Point::new(d_x, plan.input_gate_y), Direction::Vertical);
    let y = plan.input_gate_y;
    cell.rect(Layer::Met1, Rect::new(track.x0, y - TRACK_HALF, track.x1, y + TRACK_HALF));

    let line = Rect::new(D_LINE.0, plan.d_gate_y - VIA_HALF, D_LINE.1, plan.height);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::D, line);
}

fn data_complement(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    // input drains on the lowest licon of each column
    let low = |contact: &Rect| contact.y0 + LICON / 2;
    let n_drain = s.input_n.contacts[1];
    cell.rect(Layer::Li, n_drain.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
    let bottom = mcon(cell, Point::new(DB_X, low(&n_drain)), Direction::Horizontal);
    cell.label(Layer::LiLabel, "DB", n_drain.center());

    let p_drains: Vec<&Rect> = s.input_p.contacts.iter().filter(|c| c.center().x != s.vdd_x()).collect();
    let y = low(p_drains[0]);
    let mut top = Rect::from_center(Point::new(DB_X, y), MCON + 2 * MET1_MCON_ENCLOSURE, 2 * TRACK_HALF);
    for contact in p_drains {
        cell.rect(Layer::Li, contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
        top = top.union(&mcon(cell, Point::new(contact.center().x, y), Direction::Horizontal));
    }
    cell.rect(Layer::Met1, top);

    // riser on the right, and the DB block's contact on its own track
    cell.rect(Layer::Met1, Rect::new(DB_X - TRACK_HALF, bottom.y0, DB_X + TRACK_HALF, top.y1));
    let gate = s.driver_p.gates[0].center().x;
    let pad = gate_contact(cell, Point::new(gate, plan.db_gate_y));
    cell.rect(Layer::Met1, Rect::new(pad.x0, pad.y0, DB_X + TRACK_HALF, pad.y1));
}

fn bitlines(cell: &mut Cell, s: &Strips) {
    let (n_wbl, n_wblb) = s.driver_n_drains();
    let p_wbl = s.driver_p.contacts[0];
    let p_wblb = s.driver_p.contacts[2];
    let n_y = n_wbl.y0 + LICON / 2;
    let p_y = p_wbl.y0 + LICON / 2;

    for (port, line, n_drain, p_drain) in [(Port::Wbl, WBL_LINE, n_wbl, p_wbl), (Port::Wblb, WBLB_LINE, n_wblb, p_wblb)]
    {
        let x = (line.0 + line.1) / 2;
        for (drain, y) in [(n_drain, n_y), (p_drain, p_y)] {
            cell.rect(Layer::Li, drain.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
            let pad = mcon(cell, Point::new(drain.center().x, y), Direction::Horizontal);
            let (via, _) = via1(cell, Point::new(x, y), Direction::Vertical);
            cell.rect(Layer::Met1, Rect::new(via.x0.min(pad.x0), pad.y0, via.x1.max(pad.x1), pad.y1));
        }
        let top = p_y + VIA_HALF;
        let pin = Rect::new(line.0, 0, line.1, top);
        cell.rect(Layer::Met2, pin);
        cell.port(Layer::Met2, port, pin);
    }
}

fn supplies(cell: &mut Cell, s: &Strips, plan: &Floorplan) -> [Tap; 2] {
    let vss_rail = Rect::new(0, 0, WIDTH, RAIL);
    let vdd_rail = Rect::new(0, plan.height - RAIL, WIDTH, plan.height);
    cell.rect(Layer::Met1, vss_rail);
    cell.rect(Layer::Met1, vdd_rail);
    cell.port(Layer::Met1, Port::Vss, vss_rail);
    cell.port(Layer::Met1, Port::Vdd, vdd_rail);

    // nmos sources down to VSS
    let middle = s.driver_n.contacts.len() / 2;
    let n_sources = s.driver_n.contacts.iter().enumerate().filter(|(i, _)| i.abs_diff(middle) % 2 == 0);
    let low = RAIL_MCON - MCON / 2;
    for contact in n_sources.map(|(_, c)| c).chain([&s.input_n.contacts[0]]) {
        cell.rect(Layer::Li, Rect::new(contact.x0, low, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
        mcon(cell, Point::new(contact.center().x, RAIL_MCON), Direction::Horizontal);
    }

    // one VDD column from the driver pmos through the input pmos to the rail
    let vdd = s.driver_p.contacts[1];
    let high = plan.height - RAIL_MCON + MCON / 2;
    cell.rect(Layer::Li, Rect::new(vdd.x0, vdd.y0 - LI_LICON_ENCLOSURE_ONE, vdd.x1, high));
    mcon(cell, Point::new(vdd.center().x, plan.height - RAIL_MCON), Direction::Horizontal);

    // substrate tap under the middle VSS column, well tap in the upper right corner
    let substrate = tap(cell, TapKind::Substrate, Point::new(s.vdd_x(), SUBSTRATE_TAP_Y));
    let well = tap(cell, TapKind::Well, Point::new(WELL_TAP_X, plan.height - WELL_TAP_DEPTH));
    cell.rect(Layer::Li, Rect::new(well.li.x0, well.li.y0, well.li.x1, high));
    mcon(cell, Point::new(WELL_TAP_X, plan.height - RAIL_MCON), Direction::Horizontal);
    [substrate, well]
}

fn wells_and_implants(cell: &mut Cell, s: &Strips, taps: &[Tap; 2], plan: &Floorplan) {
    let [substrate, well] = taps;
    cell.rect(Layer::Lvtn, Rect::new(0, 0, WIDTH, plan.height));
    cell.rect(Layer::Nwell, Rect::new(0, plan.nwell_y(), WIDTH, plan.height));

    // p+ along the bottom edge, where it merges with the bitcell's tap implant
    let p_low = substrate.diff.y1 + IMPLANT_DIFF_ENCLOSURE;
    cell.rect(implant(TapKind::Substrate), Rect::new(0, 0, WIDTH, p_low));
    cell.rect(Layer::Nsdm, Rect::new(0, p_low, WIDTH, plan.n_top + IMPLANT_DIFF_ENCLOSURE));

    // p+ over the pmos, n+ around the well tap out to the right and top edges
    let corner = well.diff.expand(IMPLANT_DIFF_ENCLOSURE);
    cell.rect(implant(TapKind::Well), Rect::new(corner.x0, corner.y0, WIDTH, plan.height));
    let p_x = s.driver_p.diff.x1.max(s.input_p.diff.x1) + IMPLANT_DIFF_ENCLOSURE;
    assert!(p_x <= corner.x0, "{NAME}: the pmos implant runs into the well tap's");
    cell.rect(Layer::Psdm, Rect::new(0, plan.driver_p_y - IMPLANT_DIFF_ENCLOSURE, p_x, plan.height));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Size;

    fn upper() -> Params {
        Params { driver_n: Size::new(2520, 150), driver_p: Size::new(2520, 1000), ..Params::default() }
    }

    fn one_finger_input() -> Params {
        Params { input_n: Size::new(420, 150), input_p: Size::new(840, 1000), ..Params::default() }
    }

    fn pin(cell: &Cell, port: Port) -> (Layer, Rect) {
        let found: Vec<_> = cell.pins.iter().filter(|p| p.net == port.net()).collect();
        assert_eq!(found.len(), 1, "{port:?} pins: {found:?}");
        (found[0].layer, found[0].rect)
    }

    fn shapes(cell: &Cell, layer: Layer) -> impl Iterator<Item = Rect> + '_ {
        cell.shapes.iter().filter(move |s| s.layer == layer).map(|s| s.rect)
    }

    #[test]
    fn outline_bounds_every_shape() {
        for p in [Params::default(), upper(), one_finger_input()] {
            let cell = draw(&p);
            let outline = cell.outline.unwrap();
            assert_eq!(outline.width(), WIDTH);
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline);
        }
    }

    #[test]
    fn pins_meet_the_column() {
        for p in [Params::default(), upper(), one_finger_input()] {
            let cell = draw(&p);
            let height = cell.outline.unwrap().height();
            assert_eq!(pin(&cell, Port::Vss), (Layer::Met1, Rect::new(0, 0, WIDTH, RAIL)));
            assert_eq!(pin(&cell, Port::Vdd), (Layer::Met1, Rect::new(0, height - RAIL, WIDTH, height)));
            for (port, line) in [(Port::Wbl, WBL_LINE), (Port::Wblb, WBLB_LINE)] {
                let (layer, rect) = pin(&cell, port);
                assert_eq!((layer, rect.x0, rect.x1, rect.y0), (Layer::Met2, line.0, line.1, 0));
                assert!(rect.height() >= 500);
            }
            let (layer, d) = pin(&cell, Port::D);
            assert_eq!((layer, d.x0, d.x1, d.y1), (Layer::Met2, 1200, 1460, height));
            assert!(d.height() >= 500);
        }
    }

    #[test]
    fn met2_keeps_off_the_bitcell_and_the_data_line() {
        for p in [Params::default(), upper()] {
            let cell = draw(&p);
            let (_, d) = pin(&cell, Port::D);
            for rect in shapes(&cell, Layer::Met2) {
                let wbl = rect.x0 >= WBL_LINE.0 && rect.x1 <= WBL_LINE.1;
                let wblb = rect.x0 >= WBLB_LINE.0 && rect.x1 <= WBLB_LINE.1;
                assert!(rect.y0 > 0 || wbl || wblb, "met2 {rect:?} meets the bottom edge");
                assert!(rect.y0 >= MET2_SPACE || rect.x1 <= 3430, "met2 {rect:?} runs into the bitcell's RBL");
                let on_d = d.contains(&rect);
                assert!(on_d || rect.x1 + MET2_SPACE <= d.x0 || rect.x0 >= d.x1 + MET2_SPACE, "met2 {rect:?} near D");
            }
        }
    }

    #[test]
    fn well_keeps_off_the_bottom_edge() {
        for p in [Params::default(), upper()] {
            let cell = draw(&p);
            assert!(shapes(&cell, Layer::Nwell).all(|rect| rect.y0 >= 640));
        }
    }

    #[test]
    fn fingers_follow_the_widths() {
        let default = Floorplan::new(&Params::default());
        assert_eq!(
            (default.driver_n, default.input_n, default.driver_p, default.input_p),
            ((2, 840), 840, 1680, (2, 840))
        );
        let upper = Floorplan::new(&upper());
        assert_eq!((upper.driver_n, upper.driver_p), ((2, 1260), 2520));
        assert_eq!(Floorplan::new(&one_finger_input()).input_p, (1, 840));

        let cell = draw(&Params::default());
        let gates = shapes(&cell, Layer::Poly).filter(|rect| rect.width() == 1000).count();
        assert!(gates >= 4);
    }

    #[test]
    #[should_panic(expected = "more than two fingers")]
    fn wider_bitline_nmos_are_refused() {
        draw(&Params { driver_n: Size::new(3780, 150), ..Params::default() });
    }
}
