//! The NAND of SEL and CK and the inverter after it, drawn alike for the read and write wordlines.

use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step, finger_steps, fingers};
use crate::primitives::tap::Tap;
use crate::regfile::row_cell::{self, BAR, GATE_CONTACT_Y, HEIGHT, N_MOST, NMOS_Y, NWELL_Y, P_MOST, PMOS_TOP, TAP_X};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

/// The NAND's gate contacts sit between its strips, so its pmos must leave them room.
const NAND_P_MOST: Coord = 900;

// horizontal tracks
const NX_TRACK: Coord = 550;
const SEL_TRACK: Coord = 1140;
const CK_PAD: Coord = 1540;
const WLB_TRACK: (Coord, Coord) = (1825, 2055);

// SEL pin over the taps at the left edge
const SEL_PIN: (Coord, Coord) = (640, 1640);

// clearances at the right edge, where the bitcell of column 0 abuts
const EDGE_KEEPOUT: Coord = 300;
const EDGE_NWELL: Coord = 210;
const EDGE_NWELL_Y: Coord = 2005;
const EDGE_PSDM: Coord = 190;

/// Least distance from a NAND gate's centre to the contact columns beside it, wide enough for a
/// gate contact's li between two diffusion contact columns.
const NAND_HALF_PITCH: Coord = LICON + LI_SPACE;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) struct Sizes {
    /// each of the two series devices of the NAND
    pub gate_n: Size,
    pub gate_p_clock: Size,
    pub gate_p_select: Size,
    pub driver_n: Size,
    pub driver_p: Size,
}

/// The driver's output and the met1 track on which it meets the bitcell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub(super) struct Wordline {
    pub net: &'static str,
    pub track: (Coord, Coord),
}

/// One gate column of the NAND. The two strips share the column's centre, and either may have no
/// gate there.
#[derive(Clone, Copy, Debug)]
struct Column {
    sel: bool,
    center: Coord,
    n: Option<Rect>,
    p: Option<Rect>,
}

/// NAND strips on shared gate columns. Contact columns are indexed from the left, one more than
/// the gate columns: the nmos runs VSS | SEL | NX | CK | WLB | CK | NX | SEL | VSS ... and the pmos
/// has WLB at even and VDD at odd contact columns.
struct Nand {
    columns: Vec<Column>,
    n: StackLayout,
    n_contacts: Vec<Option<Rect>>,
    p_contacts: Vec<Option<Rect>>,
    right: Coord,
}

impl Nand {
    fn contact_columns(&self) -> usize {
        self.columns.len() + 1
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

pub(super) fn draw(name: &str, sizes: &Sizes, wordline: Wordline) -> Cell {
    let mut cell = Cell::new(name);
    let nand = place_nand(&mut cell, name, sizes);
    let driver = place_driver(&mut cell, sizes, &nand);
    let width = right_edge(&driver);
    cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

    nand_gates(&mut cell, &nand);
    nand_outputs(&mut cell, &nand, &driver);
    driver_gates(&mut cell, &driver);
    driver_output(&mut cell, &driver, wordline, width);
    let taps = supplies(&mut cell, &nand, &driver, width);
    wells_and_implants(&mut cell, &taps, width);
    cell
}

/// Gates run SEL, CK, CK, SEL and repeat.
fn is_sel(gate: usize) -> bool {
    matches!(gate % 4, 0 | 3)
}

/// Equal fingers for both NAND pmos on one strip, as (CK count, SEL count, finger width).
fn pmos_fingers(name: &str, sizes: &Sizes) -> (usize, usize, Coord) {
    let (clock, select) = (sizes.gate_p_clock.width, sizes.gate_p_select.width);
    let (fewest, _) = fingers(MosKind::Plvt, clock, NAND_P_MOST);
    (fewest..=clock / MosKind::Plvt.min_width())
        .filter(|count| clock % count == 0)
        .map(|count| clock / count)
        .find(|&finger| {
            select % finger == 0
                && fingers(MosKind::Plvt, clock, finger) == (clock / finger, finger)
                && fingers(MosKind::Plvt, select, finger) == (select / finger, finger)
        })
        .map(|finger| ((clock / finger) as usize, (select / finger) as usize, finger))
        .unwrap_or_else(|| {
            panic!("{name}: pmos of {clock} and {select} nm share no finger width up to {NAND_P_MOST} nm")
        })
}

fn place_nand(cell: &mut Cell, name: &str, sizes: &Sizes) -> Nand {
    let (n_count, n_finger) = fingers(MosKind::Nlvt, sizes.gate_n.width, N_MOST);
    let (mut clock_left, mut select_left, p_finger) = pmos_fingers(name, sizes);

    // the nmos fills the first columns; each pmos gate takes the next column of its own input
    let n_gates = 2 * n_count as usize;
    let mut p_lengths = Vec::new();
    while clock_left + select_left > 0 {
        let column = p_lengths.len();
        let length = if is_sel(column) && select_left > 0 {
            select_left -= 1;
            Some(sizes.gate_p_select.length)
        } else if !is_sel(column) && clock_left > 0 {
            clock_left -= 1;
            Some(sizes.gate_p_clock.length)
        } else {
            None
        };
        p_lengths.push(length);
    }
    let count = n_gates.max(p_lengths.len());
    p_lengths.resize(count, None);

    // contact and gate centres, each gate as far from its contacts as the longer of its two gates needs
    let x0 = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE;
    let mut contacts = vec![x0 + LICON_DIFF_ENCLOSURE + LICON / 2];
    let mut centers = Vec::new();
    for (column, p_length) in p_lengths.iter().enumerate() {
        let n_length = (column < n_gates).then_some(sizes.gate_n.length);
        let longest = n_length.into_iter().chain(*p_length).max().unwrap_or(0);
        assert!(longest % (2 * GRID) == 0, "{name}: a gate of {longest} nm does not centre on the grid");
        let half = NAND_HALF_PITCH.max(longest / 2 + LICON_GATE_SPACE + LICON / 2);
        let last = *contacts.last().unwrap();
        centers.push(last + half);
        contacts.push(last + 2 * half);
    }

    // one strip for every run of columns with gates
    let strip = |cell: &mut Cell, kind, width, first: usize, lengths: &[Coord]| {
        let mut steps = vec![Step::Contact];
        for (offset, &length) in lengths.iter().enumerate() {
            let column = first + offset;
            let space = centers[column] - length / 2 - LICON_GATE_SPACE - LICON / 2 - contacts[column];
            steps.extend([Step::Space(space), Step::Gate(length), Step::Space(space), Step::Contact]);
        }
        steps.retain(|step| *step != Step::Space(0));
        let x = contacts[first] - LICON / 2 - LICON_DIFF_ENCLOSURE;
        let y = match kind {
            MosKind::Nlvt => NMOS_Y,
            MosKind::Plvt => PMOS_TOP - width,
        };
        Stack::new(kind, width, &steps).draw(cell, x, y)
    };

    let n = strip(cell, MosKind::Nlvt, n_finger, 0, &vec![sizes.gate_n.length; n_gates]);
    let mut n_contacts: Vec<Option<Rect>> = n.contacts.iter().copied().map(Some).collect();
    n_contacts.resize(count + 1, None);
    let mut columns: Vec<Column> = (0..count)
        .map(|column| Column { sel: is_sel(column), center: centers[column], n: n.gates.get(column).copied(), p: None })
        .collect();

    let mut p_contacts = vec![None; count + 1];
    let mut right = n.diff.x1;
    let mut column = 0;
    while column < count {
        let run = p_lengths[column..].iter().take_while(|length| length.is_some()).count();
        if run == 0 {
            column += 1;
            continue;
        }
        let lengths: Vec<Coord> = p_lengths[column..column + run].iter().map(|length| length.unwrap()).collect();
        let drawn = strip(cell, MosKind::Plvt, p_finger, column, &lengths);
        for (offset, gate) in drawn.gates.iter().enumerate() {
            columns[column + offset].p = Some(*gate);
        }
        for (offset, contact) in drawn.contacts.iter().enumerate() {
            p_contacts[column + offset] = Some(*contact);
        }
        right = right.max(drawn.diff.x1);
        column += run;
    }
    Nand { columns, n, n_contacts, p_contacts, right }
}

fn place_driver(cell: &mut Cell, sizes: &Sizes, nand: &Nand) -> Driver {
    let last = nand.n_contacts.iter().chain(&nand.p_contacts).flatten().map(|c| c.center().x).max().unwrap();
    let contact = Point::new(last + NAND_HALF_PITCH, GATE_CONTACT_Y);
    let x0 = contact.x + LICON / 2 + POLY_LICON_PDIFF_SPACE;
    assert!(x0 >= nand.right + DIFF_SPACE);

    // VSS | driver | WL | driver | VSS ...
    let (n_count, n_finger) = fingers(MosKind::Nlvt, sizes.driver_n.width, N_MOST);
    let n = Stack::new(MosKind::Nlvt, n_finger, &finger_steps(n_count, sizes.driver_n.length)).draw(cell, x0, NMOS_Y);

    // VDD | driver | WL | driver | VDD ...
    let (p_count, p_finger) = fingers(MosKind::Plvt, sizes.driver_p.width, P_MOST);
    let p_strip = Stack::new(MosKind::Plvt, p_finger, &finger_steps(p_count, sizes.driver_p.length)).draw(
        cell,
        x0,
        PMOS_TOP - p_finger,
    );
    Driver { contact, n, p: p_strip }
}

fn nand_gates(cell: &mut Cell, nand: &Nand) {
    let mut sel_end = 0;
    let mut ck_span: Option<(Coord, Coord)> = None;
    for column in nand.columns.iter().filter(|column| column.n.is_some() || column.p.is_some()) {
        let x = column.center;
        let (pad, cut) = poly_contact(cell, Point::new(x, GATE_CONTACT_Y), Direction::Horizontal);
        if let Some(gate) = column.n {
            cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, pad.y0 + POLY_WIDTH));
        }
        if let Some(gate) = column.p {
            cell.rect(Layer::Poly, Rect::new(gate.x0, pad.y1 - POLY_WIDTH, gate.x1, gate.y0 + POLY_WIDTH));
        }

        // SEL pads reach down to their track, CK pads up to theirs
        let over = cut.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
        if column.sel {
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
    cell.port(Layer::Met2, "SEL", sel);

    // CK pads joined, and the full-height CK line through the first
    let (first, last) = ck_span.expect("the NAND has a CK gate");
    cell.rect(Layer::Met1, Rect::new(first - half, CK_PAD - high, last + half, CK_PAD + high));
    via1(cell, Point::new(first, CK_PAD), Direction::Horizontal);
    let ck = Rect::new(first - MET2_WIDTH / 2, 0, first + MET2_WIDTH / 2, HEIGHT);
    cell.rect(Layer::Met2, ck);
    cell.port(Layer::Met2, "CK", ck);
}

fn nand_outputs(cell: &mut Cell, nand: &Nand, driver: &Driver) {
    let upper = (WLB_TRACK.0 + WLB_TRACK.1) / 2;
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;

    // WLB: every pmos contact at an even column and the nmos contacts between CK gates, each up or
    // down to the upper track
    let mut first = None;
    for index in (0..nand.contact_columns()).step_by(2) {
        let n = nand.n_contacts[index].filter(|_| index % 4 == 2);
        let p = nand.p_contacts[index];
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
    let wlb = Rect::new(first - half, WLB_TRACK.0, driver.contact.x + half, WLB_TRACK.1);
    cell.rect(Layer::Met1, wlb);
    let riser = mcon(cell, driver.contact, Direction::Vertical);
    cell.rect(Layer::Met1, Rect::new(riser.x0, riser.y0, riser.x1, WLB_TRACK.1));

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

fn driver_output(cell: &mut Cell, driver: &Driver, wordline: Wordline, width: Coord) {
    let track = (GATE_CONTACT_Y - LICON / 2, GATE_CONTACT_Y + LICON / 2);
    let strap = (wordline.track.0 + wordline.track.1) / 2;
    let over_pmos = strap > GATE_CONTACT_Y;

    // drains down and up to one li track between the strips, and up to met1 on the wordline's side
    let n_drains: Vec<&Rect> = driver.n.contacts.iter().skip(1).step_by(2).collect();
    let p_drains: Vec<&Rect> = driver.p.contacts.iter().skip(1).step_by(2).collect();
    for contact in &n_drains {
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, track.1));
        if !over_pmos {
            mcon(cell, Point::new(contact.center().x, strap), Direction::Horizontal);
        }
    }
    for contact in &p_drains {
        cell.rect(Layer::Li, Rect::new(contact.x0, track.0, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
        if over_pmos {
            mcon(cell, Point::new(contact.center().x, strap), Direction::Horizontal);
        }
    }
    let left = n_drains.iter().chain(&p_drains).map(|c| c.x0).min().unwrap();
    let right = n_drains.iter().chain(&p_drains).map(|c| c.x1).max().unwrap();
    let li = Rect::new(left, track.0, right, track.1);
    cell.rect(Layer::Li, li);
    cell.label(Layer::LiLabel, wordline.net, li.center());

    // out to the bitcell's track
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let first = if over_pmos { p_drains[0] } else { n_drains[0] };
    let out = Rect::new(first.center().x - half, wordline.track.0, width, wordline.track.1);
    cell.rect(Layer::Met1, out);
    cell.port(Layer::Met1, wordline.net, out);
}

fn supplies(cell: &mut Cell, nand: &Nand, driver: &Driver, width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, "VSS", "VDD");

    // sources down to VSS and up to VDD
    row_cell::drop_to_vss(cell, nand.n.contacts.iter().step_by(4).chain(driver.n.contacts.iter().step_by(2)));
    let nand_vdd = nand.p_contacts.iter().skip(1).step_by(2).flatten();
    row_cell::rise_to_vdd(cell, nand_vdd.chain(driver.p.contacts.iter().step_by(2)));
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
    use crate::generator::Generator;
    use crate::layout::Library;
    use crate::regfile::{rwl_driver, wwl_driver};

    /// Both drivers at their own sizes, and again with wider nmos.
    fn cells() -> Vec<Cell> {
        let (gate_n, driver_n) = (Size::new(1260, 150), Size::new(1680, 150));
        let rwl_wide = rwl_driver::Params { gate_n, driver_n, ..Default::default() };
        let wwl_wide = wwl_driver::Params { gate_n, driver_n, ..Default::default() };
        let generators: Vec<Box<dyn Generator>> = vec![
            Box::new(rwl_driver::RwlDriver::default()),
            Box::new(rwl_driver::RwlDriver::new(rwl_wide).unwrap()),
            Box::new(wwl_driver::WwlDriver::default()),
            Box::new(wwl_driver::WwlDriver::new(wwl_wide).unwrap()),
        ];
        generators
            .iter()
            .map(|generator| {
                let mut library = Library::new("t");
                generator.layout(&mut library);
                library.cell(&generator.name()).unwrap().clone()
            })
            .collect()
    }

    fn wwl_sizes() -> Sizes {
        Sizes::from(&wwl_driver::Params::default())
    }

    #[test]
    fn outline_bounds_every_shape() {
        for cell in cells() {
            let outline = cell.outline.unwrap();
            assert_eq!((outline.x0, outline.y0, outline.y1), (0, 0, HEIGHT));
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline, "{}", cell.name);
        }
    }

    #[test]
    fn only_rails_and_the_wordline_reach_the_right_edge() {
        for cell in cells() {
            let width = cell.outline.unwrap().x1;
            let is_rail = |net: &str| net == "VDD" || net == "VSS";
            let wordline = cell.pins.iter().find(|pin| pin.layer == Layer::Met1 && !is_rail(&pin.net)).unwrap();
            assert_eq!(wordline.rect.x1, width);
            let near_edge = cell.shapes.iter().filter(|s| s.layer == Layer::Met1 && s.rect.x1 > width - MET1_SPACE);
            for shape in near_edge {
                assert!(
                    shape.rect.y1 <= row_cell::RAIL
                        || shape.rect.y0 >= HEIGHT - row_cell::RAIL
                        || (shape.rect.y0, shape.rect.y1) == (wordline.rect.y0, wordline.rect.y1),
                    "{}: met1 at {:?}",
                    cell.name,
                    shape.rect
                );
            }
        }
    }

    #[test]
    fn ck_runs_the_full_height_and_sel_sits_left() {
        for cell in cells() {
            let pin = |net: &str| cell.pins.iter().find(|pin| pin.net == net).unwrap().rect;
            let ck = pin("CK");
            assert_eq!((ck.y0, ck.y1), (0, HEIGHT));
            let sel = pin("SEL");
            assert!(sel.height() >= 500 && sel.x0 < 500);
            assert!(sel.y0 >= MET2_SPACE / 2 && sel.y1 <= HEIGHT - MET2_SPACE / 2);
        }
    }

    #[test]
    fn devices_keep_off_the_right_edge() {
        for cell in cells() {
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
        let sizes = Sizes {
            gate_n: Size::new(1260, 150),
            gate_p_clock: Size::new(840, 350),
            gate_p_select: Size::new(840, 350),
            driver_n: Size::new(1680, 150),
            driver_p: Size::new(4000, 350),
        };
        assert_eq!(fingers(MosKind::Nlvt, sizes.driver_n.width, N_MOST), (2, 840));
        assert_eq!(fingers(MosKind::Plvt, sizes.driver_p.width, P_MOST), (4, 1000));
        let mut cell = Cell::new("t");
        let nand = place_nand(&mut cell, "t", &sizes);
        let driver = place_driver(&mut cell, &sizes, &nand);
        let n = nand.columns.iter().filter(|column| column.n.is_some()).count();
        let p = nand.columns.iter().filter(|column| column.p.is_some()).count();
        assert_eq!((n, p), (4, 2));
        assert_eq!((driver.n.gates.len(), driver.p.gates.len()), (2, 4));
    }

    #[test]
    fn fingers_short_of_room_for_their_end_contacts_split_further() {
        assert_eq!(fingers(MosKind::Nlvt, 1800, N_MOST), (4, 450));
        assert_eq!(fingers(MosKind::Plvt, 2700, P_MOST), (3, 900));
    }

    #[test]
    fn nand_pmos_share_one_finger_width() {
        assert_eq!(pmos_fingers("t", &wwl_sizes()), (2, 1, 840));
        let wide = Sizes { gate_p_clock: Size::new(2520, 350), gate_p_select: Size::new(1680, 1000), ..wwl_sizes() };
        assert_eq!(pmos_fingers("t", &wide), (3, 2, 840));
    }

    #[test]
    fn nand_columns_follow_the_fingers() {
        let wide = Sizes { gate_n: Size::new(1260, 150), driver_n: Size::new(1680, 150), ..wwl_sizes() };
        for sizes in [wwl_sizes(), wide] {
            let mut cell = Cell::new("t");
            let nand = place_nand(&mut cell, "t", &sizes);
            let n = nand.columns.iter().filter(|column| column.n.is_some()).count();
            let sel: Vec<Coord> =
                nand.columns.iter().filter(|c| c.sel).filter_map(|c| c.p).map(|g| g.width()).collect();
            let clock: Vec<Coord> =
                nand.columns.iter().filter(|c| !c.sel).filter_map(|c| c.p).map(|g| g.width()).collect();
            assert_eq!(n, 4);
            assert_eq!((sel, clock), (vec![1000], vec![350, 350]));
        }
    }

    #[test]
    fn pmos_runs_break_where_a_column_has_no_pmos() {
        let sizes = Sizes { gate_p_clock: Size::new(3360, 350), ..wwl_sizes() };
        let mut cell = Cell::new("t");
        let nand = place_nand(&mut cell, "t", &sizes);
        let with_p: Vec<bool> = nand.columns.iter().map(|column| column.p.is_some()).collect();
        assert_eq!(with_p, [true, true, true, false, false, true, true]);
        let strips = cell.shapes.iter().filter(|s| s.layer == Layer::Diff && s.rect.y1 == PMOS_TOP).count();
        assert_eq!(strips, 2);
    }
}
