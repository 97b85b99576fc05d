use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact};
use crate::primitives::tap::{Tap, TapKind, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind, Size};

pub const WIDTH: Coord = 3960;
// The upper nMOS band ends an n-well spacing under the top edge, where the precharge cell's
// n-well may meet it.
pub const HEIGHT: Coord = UPPER_N_BOTTOM + UPPER_N_MAX + NWELL_NDIFF_SPACE;

// Side-edge keep-outs. Diffusion stays far enough in for the cell's own n-well to enclose
// the pMOS, so that the cell is clean on its own and not only beside its mirror image.
const DIFF_MARGIN: Coord = NWELL_PDIFF_ENCLOSURE;
const POLY_MARGIN: Coord = 105;
const MET2_MARGIN: Coord = 70;

// widest finger each band holds
const LOWER_N_MAX: Coord = 630;
const LOWER_P_MAX: Coord = 1000;
const UPPER_N_MAX: Coord = 1680;
const UPPER_P_MAX: Coord = 2000;

// lower row: hold inverter and RDATA driver, nMOS below pMOS
const LOWER_N_TOP: Coord = POLY_MARGIN + POLY_ENDCAP + LOWER_N_MAX;
const LOWER_PAD_Y: Coord = LOWER_N_TOP + POLY_LICON_NDIFF_SPACE + LICON / 2;
const LOWER_P_BOTTOM: Coord = LOWER_PAD_Y + LICON / 2 + POLY_LICON_PDIFF_SPACE;

// middle VDD rail, shared by both pMOS strips
const MID_RAIL: (Coord, Coord) = (2590, 2880);

// Licons of the upper pMOS stay this high, so that a drain wall ends an li space above
// the VDD li bar along the middle rail even when the strip fills its band.
const UPPER_P_LICON_FLOOR: Coord = (MID_RAIL.0 + MID_RAIL.1) / 2 + MCON / 2 + LI_SPACE + LI_LICON_ENCLOSURE_ONE;

// upper row, flipped: sense inverter and both clocked inverters, pMOS below nMOS
const UPPER_P_TOP: Coord = LOWER_P_BOTTOM + LOWER_P_MAX + 2 * POLY_ENDCAP + POLY_SPACE + UPPER_P_MAX;
const CKB_Y: Coord = UPPER_P_TOP + POLY_LICON_PDIFF_SPACE + LICON / 2;
const CK_Y: Coord = CKB_Y + LICON + 2 * LICON_POLY_ENCLOSURE + POLY_SPACE;
const UPPER_N_BOTTOM: Coord = CK_Y + LICON / 2 + POLY_LICON_NDIFF_SPACE;

// VSS rail of the upper nMOS, under the top VDD rail and clear of the VDD strap's via
const UPPER_VSS_RAIL: (Coord, Coord) = (UPPER_VSS_TOP - LINE, UPPER_VSS_TOP);
const UPPER_VSS_TOP: Coord = HEIGHT - MET2_MARGIN - 2 * VIA_PAD_HALF - MET1_SPACE;

const RAIL: Coord = 295;
const LINE: Coord = 230;
const RAIL_MCON_INSET: Coord = 95;
const CUT_HALF: Coord = LICON / 2;
const VIA_PAD_HALF: Coord = VIA1 / 2 + MET1_VIA1_ENCLOSURE;

// two via landings stacked along y
const LANDING_PITCH: Coord = 2 * VIA_PAD_HALF + MET1_SPACE;

// vertical met2 tracks
const RBL_X: (Coord, Coord) = (3570, 3830);
const SO_X: (Coord, Coord) = (2200, 2460);
const VDD_STRAP_X: Coord = 3270;
const VSS_STRAP_X: Coord = 2730;

// gate pads moved off their column to clear a neighbouring li wall
const PAD_NUDGE: Coord = 25;

// RDATA drop, left of its first contact and clear of the LATCH drop above it
const RDATA_OFFSET: Coord = 240;

/// Devices of one width pair between two diffusion contacts.
#[derive(Clone, Copy, Debug)]
struct Segment {
    n_width: Coord,
    p_width: Coord,
    n_length: Coord,
    p_length: Coord,
    gates: usize,
}

/// Side of the gap a band of diffusion is aligned to: its edge and whether it grows upward from
/// there. Licons stay within `licons`.
#[derive(Clone, Copy, Debug)]
struct Band {
    edge: Coord,
    upward: bool,
    licons: (Coord, Coord),
}

impl Band {
    fn span(&self, width: Coord) -> (Coord, Coord) {
        if self.upward { (self.edge, self.edge + width) } else { (self.edge - width, self.edge) }
    }
}

#[derive(Clone, Copy, Debug)]
struct GateSlot {
    x: Coord,
    n: (Coord, Coord),
    p: (Coord, Coord),
    n_length: Coord,
    p_length: Coord,
}

#[derive(Clone, Copy, Debug)]
struct ContactColumn {
    x: Coord,
    /// licon span in the nMOS and pMOS strip
    n: Rect,
    p: Rect,
}

#[derive(Clone, Debug)]
struct Row {
    gates: Vec<GateSlot>,
    contacts: Vec<ContactColumn>,
    /// diffusion of each segment
    n_diffs: Vec<Rect>,
    p_diffs: Vec<Rect>,
}

/// Contact columns and gate centres along x, from the left diffusion edge.
fn plan_row(x0: Coord, segments: &[Segment]) -> (Vec<Coord>, Vec<Vec<Coord>>, Coord) {
    let narrower = |a: &Segment, b: &Segment| a.n_width < b.n_width || a.p_width < b.p_width;
    let gap = |narrow: bool, s: &Segment| {
        let slot = s.n_length.max(s.p_length);
        if !narrow {
            return LICON_GATE_SPACE;
        }
        // the narrow strip's gate keeps poly-to-diff spacing from the wide strip's contact end
        let wide_end = LICON_DIFF_ENCLOSURE + POLY_DIFF_SPACE;
        let need = |length: Coord| wide_end - (slot - length) / 2;
        LICON_GATE_SPACE.max(need(s.n_length)).max(need(s.p_length))
    };
    let mut contacts = vec![x0 + LICON_DIFF_ENCLOSURE + CUT_HALF];
    let mut gates = Vec::new();
    let mut x = x0 + LICON_DIFF_ENCLOSURE + LICON;
    for (i, seg) in segments.iter().enumerate() {
        let slot = seg.n_length.max(seg.p_length);
        let left_narrow = i > 0 && narrower(seg, &segments[i - 1]);
        let right_narrow = i + 1 < segments.len() && narrower(seg, &segments[i + 1]);
        x += gap(left_narrow, seg);
        let mut centers = Vec::new();
        for g in 0..seg.gates {
            if g > 0 {
                x += POLY_SPACE;
            }
            centers.push(x + slot / 2);
            x += slot;
        }
        x += gap(right_narrow, seg);
        contacts.push(x + CUT_HALF);
        x += LICON;
        gates.push(centers);
    }
    (contacts, gates, x + LICON_DIFF_ENCLOSURE)
}

fn licon_column(cell: &mut Cell, x: Coord, span: (Coord, Coord), limits: (Coord, Coord)) -> Rect {
    let lo = (span.0 + LICON_DIFF_ENCLOSURE).max(limits.0);
    let hi = (span.1 - LICON_DIFF_ENCLOSURE).min(limits.1);
    let across = ((hi - lo + LICON_SPACE) / (LICON + LICON_SPACE)).max(1);
    let column = across * LICON + (across - 1) * LICON_SPACE;
    let y0 = lo + (hi - lo - column) / 2 / 5 * 5;
    for i in 0..across {
        let y = y0 + i * (LICON + LICON_SPACE);
        cell.rect(Layer::Licon, Rect::new(x - CUT_HALF, y, x + CUT_HALF, y + LICON));
    }
    Rect::new(x - CUT_HALF, y0, x + CUT_HALF, y0 + column)
}

/// Two strips of diffusion, nMOS and pMOS, with their gates on shared columns. A contact between
/// two segments of different widths gets the narrower segment's licons.
fn draw_row(cell: &mut Cell, x0: Coord, segments: &[Segment], n_band: Band, p_band: Band) -> Row {
    let (contact_x, gate_x, _) = plan_row(x0, segments);
    let (mut n_diffs, mut p_diffs) = (Vec::new(), Vec::new());
    for (i, seg) in segments.iter().enumerate() {
        let left = contact_x[i] - CUT_HALF - LICON_DIFF_ENCLOSURE;
        let right = contact_x[i + 1] + CUT_HALF + LICON_DIFF_ENCLOSURE;
        let (n0, n1) = n_band.span(seg.n_width);
        let (p0, p1) = p_band.span(seg.p_width);
        n_diffs.push(Rect::new(left, n0, right, n1));
        p_diffs.push(Rect::new(left, p0, right, p1));
    }
    for &diff in n_diffs.iter().chain(&p_diffs) {
        cell.rect(Layer::Diff, diff);
    }

    let mut contacts = Vec::new();
    for (j, &x) in contact_x.iter().enumerate() {
        let neighbours: Vec<&Segment> =
            [j.checked_sub(1).map(|i| &segments[i]), segments.get(j)].into_iter().flatten().collect();
        let n_width = neighbours.iter().map(|s| s.n_width).min().unwrap();
        let p_width = neighbours.iter().map(|s| s.p_width).min().unwrap();
        let n = licon_column(cell, x, n_band.span(n_width), n_band.licons);
        let p = licon_column(cell, x, p_band.span(p_width), p_band.licons);
        contacts.push(ContactColumn { x, n, p });
    }

    let mut gates = Vec::new();
    for (seg, centers) in segments.iter().zip(&gate_x) {
        for &x in centers {
            gates.push(GateSlot {
                x,
                n: n_band.span(seg.n_width),
                p: p_band.span(seg.p_width),
                n_length: seg.n_length,
                p_length: seg.p_length,
            });
        }
    }
    Row { gates, contacts, n_diffs, p_diffs }
}

fn column(x: Coord, length: Coord, y0: Coord, y1: Coord) -> Rect {
    Rect::new(x - length / 2, y0, x - length / 2 + length, y1)
}

/// Finger count for the RDATA driver: the fewest equal fingers, on the 5 nm grid, that fit the lower row.
fn driver_fingers(p: &Params) -> Coord {
    let (n, w) = (p.out_n.width, p.out_p.width);
    let fits = |total: Coord, k: Coord, most: Coord, kind: MosKind| {
        total % k == 0 && (total / k) % 5 == 0 && total / k <= most && total / k >= kind.min_width()
    };
    (1..=8)
        .find(|&k| fits(n, k, LOWER_N_MAX, MosKind::Nlvt) && fits(w, k, LOWER_P_MAX, MosKind::Plvt))
        .unwrap_or_else(|| panic!("{NAME}: RDATA driver {n}/{w} nm does not split into equal fingers of the lower row"))
}

struct Rows {
    lower: Row,
    upper: Row,
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    cell.outline = Some(Rect::new(0, 0, WIDTH, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, HEIGHT));

    let rows = place_rows(&mut cell, p);
    lower_gates(&mut cell, &rows.lower);
    upper_gates(&mut cell, &rows.upper);
    lower_routing(&mut cell, &rows.lower, &rows.upper);
    upper_routing(&mut cell, &rows.upper);
    let taps = supplies(&mut cell, &rows);
    wells_and_implants(&mut cell, &rows.upper, &taps);
    cell
}

fn place_rows(cell: &mut Cell, p: &Params) -> Rows {
    let fingers = driver_fingers(p);
    let segment = |n: Size, pm: Size, gates| Segment {
        n_width: n.width,
        p_width: pm.width,
        n_length: n.length,
        p_length: pm.length,
        gates,
    };

    // LATCH_B | hold | supply | driver fingers, RDATA and supply taking turns
    let hold = segment(p.hold_n, p.hold_p, 1);
    assert!(hold.n_width <= LOWER_N_MAX && hold.p_width <= LOWER_P_MAX, "{NAME}: hold inverter too wide");
    let finger = Segment {
        n_width: p.out_n.width / fingers,
        p_width: p.out_p.width / fingers,
        n_length: p.out_n.length,
        p_length: p.out_p.length,
        gates: 1,
    };
    let mut lower_segments = vec![hold];
    lower_segments.extend(std::iter::repeat_n(finger, fingers as usize));
    let (_, _, lower_end) = plan_row(DIFF_MARGIN, &lower_segments);
    assert!(lower_end <= WIDTH - DIFF_MARGIN, "{NAME}: lower row is {lower_end} nm long");
    let lower = draw_row(
        cell,
        DIFF_MARGIN,
        &lower_segments,
        Band { edge: LOWER_N_TOP, upward: false, licons: (0, HEIGHT) },
        Band { edge: LOWER_P_BOTTOM, upward: true, licons: (0, HEIGHT) },
    );

    // supply | hold clock | hold data | LATCH | pass data | pass clock | supply | sense | SO
    let upper_segments =
        [segment(p.hold_n, p.hold_p, 2), segment(p.pass_n, p.pass_p, 2), segment(p.sense_n, p.sense_p, 1)];
    for s in &upper_segments {
        assert!(s.n_width <= UPPER_N_MAX && s.p_width <= UPPER_P_MAX, "{NAME}: upper row device too wide");
    }
    let (_, _, length) = plan_row(0, &upper_segments);
    let upper = draw_row(
        cell,
        WIDTH - DIFF_MARGIN - length,
        &upper_segments,
        Band { edge: UPPER_N_BOTTOM, upward: true, licons: (0, HEIGHT) },
        Band { edge: UPPER_P_TOP, upward: false, licons: (UPPER_P_LICON_FLOOR, HEIGHT) },
    );
    Rows { lower, upper }
}

fn lower_gates(cell: &mut Cell, row: &Row) {
    // every gate of this row is LATCH, so one poly bar in the gap joins them
    let bar = (LOWER_PAD_Y - LICON / 2 - LICON_POLY_ENCLOSURE, LOWER_PAD_Y + LICON / 2 + LICON_POLY_ENCLOSURE);
    for g in &row.gates {
        cell.rect(Layer::Poly, column(g.x, g.n_length, g.n.0 - POLY_ENDCAP, bar.1));
        cell.rect(Layer::Poly, column(g.x, g.p_length, bar.0, g.p.1 + POLY_ENDCAP));
    }
    let first = row.gates.first().unwrap();
    let last = row.gates.last().unwrap();
    let wide = first.n_length.max(first.p_length);
    cell.rect(Layer::Poly, Rect::new(first.x - wide / 2, bar.0, last.x + wide / 2, bar.1));
}

/// Heights of the three data-gate landings: LATCH_B below the hold pMOS, SO and RBL above the
/// sense nMOS contact.
struct Landings {
    latch_b: Coord,
    so: Coord,
    rbl: Coord,
}

fn landings(upper: &Row) -> Landings {
    let latch_b = upper.contacts[1].p.center().y - LANDING_PITCH;
    let so = upper.contacts[3].n.y1 - CUT_HALF;
    let rbl = so + LANDING_PITCH;
    assert!(latch_b - VIA_PAD_HALF >= MID_RAIL.1 + MET1_SPACE, "{NAME}: LATCH_B landing runs into the middle rail");
    assert!(rbl + VIA_PAD_HALF + MET1_SPACE <= UPPER_VSS_RAIL.0, "{NAME}: RBL landing runs into the upper VSS rail");
    Landings { latch_b, so, rbl }
}

/// Gate poly and pads of the upper row.
fn upper_gates(cell: &mut Cell, row: &Row) {
    let [hold_clock, hold_data, pass_data, pass_clock, sense] = row.gates[..] else {
        panic!("upper row has five gates")
    };
    let li_reach = LICON / 2 + LI_LICON_ENCLOSURE_ONE;
    let at = landings(row);
    let mut pads = Vec::new();

    // The data gates have no met1 room in the gap, between the clock lines. Their li runs
    // along the gate column, over the strip, to a landing beyond it.
    for (g, pad_x, pad_y, reach) in [
        (hold_data, hold_data.x, CKB_Y, at.latch_b),
        (pass_data, pass_data.x + PAD_NUDGE, CK_Y, at.so),
        (sense, sense.x - PAD_NUDGE, CK_Y, at.rbl),
    ] {
        cell.rect(Layer::Poly, column(g.x, g.p_length, g.p.0 - POLY_ENDCAP, pad_y));
        cell.rect(Layer::Poly, column(g.x, g.n_length, pad_y, g.n.1 + POLY_ENDCAP));
        pads.push(pad(cell, Point::new(pad_x, pad_y)));
        let (y0, y1) =
            if reach < pad_y { (reach - MCON / 2, pad_y + li_reach) } else { (pad_y - li_reach, reach + MCON / 2) };
        cell.rect(Layer::Li, Rect::new(pad_x - CUT_HALF, y0, pad_x + CUT_HALF, y1));
    }

    // pass clock: CK on the nMOS half, CKB on the pMOS half, each straight onto its line
    let g = pass_clock;
    cell.rect(Layer::Poly, column(g.x, g.p_length, g.p.0 - POLY_ENDCAP, CKB_Y));
    cell.rect(Layer::Poly, column(g.x, g.n_length, CK_Y, g.n.1 + POLY_ENDCAP));
    pads.push(short_pad(cell, Point::new(g.x, CKB_Y)));
    pads.push(short_pad(cell, Point::new(g.x, CK_Y)));

    // hold clock: the lines are in the other order here, so the CKB half of the gate is led
    // out to the left, under the strip end, and down to the CKB line
    let g = hold_clock;
    cell.rect(Layer::Poly, column(g.x, g.p_length, g.p.0 - POLY_ENDCAP, CKB_Y));
    pads.push(pad(cell, Point::new(g.x, CKB_Y)));
    let pad_side = LICON / 2 + LICON_POLY_ENCLOSURE;
    let jog_x = g.x - g.p_length / 2 - POLY_SPACE - pad_side;
    assert!(jog_x - pad_side >= POLY_MARGIN, "{NAME}: no room left of the hold clock for its CKB pad");
    let jog_top = UPPER_N_BOTTOM - POLY_DIFF_SPACE;
    let jog_bottom = jog_top - POLY_WIDTH;
    cell.rect(Layer::Poly, column(g.x, g.n_length, jog_bottom, g.n.1 + POLY_ENDCAP));
    cell.rect(Layer::Poly, Rect::new(jog_x - POLY_WIDTH / 2, jog_bottom, g.x + g.n_length / 2, jog_top));
    cell.rect(Layer::Poly, Rect::new(jog_x - POLY_WIDTH / 2, CKB_Y, jog_x + POLY_WIDTH / 2, jog_top));
    pads.push(pad(cell, Point::new(jog_x, CKB_Y)));

    // one nitride cut over every pad in the gap
    let npc = pads.iter().fold(pads[0], |a, b| a.union(b)).expand(NPC_ENCLOSURE);
    cell.rect(Layer::Npc, npc);

    // clock pads onto their lines
    mcon(cell, Point::new(jog_x, CKB_Y), Direction::Horizontal);
    mcon(cell, Point::new(pass_clock.x, CKB_Y), Direction::Horizontal);
    mcon(cell, Point::new(pass_clock.x, CK_Y), Direction::Horizontal);
    let rise = Rect::new(hold_clock.x - CUT_HALF, CKB_Y - li_reach, hold_clock.x + CUT_HALF, CK_Y + li_reach);
    cell.rect(Layer::Li, rise);
    mcon(cell, Point::new(hold_clock.x, CK_Y), Direction::Horizontal);
}

/// Poly contact in the gap with its li stretched along y. Returns the licon.
fn pad(cell: &mut Cell, center: Point) -> Rect {
    let (_, cut) = poly_contact(cell, center, Direction::Vertical);
    cell.rect(Layer::Li, cut.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
    cut
}

/// Poly contact with its pad and li wide along x, for two pads stacked in one column.
fn short_pad(cell: &mut Cell, center: Point) -> Rect {
    let (_, cut) = poly_contact(cell, center, Direction::Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    cut
}

/// via1 with met1 wide along x and met2 wide along y. Returns (met1, met2).
fn via(cell: &mut Cell, center: Point) -> (Rect, Rect) {
    via_with(cell, center, Direction::Vertical)
}

fn via_with(cell: &mut Cell, center: Point, met2_wide: Direction) -> (Rect, Rect) {
    let cut = Rect::from_center(center, VIA1, VIA1);
    let met1 = cut.expand_xy(MET1_VIA1_ENCLOSURE_ONE, MET1_VIA1_ENCLOSURE);
    let met2 = match met2_wide {
        Direction::Vertical => cut.expand_xy(MET2_VIA1_ENCLOSURE, MET2_VIA1_ENCLOSURE_ONE),
        Direction::Horizontal => cut.expand_xy(MET2_VIA1_ENCLOSURE_ONE, MET2_VIA1_ENCLOSURE),
    };
    cell.rect(Layer::Via1, cut);
    cell.rect(Layer::Met1, met1);
    cell.rect(Layer::Met2, met2);
    (met1, met2)
}

/// A met1 bar at `y` joining mcons at `mcon_x` and a via1 at `via_x`. Returns the via's met2 pad.
fn landing(cell: &mut Cell, mcon_x: &[Coord], via_x: Coord, y: Coord) -> Rect {
    let (mut bar, met2) = via(cell, Point::new(via_x, y));
    for &x in mcon_x {
        let m = mcon(cell, Point::new(x, y), Direction::Horizontal);
        bar = Rect::new(bar.x0.min(m.x0), bar.y0, bar.x1.max(m.x1), bar.y1);
    }
    cell.rect(Layer::Met1, bar);
    met2
}

fn lower_routing(cell: &mut Cell, lower: &Row, upper: &Row) {
    let latch_b = lower.contacts[0];
    let drains: Vec<ContactColumn> = lower.contacts.iter().skip(2).step_by(2).copied().collect();

    // LATCH_B wall, up to the upper row's hold data gate
    let wall = Rect::new(
        latch_b.x - CUT_HALF,
        latch_b.n.y0 - LI_LICON_ENCLOSURE_ONE,
        latch_b.x + CUT_HALF,
        latch_b.p.y1 + LI_LICON_ENCLOSURE_ONE,
    );
    cell.rect(Layer::Li, wall);
    cell.label(Layer::LiLabel, "LATCH_B", Point::new(latch_b.x, LOWER_PAD_Y));
    mcon(cell, Point::new(latch_b.x, LOWER_PAD_Y), Direction::Horizontal);
    let (bottom, _) = via(cell, Point::new(latch_b.x, LOWER_PAD_Y));
    let top = landing(cell, &[upper.gates[1].x], latch_b.x, landings(upper).latch_b);
    cell.rect(Layer::Met2, Rect::new(top.x0, bottom.y0, top.x1, top.y1));

    // LATCH pad over the first supply column, joined to the LATCH track from the upper row
    let pad_x = lower.contacts[1].x;
    let (_, cut) = poly_contact(cell, Point::new(pad_x, LOWER_PAD_Y), Direction::Horizontal);
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    let latch_x = upper.contacts[1].x;
    let down = landing(cell, &[pad_x], latch_x, LOWER_PAD_Y);
    let latch_top = upper.contacts[1].p.center().y;
    cell.rect(Layer::Met2, Rect::new(down.x0, down.y0, down.x1, latch_top + VIA_PAD_HALF));

    // RDATA walls, tied on met1 over the nMOS strip and brought down on met2
    for d in &drains {
        cell.rect(
            Layer::Li,
            Rect::new(d.x - CUT_HALF, d.n.y0 - LI_LICON_ENCLOSURE_ONE, d.x + CUT_HALF, d.p.y1 + LI_LICON_ENCLOSURE_ONE),
        );
    }
    let y = drains[0].n.y1 - CUT_HALF;
    let xs: Vec<Coord> = drains.iter().map(|d| d.x).collect();
    let mut reach = landing(cell, &xs, drains[0].x - RDATA_OFFSET, y);
    reach.y0 = 0;
    cell.rect(Layer::Met2, reach);
    cell.port(Layer::Met2, Port::Rdata, reach);
}

fn upper_routing(cell: &mut Cell, upper: &Row) {
    let [_, latch, _, so] = upper.contacts[..] else { panic!("upper row has four contacts") };
    let sense = upper.gates[4];
    let pass_data = upper.gates[2];

    // clock lines
    for (port, y) in [(Port::Ckb, CKB_Y), (Port::Ck, CK_Y)] {
        let line = Rect::new(0, y - LINE / 2, WIDTH, y + LINE / 2);
        cell.rect(Layer::Met1, line);
        cell.port(Layer::Met1, port, line);
    }

    // LATCH wall and its drop to the lower row
    let wall = Rect::new(
        latch.x - CUT_HALF,
        latch.p.y0 - LI_LICON_ENCLOSURE_ONE,
        latch.x + CUT_HALF,
        latch.n.y1 + LI_LICON_ENCLOSURE_ONE,
    );
    cell.rect(Layer::Li, wall);
    cell.label(Layer::LiLabel, "LATCH", Point::new(latch.x, (CKB_Y + CK_Y) / 2));
    let at = Point::new(latch.x, latch.p.center().y);
    mcon(cell, at, Direction::Horizontal);
    via(cell, at);

    // SO wall, over to the SO track on met1 above the nMOS strip, and down to the pass data pad
    let wall =
        Rect::new(so.x - CUT_HALF, so.p.y0 - LI_LICON_ENCLOSURE_ONE, so.x + CUT_HALF, so.n.y1 + LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, wall);
    let at = landings(upper);
    let so_x = (SO_X.0 + SO_X.1) / 2;
    let pad = landing(cell, &[so.x, pass_data.x + PAD_NUDGE], so_x, at.so);
    let so_pin = Rect::new(SO_X.0, pad.y0, SO_X.1, HEIGHT);
    cell.rect(Layer::Met2, so_pin);
    cell.port(Layer::Met2, Port::So, so_pin);

    // RBL down to the sense gate
    let rbl_x = (RBL_X.0 + RBL_X.1) / 2;
    let pad = landing(cell, &[sense.x - PAD_NUDGE], rbl_x, at.rbl);
    let rbl_pin = Rect::new(RBL_X.0, pad.y0, RBL_X.1, HEIGHT);
    cell.rect(Layer::Met2, rbl_pin);
    cell.port(Layer::Met2, Port::Rbl, rbl_pin);
}

fn supplies(cell: &mut Cell, rows: &Rows) -> [Tap; 2] {
    let vss_rail = Rect::new(0, 0, WIDTH, RAIL);
    let vdd_rail = Rect::new(0, HEIGHT - RAIL, WIDTH, HEIGHT);
    let mid_rail = Rect::new(0, MID_RAIL.0, WIDTH, MID_RAIL.1);
    let upper_vss = Rect::new(0, UPPER_VSS_RAIL.0, WIDTH, UPPER_VSS_RAIL.1);
    for rail in [vss_rail, vdd_rail, mid_rail, upper_vss] {
        cell.rect(Layer::Met1, rail);
    }
    cell.port(Layer::Met1, Port::Vss, vss_rail);
    cell.port(Layer::Met1, Port::Vdd, vdd_rail);

    let vss_y = RAIL_MCON_INSET + MCON / 2;
    let mid_y = mid_rail.center().y;
    let upper_vss_y = upper_vss.center().y;

    // lower row: nMOS sources down, pMOS sources up to the middle rail
    let mut vdd_drops = Vec::new();
    for c in rows.lower.contacts.iter().skip(1).step_by(2) {
        cell.rect(
            Layer::Li,
            Rect::new(c.x - CUT_HALF, RAIL_MCON_INSET, c.x + CUT_HALF, c.n.y1 + LI_LICON_ENCLOSURE_ONE),
        );
        mcon(cell, Point::new(c.x, vss_y), Direction::Horizontal);
        cell.rect(
            Layer::Li,
            Rect::new(c.x - CUT_HALF, c.p.y0 - LI_LICON_ENCLOSURE_ONE, c.x + CUT_HALF, mid_y + MCON / 2),
        );
        vdd_drops.push(c.x);
    }

    // upper row: pMOS sources down to the middle rail, nMOS sources up to their own rail
    for c in [rows.upper.contacts[0], rows.upper.contacts[2]] {
        cell.rect(
            Layer::Li,
            Rect::new(c.x - CUT_HALF, mid_y - MCON / 2, c.x + CUT_HALF, c.p.y1 + LI_LICON_ENCLOSURE_ONE),
        );
        vdd_drops.push(c.x);
        cell.rect(
            Layer::Li,
            Rect::new(c.x - CUT_HALF, c.n.y0 - LI_LICON_ENCLOSURE_ONE, c.x + CUT_HALF, upper_vss_y + MCON / 2),
        );
        mcon(cell, Point::new(c.x, upper_vss_y), Direction::Horizontal);
    }

    // Both taps sit under the upper row's first supply column, in the room the narrow hold
    // strips leave in their bands (the well tap below the hold pMOS, the substrate tap above
    // the hold nMOS), so they add no height.
    let hold_n = rows.upper.n_diffs[0];
    let hold_p = rows.upper.p_diffs[0];
    let tap_x = rows.upper.contacts[0].x;
    let tap_half_y = LICON / 2 + LICON_DIFF_ENCLOSURE_ONE;
    let well = tap(cell, TapKind::Well, Point::new(tap_x, hold_p.y0 - DIFF_SPACE - tap_half_y));
    let substrate = tap(cell, TapKind::Substrate, Point::new(tap_x, hold_n.y1 + DIFF_SPACE + tap_half_y));
    assert!(well.diff.y0 >= UPPER_P_TOP - UPPER_P_MAX, "{NAME}: hold pMOS too wide for the well tap below it");
    assert!(
        substrate.diff.y1 <= UPPER_N_BOTTOM + UPPER_N_MAX,
        "{NAME}: hold nMOS too wide for the substrate tap above it"
    );
    assert!(well.diff.x0 >= DIFF_MARGIN, "{NAME}: no room for the taps under the supply column");
    cell.rect(Layer::Li, Rect::new(well.li.x0, mid_y - MCON / 2, well.li.x1, well.li.y1));
    vdd_drops.push(tap_x);
    let li = substrate.li;
    cell.rect(Layer::Li, Rect::new(li.x0, li.y0, li.x1, upper_vss_y + MCON / 2));
    mcon(cell, Point::new(tap_x, upper_vss_y), Direction::Horizontal);

    // The drops of both rows land too close together for an mcon each, so they are
    // joined by an li bar along the middle rail and contacted where the pitch allows.
    vdd_drops.sort();
    let (first, last) = (vdd_drops[0], *vdd_drops.last().unwrap());
    cell.rect(Layer::Li, Rect::new(first - CUT_HALF, mid_y - MCON / 2, last + CUT_HALF, mid_y + MCON / 2));
    let mut placed: Option<Coord> = None;
    for x in vdd_drops {
        if placed.is_none_or(|p| x - p >= MCON + MCON_SPACE) {
            mcon(cell, Point::new(x, mid_y), Direction::Horizontal);
            placed = Some(x);
        }
    }

    // the top rail is VDD too, strapped to the middle rail on met2
    let (_, low) = via(cell, Point::new(VDD_STRAP_X, mid_y));
    let top_y = HEIGHT - MET2_MARGIN - VIA_PAD_HALF;
    let (_, high) = via_with(cell, Point::new(VDD_STRAP_X, top_y), Direction::Horizontal);
    cell.rect(Layer::Met2, Rect::new(low.x0, low.y0, low.x1, high.y1));

    // both VSS rails, strapped the same way
    let bottom_y = MET2_MARGIN + VIA_PAD_HALF;
    let (_, low) = via_with(cell, Point::new(VSS_STRAP_X, bottom_y), Direction::Horizontal);
    let (_, high) = via(cell, Point::new(VSS_STRAP_X, upper_vss_y));
    cell.rect(Layer::Met2, Rect::new(high.x0, low.y0, high.x1, high.y1));
    [well, substrate]
}

fn wells_and_implants(cell: &mut Cell, upper: &Row, taps: &[Tap; 2]) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, WIDTH, HEIGHT));
    let e = IMPLANT_DIFF_ENCLOSURE;
    let [well, substrate] = taps;

    // one n-well holds both pMOS strips and the well tap
    let lower_p = LOWER_P_BOTTOM - NWELL_PDIFF_ENCLOSURE;
    let upper_p = UPPER_P_TOP + NWELL_PDIFF_ENCLOSURE;
    cell.rect(Layer::Nwell, Rect::new(0, lower_p, WIDTH, upper_p));

    // n+ under the lower nMOS, out to the bottom edge
    cell.rect(Layer::Nsdm, Rect::new(0, 0, WIDTH, LOWER_N_TOP + e));

    // p+ over both pMOS strips, with a window of n+ for the well tap out to the side edge
    let mut window = well.diff.expand(e);
    window.x0 = 0;
    let p_plus = Rect::new(0, LOWER_P_BOTTOM - e, WIDTH, UPPER_P_TOP + e);
    cell.rect(Layer::Psdm, Rect::new(0, p_plus.y0, WIDTH, window.y0));
    cell.rect(Layer::Psdm, Rect::new(0, window.y1, WIDTH, p_plus.y1));
    cell.rect(Layer::Psdm, Rect::new(window.x1, window.y0, WIDTH, window.y1));
    cell.rect(Layer::Nsdm, window);

    // n+ over each upper nMOS segment, the end ones out to the side edges, and p+ on the substrate tap
    let last = upper.n_diffs.len() - 1;
    for (i, diff) in upper.n_diffs.iter().enumerate() {
        let mut grown = diff.expand(e);
        if i == 0 {
            grown.x0 = 0;
        }
        if i == last {
            grown.x1 = WIDTH;
        }
        cell.rect(Layer::Nsdm, grown);
    }
    cell.rect(Layer::Psdm, substrate.diff.expand(e));
}

#[cfg(test)]
mod tests {
    use super::*;

    fn upper_set() -> Params {
        Params {
            sense_p: Size::new(1260, 350),
            pass_n: Size::new(1260, 150),
            pass_p: Size::new(1260, 350),
            out_n: Size::new(1680, 150),
            out_p: Size::new(4000, 350),
            ..Params::default()
        }
    }

    fn pin(cell: &Cell, port: Port) -> Rect {
        cell.pins.iter().find(|p| p.net == port.net()).unwrap_or_else(|| panic!("no {} pin", port.net())).rect
    }

    #[test]
    fn outline_is_the_bounding_box() {
        for params in [Params::default(), upper_set()] {
            let cell = draw(&params);
            let outline = cell.outline.unwrap();
            assert_eq!(outline, Rect::new(0, 0, WIDTH, HEIGHT));
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline);
        }
    }

    #[test]
    fn pins_sit_where_the_column_expects_them() {
        let cell = draw(&Params::default());
        let rbl = pin(&cell, Port::Rbl);
        let so = pin(&cell, Port::So);
        assert_eq!((rbl.x0, rbl.x1, rbl.y1), (3570, 3830, HEIGHT));
        assert_eq!((so.x0, so.x1, so.y1), (2200, 2460, HEIGHT));

        let rdata = pin(&cell, Port::Rdata);
        assert_eq!(rdata.y0, 0);
        assert!(rdata.x0 >= MET2_MARGIN && rdata.x1 <= WIDTH - MET2_MARGIN);

        for port in [Port::Ck, Port::Ckb] {
            let line = pin(&cell, port);
            assert_eq!((line.x0, line.x1), (0, WIDTH));
        }
        assert_eq!(pin(&cell, Port::Vdd), Rect::new(0, HEIGHT - RAIL, WIDTH, HEIGHT));
        assert_eq!(pin(&cell, Port::Vss), Rect::new(0, 0, WIDTH, RAIL));
        assert_eq!(cell.pins.len(), Port::ALL.len());
    }

    #[test]
    fn driver_is_split_into_equal_fingers() {
        assert_eq!(
            driver_fingers(&Params { out_n: Size::new(1260, 150), out_p: Size::new(2000, 350), ..Params::default() }),
            2
        );
        assert_eq!(driver_fingers(&upper_set()), 4);
    }

    #[test]
    #[should_panic(expected = "does not split into equal fingers")]
    fn driver_that_cannot_be_split_is_refused() {
        let params = Params { out_n: Size::new(1265, 150), ..Params::default() };
        draw(&params);
    }
}
