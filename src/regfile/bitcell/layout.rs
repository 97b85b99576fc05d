use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step};
use crate::primitives::tap::{Tap, TapKind, implant, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind};

/// Tile size. Every shape stays inside, and shapes that meet an edge are meant to
/// merge with the same shape of a mirrored neighbour.
pub const WIDTH: Coord = 3960;
pub const HEIGHT: Coord = 2845;

// strip origins
const STORAGE_X: Coord = 135;
const NMOS_Y: Coord = 825;
const READ_X: Coord = 2725;
const PMOS_Y: Coord = 2185;

// horizontal tracks
const RAIL: Coord = 295;
const WWL_TRACK: (Coord, Coord) = (435, 665);
const RWL_TRACK: (Coord, Coord) = (1825, 2055);
const Q_TRACK: Coord = 1435;
const QB_TRACK: Coord = 1775;
const Q_BRANCH: Coord = 1740;
const NWELL_Y: Coord = 2005;
const PU_WIDE_Y: Coord = 2055;
const RAIL_MCON_INSET: Coord = 95;
const QB_CONTACT_NUDGE: Coord = 30;

struct Strips {
    storage: StackLayout,
    read: StackLayout,
    pull_up: StackLayout,
}

pub(super) fn draw(p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    cell.outline = Some(Rect::new(0, 0, WIDTH, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, HEIGHT));

    let strips = place_strips(&mut cell, p);
    draw_gate_poly(&mut cell, &strips);
    cross_couple(&mut cell, &strips);
    wordline_contacts(&mut cell, &strips);
    bitline_contacts(&mut cell, &strips);
    let taps = supplies(&mut cell, &strips);
    wells_and_implants(&mut cell, &strips, &taps);
    cell
}

fn place_strips(cell: &mut Cell, p: &Params) -> Strips {
    use Step::*;

    // WBL | access | Q | pull-down | VSS | pull-down | QB | access | WBLB
    let storage = Stack::new(
        MosKind::Nlvt,
        p.pull_down.width,
        &[
            Contact,
            Gate(p.write_access.length),
            Contact,
            Gate(p.pull_down.length),
            Space(175),
            Contact,
            Space(175),
            Gate(p.pull_down.length),
            Contact,
            Gate(p.write_access.length),
            Contact,
        ],
    )
    .draw(cell, STORAGE_X, NMOS_Y);

    // VSS | driver | RX | access | RBL, with room between the gates for the RWL contact
    let read = Stack::new(
        MosKind::Nlvt,
        p.read_driver.width,
        &[Contact, Gate(p.read_driver.length), Space(60), Gate(p.read_access.length), Contact],
    )
    .draw(cell, READ_X, NMOS_Y);

    // Q | pull-up | VDD | pull-up | QB, each pull-up centred over its pull-down
    let pull_up_stack = Stack::new(
        MosKind::Plvt,
        p.pull_up.width,
        &[Contact, Gate(p.pull_up.length), Contact, Gate(p.pull_up.length), Contact],
    );
    let probe = pull_up_stack.draw(&mut Cell::new("probe"), 0, 0);
    let x0 = storage.gates[1].center().x - probe.gates[0].center().x;
    let pull_up = pull_up_stack.draw(cell, x0, PMOS_Y);
    assert_eq!(pull_up.gates[1].center().x, storage.gates[2].center().x, "pull-ups line up with pull-downs");

    Strips { storage, read, pull_up }
}

fn draw_gate_poly(cell: &mut Cell, s: &Strips) {
    let pd_a = s.storage.gates[1];
    let pd_b = s.storage.gates[2];
    let pu_a = s.pull_up.gates[0];
    let pu_b = s.pull_up.gates[1];
    let wide_top = pu_a.y1;

    // QB column: pull-down A up to pull-up A
    cell.rect(Layer::Poly, Rect::new(pd_a.x0, pd_a.y1, pd_a.x1, wide_top));
    cell.rect(Layer::Poly, Rect::new(pu_a.x0, PU_WIDE_Y, pu_a.x1, wide_top));

    // Q column: pull-down B up to pull-up B
    cell.rect(Layer::Poly, Rect::new(pd_b.x0, pd_b.y1, pd_b.x1, wide_top));
    cell.rect(Layer::Poly, Rect::new(pu_b.x0, PU_WIDE_Y, pu_b.x1, wide_top));

    // Q branch over the storage strip's end to the read driver
    let driver = s.read.gates[0];
    cell.rect(Layer::Poly, Rect::new(pd_b.x1, Q_BRANCH, driver.x1, Q_BRANCH + POLY_WIDTH));
    cell.rect(Layer::Poly, Rect::new(driver.x0, driver.y1, driver.x1, Q_BRANCH + POLY_WIDTH));

    // fill the notch between the branch and pull-up B
    cell.rect(Layer::Poly, Rect::new(pd_b.x1, Q_BRANCH, pu_b.x1, PU_WIDE_Y));
}

fn cross_couple(cell: &mut Cell, s: &Strips) {
    let pd_a = s.storage.gates[1];
    let pd_b = s.storage.gates[2];
    let q_n = s.storage.contacts[1];
    let qb_n = s.storage.contacts[3];
    let q_p = s.pull_up.contacts[0];
    let qb_p = s.pull_up.contacts[2];

    // QB contact high in the gap, nudged right of its column so that its li can
    // reach past the cut on both sides and still clear the pull-up's Q contact
    let qb_center = Point::new(pd_a.center().x + QB_CONTACT_NUDGE, QB_TRACK + LICON / 2);
    let (qb_poly, qb_cut) = poly_contact(cell, qb_center, Direction::Vertical);
    cell.rect(Layer::Poly, Rect::new(qb_poly.x0, qb_poly.y0, qb_poly.x1, PU_WIDE_Y));

    // Q contact left of its column, low in the gap, clear of the QB pad
    let q_x = qb_poly.x1 + POLY_SPACE + LICON_POLY_ENCLOSURE + LICON / 2;
    let (q_poly, q_cut) = poly_contact(cell, Point::new(q_x, Q_TRACK + LICON / 2), Direction::Vertical);
    cell.rect(Layer::Poly, Rect::new(q_poly.x0, q_poly.y0, pd_b.x0, q_poly.y1));

    // one nitride cut over both poly contacts
    cell.rect(
        Layer::Npc,
        Rect::new(
            qb_center.x - LICON / 2 - NPC_ENCLOSURE,
            Q_TRACK - NPC_ENCLOSURE,
            q_x + LICON / 2 + NPC_ENCLOSURE,
            QB_TRACK + LICON + NPC_ENCLOSURE,
        ),
    );

    // Q: storage contact, pull-up contact and the Q pad
    let q_n_li = q_n.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, Rect::new(q_n_li.x0, q_n_li.y0, q_n_li.x1, Q_TRACK + LI_WIDTH));
    let q_p_li = q_p.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, Rect::new(q_p_li.x0, Q_TRACK, q_p_li.x1, q_p_li.y1));
    let q_track = Rect::new(q_p_li.x0, Q_TRACK, q_cut.x1 + LI_LICON_ENCLOSURE_ONE, Q_TRACK + LI_WIDTH);
    cell.rect(Layer::Li, q_track);
    cell.label(Layer::LiLabel, "Q", q_track.center());

    // QB: storage contact, pull-up contact and the QB pad
    let qb_n_li = qb_n.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, Rect::new(qb_n_li.x0, qb_n_li.y0, qb_n_li.x1, QB_TRACK + LI_WIDTH));
    let qb_p_li = qb_p.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
    cell.rect(Layer::Li, Rect::new(qb_n_li.x0, QB_TRACK, qb_p_li.x1, qb_p_li.y1));
    let qb_track = Rect::new(qb_cut.x0, QB_TRACK, qb_n_li.x1, QB_TRACK + LI_WIDTH);
    cell.rect(Layer::Li, qb_track);
    cell.rect(
        Layer::Li,
        Rect::new(qb_cut.x0 - LI_LICON_ENCLOSURE_ONE, qb_cut.y0, qb_cut.x1, qb_cut.y1 + LI_LICON_ENCLOSURE_ONE),
    );
    cell.label(Layer::LiLabel, "QB", qb_track.center());
}

fn wordline_contacts(cell: &mut Cell, s: &Strips) {
    let licon_y = NMOS_Y - POLY_LICON_NDIFF_SPACE - LICON / 2;

    // WWL on both access gates, below the storage strip
    for gate in [s.storage.gates[0], s.storage.gates[3]] {
        let center = Point::new(gate.center().x, licon_y);
        let (pad, cut) = poly_contact(cell, center, Direction::Vertical);
        assert!(pad.y1 >= gate.y0, "pad meets the gate");
        cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
        mcon(cell, center, Direction::Horizontal);
    }
    let wwl = Rect::new(0, WWL_TRACK.0, WIDTH, WWL_TRACK.1);
    cell.rect(Layer::Met1, wwl);
    cell.port(Layer::Met1, Port::Wwl, wwl);

    // RWL on the read access gate, above the read strip
    let access = s.read.gates[1];
    let center = Point::new(access.center().x, s.read.diff.y1 + POLY_LICON_NDIFF_SPACE + LICON / 2);
    let (pad, cut) = poly_contact(cell, center, Direction::Vertical);
    assert!(pad.y0 <= access.y1, "pad meets the gate");
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    mcon(cell, center, Direction::Horizontal);
    let rwl = Rect::new(0, RWL_TRACK.0, WIDTH, RWL_TRACK.1);
    cell.rect(Layer::Met1, rwl);
    cell.port(Layer::Met1, Port::Rwl, rwl);
}

fn bitline_contacts(cell: &mut Cell, s: &Strips) {
    let lines =
        [(Port::Wbl, s.storage.contacts[0]), (Port::Wblb, s.storage.contacts[4]), (Port::Rbl, s.read.contacts[1])];
    for (port, contact) in lines {
        cell.rect(Layer::Li, contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
        let first = Rect::new(contact.x0, contact.y0, contact.x1, contact.y0 + LICON);
        mcon(cell, first.center(), Direction::Vertical);
        let (_, pad) = via1(cell, first.center(), Direction::Vertical);
        let line = Rect::new(pad.x0, 0, pad.x1, HEIGHT);
        cell.rect(Layer::Met2, line);
        cell.port(Layer::Met2, port, line);
    }
}

fn supplies(cell: &mut Cell, s: &Strips) -> [Tap; 2] {
    let vss_rail = Rect::new(0, 0, WIDTH, RAIL);
    let vdd_rail = Rect::new(0, HEIGHT - RAIL, WIDTH, HEIGHT);
    cell.rect(Layer::Met1, vss_rail);
    cell.rect(Layer::Met1, vdd_rail);
    cell.port(Layer::Met1, Port::Vss, vss_rail);
    cell.port(Layer::Met1, Port::Vdd, vdd_rail);

    let vss_mcon_y = RAIL_MCON_INSET + MCON / 2;
    let vdd_mcon_y = HEIGHT - RAIL_MCON_INSET - MCON / 2;

    // VSS drops from both strips, with the substrate tap under the read strip
    for contact in [s.storage.contacts[2], s.read.contacts[0]] {
        let top = contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE).y1;
        cell.rect(Layer::Li, Rect::new(contact.x0, RAIL_MCON_INSET, contact.x1, top));
        mcon(cell, Point::new(contact.center().x, vss_mcon_y), Direction::Horizontal);
    }
    let read_vss = s.read.contacts[0];
    let substrate_tap = tap(cell, TapKind::Substrate, Point::new(read_vss.center().x, 295));

    // VDD rise from the pull-ups and the well tap
    let vdd = s.pull_up.contacts[1];
    cell.rect(Layer::Li, Rect::new(vdd.x0, vdd.y0 - LI_LICON_ENCLOSURE_ONE, vdd.x1, HEIGHT - RAIL_MCON_INSET));
    mcon(cell, Point::new(vdd.center().x, vdd_mcon_y), Direction::Horizontal);

    let well_tap = tap(cell, TapKind::Well, Point::new(3300, 2445));
    cell.rect(Layer::Li, Rect::new(well_tap.li.x0, well_tap.li.y0, well_tap.li.x1, HEIGHT - RAIL_MCON_INSET));
    mcon(cell, Point::new(well_tap.licon.center().x, vdd_mcon_y), Direction::Horizontal);
    [substrate_tap, well_tap]
}

fn wells_and_implants(cell: &mut Cell, s: &Strips, taps: &[Tap]) {
    let whole = Rect::new(0, 0, WIDTH, HEIGHT);
    cell.rect(Layer::Lvtn, whole);
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, WIDTH, HEIGHT));

    // n+ over both nmos strips, to the side edges so neighbours merge
    let n_top = s.read.diff.y1.max(s.storage.diff.y1) + IMPLANT_DIFF_ENCLOSURE;
    cell.rect(Layer::Nsdm, Rect::new(0, NMOS_Y - IMPLANT_DIFF_ENCLOSURE, WIDTH, n_top));

    // p+ over the pull-ups, to the top edge
    let pu = s.pull_up.diff.expand(IMPLANT_DIFF_ENCLOSURE);
    cell.rect(Layer::Psdm, Rect::new(pu.x0, pu.y0, pu.x1, HEIGHT));

    // tap implants, out to the nearer long edge
    for t in taps {
        let grown = t.diff.expand(IMPLANT_DIFF_ENCLOSURE);
        let to_edge = match t.kind {
            TapKind::Substrate => Rect::new(grown.x0, 0, grown.x1, grown.y1),
            TapKind::Well => Rect::new(grown.x0, grown.y0, grown.x1, HEIGHT),
        };
        cell.rect(implant(t.kind), to_edge);
    }
}
