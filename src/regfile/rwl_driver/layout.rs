use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step, finger_steps, fingers};
use crate::primitives::tap::Tap;
use crate::regfile::row_cell::{self, BAR, GATE_CONTACT_Y, HEIGHT, N_MOST, NMOS_Y, NWELL_Y, P_MOST, PMOS_TOP, TAP_X};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind};

/// The NAND's gate contacts sit between its strips, so its pmos must leave them room.
const NAND_P_MOST: Coord = 900;

// horizontal tracks
const NX_TRACK: Coord = 550;
const SEL_TRACK: Coord = 1140;
const CK_PAD: Coord = 1540;
const UPPER_TRACK: (Coord, Coord) = (1825, 2055);

// SEL pin over the taps at the left edge
const SEL_PIN: (Coord, Coord) = (640, 1640);

// clearances at the right edge, where the bitcell of column 0 abuts
const EDGE_KEEPOUT: Coord = 300;
const EDGE_NWELL: Coord = 210;
const EDGE_NWELL_Y: Coord = 2005;
const EDGE_PSDM: Coord = 190;

/// NAND gate pitch, wide enough for a gate contact's li between two diffusion contact columns.
const NAND_PITCH: Coord = 2 * (LICON + LI_SPACE);

/// NAND strips on one gate and contact pitch from the same origin. Either strip may have fewer
/// fingers than the other and then covers only the first columns.
struct Nand {
    n: StackLayout,
    p: StackLayout,
    pitch: Coord,
}

impl Nand {
    fn longer(&self) -> &StackLayout {
        if self.n.gates.len() >= self.p.gates.len() { &self.n } else { &self.p }
    }

    fn gate_columns(&self) -> Vec<Coord> {
        self.longer().gates.iter().map(|gate| gate.center().x).collect()
    }

    fn contact_columns(&self) -> Vec<Coord> {
        self.longer().contacts.iter().map(|contact| contact.center().x).collect()
    }
}

struct Driver {
    contact: Point,
    n: StackLayout,
    p: StackLayout,
}

fn right_edge(driver: &Driver) -> Coord {
    (driver.p.diff.x1 + EDGE_NWELL + NWELL_PDIFF_ENCLOSURE).max(driver.n.diff.x1 + EDGE_KEEPOUT)
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    let nand = place_nand(&mut cell, p);
    let driver = place_driver(&mut cell, p, &nand);
    let width = right_edge(&driver);
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    nand_gates(&mut cell, &nand);
    nand_outputs(&mut cell, &nand, &driver);
    driver_gates(&mut cell, &driver);
    driver_output(&mut cell, &driver, width);
    let taps = supplies(&mut cell, &nand, &driver, width);
    wells_and_implants(&mut cell, &taps, width);
    cell
}

fn place_nand(cell: &mut Cell, p: &Params) -> Nand {
    let contacted = |length: Coord| length + 2 * LICON_GATE_SPACE + LICON;
    let pitch = NAND_PITCH.max(contacted(p.gate_n.length)).max(contacted(p.gate_p.length));

    // contacts centred between gates, two gates to a finger of each series or parallel pair
    let steps = |length: Coord, count: Coord| {
        let room = pitch - LICON - length - 2 * LICON_GATE_SPACE;
        assert!(room >= 0 && room % 2 == 0, "gate of {length} nm does not centre in a pitch of {pitch} nm");
        let mut steps = vec![Step::Contact];
        for _ in 0..2 * count {
            steps.extend([Step::Space(room / 2), Step::Gate(length), Step::Space(room / 2), Step::Contact]);
        }
        steps.retain(|step| *step != Step::Space(0));
        steps
    };
    let x0 = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;

    // VSS | SEL | NX | CK | WLB | CK | NX | SEL | VSS ...
    let (n_count, n_finger) = fingers(MosKind::Nlvt, p.gate_n.width, N_MOST);
    let n = Stack::new(MosKind::Nlvt, n_finger, &steps(p.gate_n.length, n_count)).draw(cell, x0, NMOS_Y);

    // WLB | SEL | VDD | CK | WLB | CK | VDD | SEL | WLB ...
    let (p_count, p_finger) = fingers(MosKind::Plvt, p.gate_p.width, NAND_P_MOST);
    let p_strip =
        Stack::new(MosKind::Plvt, p_finger, &steps(p.gate_p.length, p_count)).draw(cell, x0, PMOS_TOP - p_finger);
    Nand { n, p: p_strip, pitch }
}

fn place_driver(cell: &mut Cell, p: &Params, nand: &Nand) -> Driver {
    let last = nand.contact_columns().last().copied().unwrap();
    let contact = Point::new(last + nand.pitch / 2, GATE_CONTACT_Y);
    let x0 = contact.x + LICON / 2 + POLY_LICON_PDIFF_SPACE;
    assert!(x0 >= nand.n.diff.x1.max(nand.p.diff.x1) + DIFF_SPACE);

    // VSS | driver | RWL | driver | VSS ...
    let (n_count, n_finger) = fingers(MosKind::Nlvt, p.driver_n.width, N_MOST);
    let n = Stack::new(MosKind::Nlvt, n_finger, &finger_steps(n_count, p.driver_n.length)).draw(cell, x0, NMOS_Y);

    // VDD | driver | RWL | driver | VDD ...
    let (p_count, p_finger) = fingers(MosKind::Plvt, p.driver_p.width, P_MOST);
    let p_strip = Stack::new(MosKind::Plvt, p_finger, &finger_steps(p_count, p.driver_p.length)).draw(
        cell,
        x0,
        PMOS_TOP - p_finger,
    );
    Driver { contact, n, p: p_strip }
}

/// Gates run SEL, CK, CK, SEL and repeat.
fn is_sel(gate: usize) -> bool {
    matches!(gate % 4, 0 | 3)
}

fn nand_gates(cell: &mut Cell, nand: &Nand) {
    let mut sel_end = 0;
    let mut ck_span: Option<(Coord, Coord)> = None;
    for (index, x) in nand.gate_columns().into_iter().enumerate() {
        let (pad, cut) = poly_contact(cell, Point::new(x, GATE_CONTACT_Y), Direction::Horizontal);
        if let Some(gate) = nand.n.gates.get(index) {
            cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, pad.y0 + POLY_WIDTH));
        }
        if let Some(gate) = nand.p.gates.get(index) {
            cell.rect(Layer::Poly, Rect::new(gate.x0, pad.y1 - POLY_WIDTH, gate.x1, gate.y0 + POLY_WIDTH));
        }

        // SEL pads reach down to their track, CK pads up to theirs
        let over = cut.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
        if is_sel(index) {
            let at = Point::new(x, SEL_TRACK);
            cell.rect(Layer::Li, Rect::new(over.x0, at.y - MCON / 2, over.x1, over.y1));
            mcon(cell, at, Direction::Horizontal);
            sel_end = x;
        } else {
            let at = Point::new(x, CK_PAD);
            cell.rect(Layer::Li, Rect::new(over.x0, over.y0, over.x1, at.y + MCON / 2));
            mcon(cell, at, Direction::Horizontal);
            ck_span = Some(ck_span.map_or((x, x), |(first, _)| (first, x)));
        }
    }

    // SEL track out to its pin near the left edge
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let high = MCON / 2 + MET1_MCON_ENCLOSURE;
    let (sel_met1, _) = via1(cell, Point::new(TAP_X, SEL_TRACK), Direction::Horizontal);
    cell.rect(Layer::Met1, Rect::new(sel_met1.x0, SEL_TRACK - high, sel_end + half, SEL_TRACK + high));
    let sel = Rect::new(TAP_X - MET2_WIDTH / 2, SEL_PIN.0, TAP_X + MET2_WIDTH / 2, SEL_PIN.1);
    cell.rect(Layer::Met2, sel);
    cell.port(Layer::Met2, Port::Sel, sel);

    // CK pads joined, and the full-height CK line through the first
    let (first, last) = ck_span.expect("the NAND has a CK gate");
    cell.rect(Layer::Met1, Rect::new(first - half, CK_PAD - high, last + half, CK_PAD + high));
    via1(cell, Point::new(first, CK_PAD), Direction::Horizontal);
    let ck = Rect::new(first - MET2_WIDTH / 2, 0, first + MET2_WIDTH / 2, HEIGHT);
    cell.rect(Layer::Met2, ck);
    cell.port(Layer::Met2, Port::Ck, ck);
}

fn nand_outputs(cell: &mut Cell, nand: &Nand, driver: &Driver) {
    let upper = (UPPER_TRACK.0 + UPPER_TRACK.1) / 2;
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;

    // WLB: every second pmos contact and the nmos contacts between CK gates, each up or down to
    // the upper track
    let mut first = None;
    for index in (0..nand.contact_columns().len()).step_by(2) {
        let n = nand.n.contacts.get(index).filter(|_| index % 4 == 2);
        let p = nand.p.contacts.get(index);
        let Some(contact) = n.or(p) else { continue };
        let top = p.map_or(upper + MCON / 2, |c| c.y1 + LI_LICON_ENCLOSURE_ONE);
        let bottom =
            n.map_or((contact.y0 - LI_LICON_ENCLOSURE_ONE).min(upper - MCON / 2), |c| c.y0 - LI_LICON_ENCLOSURE_ONE);
        cell.rect(Layer::Li, Rect::new(contact.x0, bottom, contact.x1, top));
        mcon(cell, Point::new(contact.center().x, upper), Direction::Horizontal);
        first = first.or(Some(contact.center().x));
    }

    // and over to the driver's gate contact, which rises to meet it
    let first = first.expect("the NAND has a WLB contact");
    let wlb = Rect::new(first - half, UPPER_TRACK.0, driver.contact.x + half, UPPER_TRACK.1);
    cell.rect(Layer::Met1, wlb);
    let riser = mcon(cell, driver.contact, Direction::Vertical);
    cell.rect(Layer::Met1, Rect::new(riser.x0, riser.y0, riser.x1, UPPER_TRACK.1));

    // NX: the nodes between the series gates, strapped when there is more than one
    let nx: Vec<&Rect> = nand.n.contacts.iter().skip(1).step_by(2).collect();
    for contact in &nx {
        let li = contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
        cell.rect(Layer::Li, li.union(&Rect::from_center(Point::new(li.center().x, NX_TRACK), LICON, MCON)));
        if nx.len() > 1 {
            mcon(cell, Point::new(contact.center().x, NX_TRACK), Direction::Horizontal);
        }
    }
    cell.label(Layer::LiLabel, "NX", nx[0].center());
    if nx.len() > 1 {
        let high = MCON / 2 + MET1_MCON_ENCLOSURE;
        let span =
            Rect::new(nx[0].center().x - half, NX_TRACK - high, nx[nx.len() - 1].center().x + half, NX_TRACK + high);
        cell.rect(Layer::Met1, span);
    }
}

fn driver_gates(cell: &mut Cell, driver: &Driver) {
    let (_, cut) = poly_contact(cell, driver.contact, Direction::Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
    let right = driver.n.gates.iter().chain(&driver.p.gates).map(|gate| gate.x1).max().unwrap();
    cell.rect(Layer::Poly, Rect::new(driver.contact.x, BAR.0, right, BAR.1));
    for gate in &driver.n.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, BAR.1));
    }
    for gate in &driver.p.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, BAR.0, gate.x1, gate.y0 + POLY_WIDTH));
    }
    cell.label(Layer::LiLabel, "WLB", driver.contact);
}

fn driver_output(cell: &mut Cell, driver: &Driver, width: Coord) {
    let track = (GATE_CONTACT_Y - LICON / 2, GATE_CONTACT_Y + LICON / 2);
    let upper = (UPPER_TRACK.0 + UPPER_TRACK.1) / 2;

    // drains down and up to one li track between the strips
    let n_drains: Vec<&Rect> = driver.n.contacts.iter().skip(1).step_by(2).collect();
    let p_drains: Vec<&Rect> = driver.p.contacts.iter().skip(1).step_by(2).collect();
    for contact in &n_drains {
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, track.1));
    }
    for contact in &p_drains {
        cell.rect(Layer::Li, Rect::new(contact.x0, track.0, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
        mcon(cell, Point::new(contact.center().x, upper), Direction::Horizontal);
    }
    let left = n_drains.iter().chain(&p_drains).map(|c| c.x0).min().unwrap();
    let right = n_drains.iter().chain(&p_drains).map(|c| c.x1).max().unwrap();
    let li = Rect::new(left, track.0, right, track.1);
    cell.rect(Layer::Li, li);
    cell.label(Layer::LiLabel, "RWL", li.center());

    // RWL out to the bitcell's track
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let rwl = Rect::new(p_drains[0].center().x - half, UPPER_TRACK.0, width, UPPER_TRACK.1);
    cell.rect(Layer::Met1, rwl);
    cell.port(Layer::Met1, Port::Rwl, rwl);
}

fn supplies(cell: &mut Cell, nand: &Nand, driver: &Driver, width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, Port::Vss, Port::Vdd);

    // sources down to VSS and up to VDD
    row_cell::drop_to_vss(cell, nand.n.contacts.iter().step_by(4).chain(driver.n.contacts.iter().step_by(2)));
    row_cell::rise_to_vdd(cell, nand.p.contacts.iter().skip(1).step_by(2).chain(driver.p.contacts.iter().step_by(2)));
    row_cell::left_taps(cell)
}

fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], width: Coord) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, width, HEIGHT));

    // the well steps up near the right edge to meet the bitcell's
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, width - EDGE_NWELL, HEIGHT));
    cell.rect(Layer::Nwell, Rect::new(width - EDGE_NWELL, EDGE_NWELL_Y, width, HEIGHT));

    // tap implants at the left edge, device implants right of them; the nsdm runs into the
    // bitcell's, the psdm stops short of the bitcell's pull-ups
    let column = row_cell::tap_implants(cell, taps);
    cell.rect(Layer::Nsdm, Rect::new(column, 0, width, NWELL_Y));
    cell.rect(Layer::Psdm, Rect::new(column, NWELL_Y, width - EDGE_PSDM, HEIGHT));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pin(cell: &Cell, port: Port) -> Rect {
        cell.pins.iter().find(|pin| pin.net == port.net()).unwrap().rect
    }

    #[test]
    fn outline_bounds_every_shape() {
        let cell = draw(&Params::default());
        let outline = cell.outline.unwrap();
        assert_eq!((outline.x0, outline.y0, outline.y1), (0, 0, HEIGHT));
        assert!(cell.shapes.iter().all(|shape| outline.contains(&shape.rect)));
    }

    #[test]
    fn rwl_meets_the_bitcell_track() {
        let cell = draw(&Params::default());
        let width = cell.outline.unwrap().x1;
        let rwl = pin(&cell, Port::Rwl);
        assert_eq!((rwl.y0, rwl.y1, rwl.x1), (1825, 2055, width));
        let near_edge = cell.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.rect.x1 > width - MET1_SPACE);
        for shape in near_edge {
            assert!(
                shape.rect.y1 <= row_cell::RAIL
                    || shape.rect.y0 >= HEIGHT - row_cell::RAIL
                    || (shape.rect.y0, shape.rect.y1) == (1825, 2055)
            );
        }
    }

    #[test]
    fn ck_runs_the_full_height_and_sel_sits_left() {
        let cell = draw(&Params::default());
        let ck = pin(&cell, Port::Ck);
        assert_eq!((ck.y0, ck.y1), (0, HEIGHT));
        let sel = pin(&cell, Port::Sel);
        assert!(sel.height() >= 500 && sel.x0 < 500);
    }

    #[test]
    fn devices_keep_off_the_right_edge() {
        for params in [Params::default(), upper()] {
            let cell = draw(&params);
            let width = cell.outline.unwrap().x1;
            for shape in &cell.shapes {
                if matches!(shape.layer, Layer::Diff | Layer::Tap | Layer::Poly | Layer::Li) {
                    assert!(shape.rect.x1 <= width - EDGE_KEEPOUT, "{:?} at {:?}", shape.layer, shape.rect);
                }
                if shape.layer == Layer::Nwell && shape.rect.x1 > width - EDGE_NWELL {
                    assert!(shape.rect.y0 >= 1590);
                }
            }
        }
    }

    #[test]
    fn wider_devices_are_drawn_as_fingers() {
        let params = upper();
        assert_eq!(fingers(MosKind::Nlvt, params.driver_n.width, N_MOST), (2, 840));
        assert_eq!(fingers(MosKind::Plvt, params.driver_p.width, P_MOST), (4, 1000));
        let mut cell = Cell::new("t");
        let nand = place_nand(&mut cell, &params);
        let driver = place_driver(&mut cell, &params, &nand);
        assert_eq!((nand.n.gates.len(), nand.p.gates.len()), (4, 2));
        assert_eq!((driver.n.gates.len(), driver.p.gates.len()), (2, 4));
    }

    #[test]
    fn fingers_short_of_room_for_their_end_contacts_split_further() {
        assert_eq!(fingers(MosKind::Nlvt, 1800, N_MOST), (4, 450));
        assert_eq!(fingers(MosKind::Plvt, 2700, P_MOST), (3, 900));
    }

    fn upper() -> Params {
        use crate::tech::Size;
        Params {
            gate_n: Size::new(1260, 150),
            gate_p: Size::new(840, 350),
            driver_n: Size::new(1680, 150),
            driver_p: Size::new(4000, 350),
        }
    }
}
