use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step, finger_steps, fingers};
use crate::primitives::tap::{Tap, TapKind, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

pub const WIDTH: Coord = 3960;

// D and Q share one met2 column, Q from the bottom edge and D from the top
const PIN_X: (Coord, Coord) = (1200, 1460);
const PIN_MIN: Coord = 500;

// widest finger of each strip
const N_MOST: Coord = 840;
const P_MOST: Coord = 1000;

// taps at the left edge, strips right of them
const TAP_X: Coord = 390;
const TAP_HALF: Coord = LICON / 2 + LICON_TAP_ENCLOSURE_ONE;
const STRIP_X: Coord = TAP_X + TAP_HALF + DIFF_SPACE;
const EDGE_DIFF: Coord = 135;

// vertical spacing
const EDGE_STRIP: Coord = 105 + POLY_ENDCAP;
const ROW_SPACE: Coord = 2 * POLY_ENDCAP + POLY_SPACE;
const RAIL: Coord = 295;
const RAIL_MCON: Coord = 180;
const INNER_RAIL: Coord = 290;
const LINE: Coord = 260;
const LINE_INSET: Coord = 50;
const BOTTOM_TAP_Y: Coord = NWELL_PDIFF_ENCLOSURE + LICON / 2 + LICON_DIFF_ENCLOSURE_ONE;

// gate pads in the gap between the strips of a row
const PAD_HALF_X: Coord = LICON / 2 + LICON_POLY_ENCLOSURE_ONE;
const PAD_HALF_Y: Coord = LICON / 2 + LICON_POLY_ENCLOSURE;
const PAD_FROM_N: Coord = POLY_LICON_NDIFF_SPACE + LICON / 2;
const PAD_FROM_P: Coord = POLY_LICON_PDIFF_SPACE + LICON / 2;

// A clocked row has the halves of its clock gate contacted side by side, so the pads keep a
// poly spacing from the end caps of the long pMOS gates.
const CLOCKED_PAD_FROM_P: Coord = POLY_ENDCAP + POLY_SPACE + PAD_HALF_Y;

// via pads
const VIA_HALF_WIDE: Coord = VIA1 / 2 + MET1_VIA1_ENCLOSURE_ONE;
const VIA_HALF_NARROW: Coord = VIA1 / 2 + MET1_VIA1_ENCLOSURE;

// vertical met2 tracks
const VDD_X: Coord = 250;
const VSS_X: Coord = 620;
const MB_X: Coord = STRIP_X + LICON_DIFF_ENCLOSURE + LICON / 2;
const DQ_X: Coord = (PIN_X.0 + PIN_X.1) / 2;
const M_X: Coord = 1410;
const SB_X: Coord = 1810;

// S pad of the inverter row, left of the SB wall
const S_PAD_OFFSET: Coord = 450;

/// One row of devices: an nMOS and a pMOS strip with their gates on shared columns.
struct Row {
    n: StackLayout,
    p: StackLayout,
    p_below: bool,
    pad_y: Coord,
    pads: Vec<Rect>,
}

impl Row {
    fn lower(&self) -> &StackLayout {
        if self.p_below { &self.p } else { &self.n }
    }

    fn upper(&self) -> &StackLayout {
        if self.p_below { &self.n } else { &self.p }
    }

    fn top(&self) -> Coord {
        self.upper().diff.y1
    }

    /// Centre of contact column `index`.
    fn column(&self, index: usize) -> Coord {
        self.p.contacts[index].center().x
    }

    /// Edge of the pMOS strip that faces the gap, and the same for the nMOS strip.
    fn p_edge(&self) -> Coord {
        if self.p_below { self.p.diff.y1 } else { self.p.diff.y0 }
    }

    fn n_edge(&self) -> Coord {
        if self.p_below { self.n.diff.y0 } else { self.n.diff.y1 }
    }
}

/// Gate layout of a row, left to right.
enum Gates {
    /// data gate shared by both strips, then a clock gate split into an nMOS and a pMOS half
    Clocked { data: Coord, n_clock: Coord, p_clock: Coord },
    /// one shared gate per finger, each with its pad
    Shared(Vec<Coord>),
}

struct Rows {
    out: Row,
    slave_hold: Row,
    inverters: Row,
    slave_pass: Row,
    master_hold: Row,
    master_pass: Row,
}

impl Rows {
    fn all(&self) -> [&Row; 6] {
        [&self.out, &self.slave_hold, &self.inverters, &self.slave_pass, &self.master_hold, &self.master_pass]
    }
}

/// Rail centres, bottom to top: the VDD rail at the bottom edge, the five rails between the
/// rows and the VDD line over the top row.
struct Rails {
    centers: [Coord; 7],
    height: Coord,
}

impl Rails {
    fn vdd(&self) -> [Coord; 4] {
        [self.centers[0], self.centers[2], self.centers[4], self.centers[6]]
    }

    fn vss(&self) -> [Coord; 3] {
        [self.centers[1], self.centers[3], self.centers[5]]
    }
}

/// Finger count and widths of a row whose strips share their gates. A row holds two contacted
/// gates of the long pMOS at most.
fn row_fingers(n: Size, p: Size) -> (Coord, Coord, Coord) {
    let (n_count, _) = fingers(MosKind::Nlvt, n.width, N_MOST);
    let (p_count, _) = fingers(MosKind::Plvt, p.width, P_MOST);
    let fits = |kind: MosKind, width: Coord, count: Coord| {
        let finger = width / count;
        finger * count == width && finger % GRID == 0 && finger >= kind.min_width()
    };
    let count = (n_count.max(p_count)..=2)
        .find(|&count| fits(MosKind::Nlvt, n.width, count) && fits(MosKind::Plvt, p.width, count))
        .unwrap_or_else(|| panic!("{NAME}: {} and {} nm do not split into two equal fingers", n.width, p.width));
    (count, n.width / count, p.width / count)
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);

    let rows = place_rows(&mut cell, p);
    let rails = rails(&rows);
    let height = rails.height;
    cell.outline = Some(Rect::new(0, 0, WIDTH, height));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, height));

    for row in rows.all() {
        pad_nitride(&mut cell, row);
    }
    outputs(&mut cell, &rows);
    data_routing(&mut cell, &rows, height);
    clocks(&mut cell, &rows);
    let taps = supplies(&mut cell, &rows, &rails);
    wells_and_implants(&mut cell, &rows, &rails, &taps);
    cell
}

fn place_rows(cell: &mut Cell, p: &Params) -> Rows {
    assert_eq!(p.pass_p.length, p.hold_p.length, "{NAME}: the clocked rows line up only with equal pMOS lengths");
    assert_eq!(p.inv_p.length, p.hold_p.length, "{NAME}: the inverter row lines up only with equal pMOS lengths");

    // both halves of every clock gate are contacted at the same two places, over the slot's ends
    let clock_slot = STRIP_X + LICON_DIFF_ENCLOSURE + LICON + LICON_GATE_SPACE + p.pass_p.length + POLY_SPACE;
    let left = clock_slot + LICON / 2 + LICON_POLY_ENCLOSURE;
    let right = left + 2 * PAD_HALF_X + POLY_SPACE;

    // VDD | SB | Q | SB | VDD
    let (count, n_finger, p_finger) = row_fingers(p.out_n, p.out_p);
    let pitch = p.out_p.length + 2 * LICON_GATE_SPACE + LICON;
    let first_gate = STRIP_X + LICON_DIFF_ENCLOSURE + LICON + LICON_GATE_SPACE;
    let pads = (0..count).map(|i| if i == 0 { SB_X } else { first_gate + i * pitch + p.out_p.length / 2 }).collect();
    let n = Size::new(n_finger, p.out_n.length);
    let out = draw_row(cell, n, Size::new(p_finger, p.out_p.length), EDGE_STRIP, true, Gates::Shared(pads));

    // supply | data | clock | output, the rows taking turns facing up and down
    let gates = Gates::Clocked { data: SB_X, n_clock: right, p_clock: left };
    let slave_hold = draw_row(cell, p.hold_n, p.hold_p, out.top() + ROW_SPACE, false, gates);

    // MB | M | supply | S | SB
    let sb_column = first_gate - LICON_GATE_SPACE - LICON / 2 + 2 * pitch;
    let gates = Gates::Shared(vec![M_X, sb_column - S_PAD_OFFSET]);
    let inverters = draw_row(cell, p.inv_n, p.inv_p, slave_hold.top() + ROW_SPACE, true, gates);

    let gates = Gates::Clocked { data: M_X, n_clock: left, p_clock: right };
    let slave_pass = draw_row(cell, p.pass_n, p.pass_p, inverters.top() + ROW_SPACE, false, gates);
    let gates = Gates::Clocked { data: M_X, n_clock: left, p_clock: right };
    let master_hold = draw_row(cell, p.hold_n, p.hold_p, slave_pass.top() + ROW_SPACE, true, gates);
    let gates = Gates::Clocked { data: DQ_X, n_clock: right, p_clock: left };
    let master_pass = draw_row(cell, p.pass_n, p.pass_p, master_hold.top() + ROW_SPACE, false, gates);

    Rows { out, slave_hold, inverters, slave_pass, master_hold, master_pass }
}

/// Both strips of a row from `base` up, the pMOS strip first if `p_below`.
fn draw_row(cell: &mut Cell, n: Size, p: Size, base: Coord, p_below: bool, gates: Gates) -> Row {
    let (p_steps, n_centers, pad_from_p) = match &gates {
        Gates::Clocked { data, n_clock, .. } => (
            vec![Step::Contact, Step::Gate(p.length), Step::Gate(p.length), Step::Contact],
            vec![*data, *n_clock],
            CLOCKED_PAD_FROM_P,
        ),
        Gates::Shared(pads) => (finger_steps(pads.len() as Coord, p.length), pads.clone(), PAD_FROM_P),
    };
    let gap = pad_from_p + PAD_FROM_N;
    let (p_y, n_y, pad_y) = if p_below {
        (base, base + p.width + gap, base + p.width + pad_from_p)
    } else {
        (base + n.width + gap, base, base + n.width + PAD_FROM_N)
    };

    let p_stack = Stack::new(MosKind::Plvt, p.width, &p_steps);
    let p_strip = p_stack.draw(cell, STRIP_X, p_y);
    assert!(p_strip.diff.x1 <= WIDTH - EDGE_DIFF, "{NAME}: row is {} nm long", p_strip.diff.width());

    // nMOS gates under their pads, contacts in the pMOS contact columns
    let contact = |index: usize| (p_strip.contacts[index].x0, LICON, Step::Contact);
    let gate = |x: Coord| (x - n.length / 2, n.length, Step::Gate(n.length));
    let places = match &gates {
        Gates::Clocked { .. } => vec![contact(0), gate(n_centers[0]), gate(n_centers[1]), contact(1)],
        Gates::Shared(_) => {
            let mut places = vec![contact(0)];
            for (i, &x) in n_centers.iter().enumerate() {
                places.extend([gate(x), contact(i + 1)]);
            }
            places
        }
    };
    let n_stack = Stack::new(MosKind::Nlvt, n.width, &placed_steps(STRIP_X, &places));
    let n_strip = n_stack.draw(cell, STRIP_X, n_y);
    assert_eq!(n_strip.diff.x1, p_strip.diff.x1, "{NAME}: strips of a row end together");

    let mut row = Row { n: n_strip, p: p_strip, p_below, pad_y, pads: Vec::new() };
    match gates {
        Gates::Clocked { data, n_clock, p_clock } => {
            p_neck(cell, &row, data);
            n_neck(cell, &row, 0, data);
            p_neck(cell, &row, p_clock);
            n_neck(cell, &row, 1, n_clock);
            row.pads =
                vec![gate_pad(cell, data, pad_y), gate_pad(cell, n_clock, pad_y), gate_pad(cell, p_clock, pad_y)];
        }
        Gates::Shared(pads) => {
            for (i, &x) in pads.iter().enumerate() {
                p_neck(cell, &row, x);
                n_neck(cell, &row, i, x);
                row.pads.push(gate_pad(cell, x, pad_y));
            }
        }
    }
    row
}

/// Steps that put each contact and gate at its given left edge.
fn placed_steps(x0: Coord, places: &[(Coord, Coord, Step)]) -> Vec<Step> {
    let mut steps = Vec::new();
    let mut x = x0;
    let mut last: Option<Step> = None;
    for &(left, size, step) in places {
        let default = match (last, step) {
            (None, Step::Contact) => LICON_DIFF_ENCLOSURE,
            (None, _) => DIFF_EXTENSION,
            (Some(Step::Gate(_)), Step::Gate(_)) => POLY_SPACE,
            _ => LICON_GATE_SPACE,
        };
        let extra = left - x - default;
        assert!(extra >= 0, "{NAME}: gate at {left} crowds its neighbour");
        if extra > 0 {
            steps.push(Step::Space(extra));
        }
        steps.push(step);
        x = left + size;
        last = Some(step);
    }
    steps
}

/// Poly from the pMOS gate over `x` to the pad row, as wide as the pad (within the gate) so that
/// they leave no notch.
fn p_neck(cell: &mut Cell, row: &Row, x: Coord) {
    let gate = row.p.gates.iter().find(|g| g.x0 <= x - POLY_WIDTH / 2 && x + POLY_WIDTH / 2 <= g.x1);
    let gate = gate.unwrap_or_else(|| panic!("{NAME}: pad at {x} misses the pMOS gates"));
    let neck = Rect::new((x - PAD_HALF_X).max(gate.x0), row.p_edge(), (x + PAD_HALF_X).min(gate.x1), row.pad_y);
    cell.rect(Layer::Poly, neck);
}

/// Poly from nMOS gate `index` to the pad row.
fn n_neck(cell: &mut Cell, row: &Row, index: usize, x: Coord) {
    let gate = row.n.gates[index];
    assert_eq!(gate.center().x, x, "{NAME}: nMOS gate off its pad");
    cell.rect(Layer::Poly, Rect::new(gate.x0, row.n_edge(), gate.x1, row.pad_y));
}

fn gate_pad(cell: &mut Cell, x: Coord, y: Coord) -> Rect {
    let (pad, cut) = poly_contact(cell, Point::new(x, y), Direction::Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    pad
}

/// One nitride cut over every pad of a row.
fn pad_nitride(cell: &mut Cell, row: &Row) {
    let cuts = row.pads.iter().fold(row.pads[0], |a, b| a.union(b));
    let cut = Rect::new(
        cuts.x0 + PAD_HALF_X - LICON / 2,
        row.pad_y - LICON / 2,
        cuts.x1 - PAD_HALF_X + LICON / 2,
        row.pad_y + LICON / 2,
    );
    cell.rect(Layer::Npc, cut.expand(NPC_ENCLOSURE));
}

/// li across the gap, from the lower strip's contact column to the upper one's.
fn wall(cell: &mut Cell, row: &Row, index: usize, net: &str) -> Rect {
    let low = row.lower().contacts[index];
    let high = row.upper().contacts[index];
    let li = Rect::new(low.x0, low.y0 - LI_LICON_ENCLOSURE_ONE, low.x1, high.y1 + LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, li);
    cell.label(Layer::LiLabel, net, Point::new(li.center().x, row.pad_y));
    li
}

/// mcon and via1 on one spot, met1 and met2 long along `wide`.
fn stack(cell: &mut Cell, at: Point, wide: Direction) -> Rect {
    mcon(cell, at, wide);
    via1(cell, at, wide).1
}

fn track(cell: &mut Cell, x: Coord, y0: Coord, y1: Coord) {
    cell.rect(Layer::Met2, Rect::new(x - MET2_WIDTH / 2, y0, x + MET2_WIDTH / 2, y1));
}

/// A met1 bar at `y` from x0 to x1, `half` tall each side, joining the pads at its ends.
fn bar(cell: &mut Cell, x0: Coord, x1: Coord, y: Coord, half: Coord) {
    cell.rect(Layer::Met1, Rect::new(x0, y - half, x1, y + half));
}

fn outputs(cell: &mut Cell, rows: &Rows) {
    // Q: middle column of the output row, dropped on met2 to the pin at the bottom edge
    let out = &rows.out;
    let q_columns: Vec<usize> = (1..out.p.contacts.len()).step_by(2).collect();
    assert_eq!(q_columns, [1], "{NAME}: the output row has one Q column");
    wall(cell, out, 1, "Q");
    let at = Point::new(out.column(1), out.p.diff.center().y);
    let pad = stack(cell, at, Direction::Horizontal);
    cell.rect(Layer::Met2, Rect::new(PIN_X.0, pad.y0, pad.x1, pad.y1));
    let q_pin = Rect::new(PIN_X.0, 0, PIN_X.1, pad.y1);
    assert!(q_pin.height() >= PIN_MIN);
    cell.rect(Layer::Met2, q_pin);
    cell.port(Layer::Met2, Port::Q, q_pin);

    // S: both slave rows' outputs on one track that the slave inverter's pad joins
    let s_x = rows.slave_hold.column(1);
    assert_eq!(s_x, rows.slave_pass.column(1));
    for row in [&rows.slave_hold, &rows.slave_pass] {
        wall(cell, row, 1, "S");
        stack(cell, Point::new(s_x, row.pad_y), Direction::Vertical);
    }
    let inv = &rows.inverters;
    let s_pad = inv.pads[1].center();
    mcon(cell, s_pad, Direction::Vertical);
    via1(cell, Point::new(s_x, inv.pad_y), Direction::Vertical);
    bar(cell, s_pad.x, s_x, inv.pad_y, VIA_HALF_WIDE);
    track(cell, s_x, rows.slave_hold.pad_y, rows.slave_pass.pad_y);

    // M: both master rows' outputs, brought over the master hold pMOS to the M track
    let m_x = rows.master_hold.column(1);
    let hold = &rows.master_hold;
    wall(cell, hold, 1, "M");
    wall(cell, &rows.master_pass, 1, "M");
    stack(cell, Point::new(m_x, rows.master_pass.pad_y), Direction::Vertical);
    let y = hold.p.diff.center().y;
    stack(cell, Point::new(m_x, y), Direction::Horizontal);
    via1(cell, Point::new(M_X, y), Direction::Horizontal);
    bar(cell, M_X, m_x, y, VIA_HALF_NARROW);
    track(cell, m_x, y, rows.master_pass.pad_y);

    // MB and SB: the inverter row's end columns
    wall(cell, inv, 0, "MB");
    stack(cell, Point::new(MB_X, inv.pad_y), Direction::Vertical);
    assert_eq!(inv.column(0), MB_X);
    wall(cell, inv, 2, "SB");
}

fn data_routing(cell: &mut Cell, rows: &Rows, height: Coord) {
    // D from the top edge onto the master data pad
    let master = &rows.master_pass;
    let pad = stack(cell, Point::new(DQ_X, master.pad_y), Direction::Vertical);
    assert_eq!((pad.x0, pad.x1), PIN_X);
    let d_pin = Rect::new(PIN_X.0, pad.y0, PIN_X.1, height);
    cell.rect(Layer::Met2, d_pin);
    cell.port(Layer::Met2, Port::D, d_pin);

    // SB: both output gates, the slave hold data pad and the slave inverter's SB column
    let out = &rows.out;
    let pads: Vec<Point> = out.pads.iter().map(|pad| pad.center()).collect();
    for pad in &pads {
        mcon(cell, *pad, Direction::Vertical);
    }
    via1(cell, pads[0], Direction::Vertical);
    if pads.len() > 1 {
        bar(cell, pads[0].x, pads.last().unwrap().x, out.pad_y, VIA_HALF_WIDE);
    }
    stack(cell, Point::new(SB_X, rows.slave_hold.pad_y), Direction::Vertical);
    let inv = &rows.inverters;
    let y = inv.p.diff.center().y;
    let sb_x = inv.column(2);
    mcon(cell, Point::new(sb_x, y), Direction::Horizontal);
    via1(cell, Point::new(SB_X, y), Direction::Horizontal);
    bar(cell, SB_X, sb_x, y, VIA_HALF_NARROW);
    track(cell, SB_X, out.pad_y, y);

    // M: master inverter and slave pass data pads, up to the master hold strap
    stack(cell, Point::new(M_X, inv.pad_y), Direction::Vertical);
    stack(cell, Point::new(M_X, rows.slave_pass.pad_y), Direction::Vertical);
    track(cell, M_X, inv.pad_y, rows.master_hold.p.diff.center().y);

    // MB: master hold data pad, over to the MB track
    let hold = &rows.master_hold;
    let data = hold.pads[0].center();
    mcon(cell, data, Direction::Vertical);
    via1(cell, Point::new(MB_X, hold.pad_y), Direction::Vertical);
    bar(cell, MB_X, data.x, hold.pad_y, VIA_HALF_WIDE);
    track(cell, MB_X, inv.pad_y, hold.pad_y);
}

fn clocks(cell: &mut Cell, rows: &Rows) {
    let clocked = [&rows.slave_hold, &rows.slave_pass, &rows.master_hold, &rows.master_pass];
    let top = &rows.master_pass;

    // port lines over the top row's strips, CK over the nMOS and CKB over the pMOS
    let ck_y = top.n.diff.y0 + LINE_INSET;
    let ckb_y = top.p.diff.y1 - LINE_INSET - LINE;
    assert!(ck_y + LINE + MET1_SPACE <= top.pad_y - VIA_HALF_WIDE, "{NAME}: CK line runs into the pads");

    // the master pass row has its pMOS half on CK and its nMOS half on CKB
    for (index, port, line_y) in [(2usize, Port::Ck, ck_y), (1, Port::Ckb, ckb_y)] {
        let x = top.pads[index].center().x;
        let line = Rect::new(0, line_y, WIDTH, line_y + LINE);
        cell.rect(Layer::Met1, line);
        cell.port(Layer::Met1, port, line);
        via1(cell, Point::new(x, line.center().y), Direction::Horizontal);
        let mut ends = vec![line.center().y];
        for row in clocked {
            let pad = row.pads.iter().map(|p| p.center()).find(|p| p.x == x).expect("clock pad on the strap");
            stack(cell, pad, Direction::Vertical);
            ends.push(pad.y);
        }
        track(cell, x, *ends.iter().min().unwrap(), *ends.iter().max().unwrap());
    }
}

fn rails(rows: &Rows) -> Rails {
    let all = rows.all();
    let mut centers = [RAIL_MCON; 7];
    for (i, row) in all.iter().enumerate() {
        centers[i + 1] = row.top() + ROW_SPACE / 2;
    }
    let height = centers[6] + INNER_RAIL / 2 + MET1_SPACE + 2 * VIA_HALF_NARROW + 140;
    Rails { centers, height }
}

fn supplies(cell: &mut Cell, rows: &Rows, rails: &Rails) -> Vec<Tap> {
    let height = rails.height;
    let vdd_rail = Rect::new(0, 0, WIDTH, RAIL);
    let vss_rail = Rect::new(0, height - RAIL, WIDTH, height);
    cell.rect(Layer::Met1, vdd_rail);
    cell.rect(Layer::Met1, vss_rail);
    cell.port(Layer::Met1, Port::Vdd, vdd_rail);
    cell.port(Layer::Met1, Port::Vss, vss_rail);
    for &c in &rails.centers[1..] {
        cell.rect(Layer::Met1, Rect::new(0, c - INNER_RAIL / 2, WIDTH, c + INNER_RAIL / 2));
    }

    // source columns to the rail beside their strip
    for (i, row) in rows.all().into_iter().enumerate() {
        let (below, above) = (rails.centers[i], rails.centers[i + 1]);
        let columns: Vec<usize> = match i {
            0 => (0..row.p.contacts.len()).step_by(2).collect(),
            2 => vec![1],
            _ => vec![0],
        };
        for index in columns {
            let low = row.lower().contacts[index];
            let high = row.upper().contacts[index];
            cell.rect(Layer::Li, Rect::new(low.x0, below - MCON / 2, low.x1, low.y1 + LI_LICON_ENCLOSURE_ONE));
            cell.rect(Layer::Li, Rect::new(high.x0, high.y0 - LI_LICON_ENCLOSURE_ONE, high.x1, above + MCON / 2));
            mcon(cell, Point::new(low.center().x, below), Direction::Horizontal);
            mcon(cell, Point::new(high.center().x, above), Direction::Horizontal);
        }
    }

    // a tap under every rail and the VDD line, the one at the bottom edge raised into the well
    let mut taps = Vec::new();
    for (i, &c) in rails.centers.iter().enumerate() {
        let kind = if i % 2 == 0 { TapKind::Well } else { TapKind::Substrate };
        let y = if i == 0 { BOTTOM_TAP_Y } else { c };
        let t = tap(cell, kind, Point::new(TAP_X, y));
        cell.rect(Layer::Li, Rect::new(t.li.x0, t.li.y0.min(c - MCON / 2), t.li.x1, t.li.y1));
        mcon(cell, Point::new(TAP_X, c), Direction::Horizontal);
        taps.push(t);
    }

    // Straps join the rails on met2. Their end vias keep 140 nm from the edges, so the edge
    // rails get a met1 tab under them.
    let reach = 140 + VIA_HALF_NARROW;
    let vdd = rails.vdd();
    let mut vdd_ends = vec![reach];
    via1(cell, Point::new(VDD_X, reach), Direction::Horizontal);
    for &c in &vdd[1..] {
        via1(cell, Point::new(VDD_X, c), Direction::Horizontal);
        vdd_ends.push(c);
    }
    track(cell, VDD_X, reach, *vdd_ends.last().unwrap());

    let top = height - reach;
    via1(cell, Point::new(VSS_X, top), Direction::Horizontal);
    for c in rails.vss() {
        via1(cell, Point::new(VSS_X, c), Direction::Horizontal);
    }
    track(cell, VSS_X, rails.vss()[0], top);
    taps
}

fn wells_and_implants(cell: &mut Cell, rows: &Rows, rails: &Rails, taps: &[Tap]) {
    let height = rails.height;
    cell.rect(Layer::Lvtn, Rect::new(0, 0, WIDTH, height));
    let all = rows.all();

    // one n-well for each pair of pMOS strips that face across a VDD rail, and the edge ones
    let well = |row: &Row| row.p.diff.expand(NWELL_PDIFF_ENCLOSURE);
    let wells = [
        (0, well(all[0]).y1),
        (well(all[1]).y0, well(all[2]).y1),
        (well(all[3]).y0, well(all[4]).y1),
        (well(all[5]).y0, height),
    ];
    for (y0, y1) in wells {
        cell.rect(Layer::Nwell, Rect::new(0, y0, WIDTH, y1));
    }

    // implant bands meet in the middle of each row's gap
    let mut edges = vec![0];
    for row in all {
        let gap = row.upper().diff.y0 - row.lower().diff.y1;
        edges.push(row.lower().diff.y1 + gap / 2 / GRID * GRID);
    }
    edges.push(height);

    // each band holds one tap, in a window of the other implant out to the left edge
    for (band, t) in taps.iter().enumerate() {
        let (y0, y1) = (edges[band], edges[band + 1]);
        let (device, other) = if band % 2 == 0 { (Layer::Psdm, Layer::Nsdm) } else { (Layer::Nsdm, Layer::Psdm) };
        let mut window = t.diff.expand(IMPLANT_DIFF_ENCLOSURE);
        window.x0 = 0;
        window.y0 = window.y0.max(y0);
        if window.y0 - y0 < IMPLANT_WIDTH {
            window.y0 = y0;
        }
        assert!(window.y1 + IMPLANT_WIDTH <= y1, "{NAME}: tap window crowds its band");
        cell.rect(other, window);
        if window.y0 > y0 {
            cell.rect(device, Rect::new(0, y0, WIDTH, window.y0));
        }
        cell.rect(device, Rect::new(0, window.y1, WIDTH, y1));
        cell.rect(device, Rect::new(window.x1, window.y0, WIDTH, window.y1));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn second_set() -> Params {
        Params {
            pass_n: Size::new(640, 150),
            pass_p: Size::new(640, 1000),
            out_p: Size::new(2000, 1000),
            ..Params::default()
        }
    }

    fn pin(cell: &Cell, port: Port) -> Rect {
        cell.pins.iter().find(|p| p.net == port.net()).unwrap_or_else(|| panic!("no {} pin", port.net())).rect
    }

    fn one_finger() -> Params {
        Params { out_n: Size::new(840, 150), out_p: Size::new(1000, 1000), ..Params::default() }
    }

    #[test]
    fn outline_is_the_bounding_box() {
        for params in [Params::default(), second_set(), one_finger()] {
            let cell = draw(&params);
            let outline = cell.outline.unwrap();
            assert_eq!((outline.x0, outline.y0, outline.x1), (0, 0, WIDTH));
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline);
        }
    }

    #[test]
    fn pins_sit_where_the_column_expects_them() {
        let cell = draw(&Params::default());
        let height = cell.outline.unwrap().y1;
        let d = pin(&cell, Port::D);
        let q = pin(&cell, Port::Q);
        assert_eq!((d.x0, d.x1, d.y1), (1200, 1460, height));
        assert_eq!((q.x0, q.x1, q.y0), (1200, 1460, 0));
        assert!(d.height() >= PIN_MIN && q.height() >= PIN_MIN);
        assert!(q.y1 + MET2_SPACE <= d.y0);
        for port in [Port::Ck, Port::Ckb] {
            let line = pin(&cell, port);
            assert_eq!((line.x0, line.x1), (0, WIDTH));
        }
        assert_eq!(pin(&cell, Port::Vdd), Rect::new(0, 0, WIDTH, RAIL));
        assert_eq!(pin(&cell, Port::Vss), Rect::new(0, height - RAIL, WIDTH, height));
        assert_eq!(cell.pins.len(), Port::ALL.len());
    }

    #[test]
    fn met2_keeps_off_the_top_and_bottom_edges() {
        let cell = draw(&Params::default());
        let height = cell.outline.unwrap().y1;
        let pins = [pin(&cell, Port::D), pin(&cell, Port::Q)];
        for shape in cell.shapes.iter().filter(|s| s.layer == Layer::Met2) {
            if pins.iter().any(|p| p.contains(&shape.rect)) {
                continue;
            }
            assert!(shape.rect.y0 >= 140 && shape.rect.y1 <= height - 140, "{:?}", shape.rect);
        }
    }

    #[test]
    fn output_inverter_is_split_into_equal_fingers() {
        let p = Params::default();
        assert_eq!(row_fingers(p.out_n, p.out_p), (2, 420, 840));
        let q = second_set();
        assert_eq!(row_fingers(q.out_n, q.out_p), (2, 420, 1000));
        assert_eq!(row_fingers(Size::new(840, 150), Size::new(1000, 1000)), (1, 840, 1000));
    }

    #[test]
    #[should_panic(expected = "do not split")]
    fn output_inverter_too_wide_for_the_row_is_refused() {
        draw(&Params { out_p: Size::new(3000, 1000), ..Params::default() });
    }
}
