use super::{NAME, Params, Port};
use crate::geometry::{Coord, Point, Rect};
use crate::layout::Cell;
use crate::primitives::contact::{Direction, mcon, poly_contact, via1};
use crate::primitives::mos::{Stack, StackLayout, Step};
use crate::primitives::tap::{Tap, TapKind, implant, tap};
use crate::tech::rules::*;
use crate::tech::{Layer, MosKind};

pub const WIDTH: Coord = 3960;

const RAIL: Coord = 295;
const RAIL_MCON_INSET: Coord = 95;

// pins that meet the bitcell column and the sense cell
const SO_LINE: (Coord, Coord) = (2200, 2460);
const RBL_LINE: (Coord, Coord) = (3570, 3830);

// SO stops short of the top edge, because the array's WBLB comes down on the same track.
const SO_CLEAR: Coord = 500;

// The keeper's VDD contact sits right over the well tap, so that one li column serves both.
const STRIP_X: Coord = 260;
const WELL_TAP: Point = Point::new(STRIP_X + LICON_DIFF_ENCLOSURE + LICON / 2, 325);
const SUBSTRATE_TAP_X: Coord = WELL_TAP.x;

// Each side keeps the well's enclosure of p+ diffusion, because the cell must pass DRC on its own.
const STRIP_X_MAX: Coord = WIDTH - NWELL_PDIFF_ENCLOSURE;

// One precharge finger fits beside a keeper 2000 nm long. Wider devices fold into more fingers, which
// only fit beside a shorter keeper.
const PRECHARGE_FINGER_MAX: Coord = 1680;

// gate end caps stay 105 nm above the bottom edge, half the poly space to the sense cell
const PRECHARGE_BOTTOM_MIN: Coord = 105 + POLY_ENDCAP;

// The SO poly contact hangs below the keeper and must clear the well tap's diffusion.
const KEEPER_BOTTOM_MIN: Coord =
    WELL_TAP.y + LICON / 2 + LICON_DIFF_ENCLOSURE_ONE + POLY_LICON_NDIFF_SPACE + LICON + POLY_LICON_PDIFF_SPACE;

// gate contacts, measured from the nearest edge of the diffusion
const GATE_CONTACT: Coord = POLY_LICON_PDIFF_SPACE + LICON / 2;
const TRACK_HALF: Coord = MCON / 2 + MET1_MCON_ENCLOSURE;

// RBL track inside the strip, on every contact column of a finger at least 420 nm wide
const RBL_TRACK_DEPTH: Coord = 210;

/// Heights that follow from the device sizes.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Floorplan {
    fingers: Coord,
    finger: Coord,
    /// Top edge of both strips of diffusion
    top: Coord,
    height: Coord,
}

impl Floorplan {
    fn new(p: &Params) -> Floorplan {
        let width = p.precharge.width;
        let fingers = (width + PRECHARGE_FINGER_MAX - 1) / PRECHARGE_FINGER_MAX;
        assert!(
            width % (5 * fingers) == 0,
            "{NAME}: {width} nm of precharge does not split into {fingers} equal fingers on the 5 nm grid"
        );
        let finger = width / fingers;

        // Stack centres its contact column across the strip, which lands off the 5 nm grid for an odd
        // multiple of 5 nm. Such widths are refused rather than drawn off grid.
        for (device, strip) in [("precharge finger", finger), ("keeper", p.keeper.width)] {
            assert!(strip % 10 == 0, "{NAME}: {device} of {strip} nm is not a multiple of 10 nm");
        }
        let top = (KEEPER_BOTTOM_MIN + p.keeper.width).max(PRECHARGE_BOTTOM_MIN + finger);
        let height = top + GATE_CONTACT + TRACK_HALF + MET1_SPACE + RAIL;
        Floorplan { fingers, finger, top, height }
    }

    fn ck_track(&self) -> Rect {
        let y = self.top + GATE_CONTACT;
        Rect::new(0, y - TRACK_HALF, WIDTH, y + TRACK_HALF)
    }

    fn nwell_top(&self) -> Coord {
        self.top + NWELL_PDIFF_ENCLOSURE
    }
}

struct Strips {
    keeper: StackLayout,
    precharge: StackLayout,
    so_contact: Point,
}

pub(super) fn draw(p: &Params) -> Cell {
    let plan = Floorplan::new(p);
    let outline = Rect::new(0, 0, WIDTH, plan.height);
    let mut cell = Cell::new(NAME);
    cell.outline = Some(outline);
    cell.rect(Layer::Boundary, outline);

    let strips = place_strips(&mut cell, p, &plan);
    clock_contacts(&mut cell, &strips, &plan);
    keeper_contact(&mut cell, &strips, &plan);
    bitline(&mut cell, &strips, &plan);
    let taps = supplies(&mut cell, &strips, &plan);
    wells_and_implants(&mut cell, &taps, &plan);
    cell
}

/// Both devices on one p+ strip, tops aligned: VDD | keeper | RBL | precharge | VDD, with the
/// precharge folded into fingers that alternate RBL and VDD contacts.
fn place_strips(cell: &mut Cell, p: &Params, plan: &Floorplan) -> Strips {
    // The keeper strip ends in a bare extension that runs into the precharge strip's first contact,
    // so where the two widths differ the diffusion steps clear of both gates.
    let keeper = Stack::new(MosKind::Plvt, p.keeper.width, &[Step::Contact, Step::Gate(p.keeper.length)]).draw(
        cell,
        STRIP_X,
        plan.top - p.keeper.width,
    );
    let gate = keeper.gates[0];
    let so_contact = keeper_contact_center(&keeper);

    let mut steps = vec![Step::Contact];
    for _ in 0..plan.fingers {
        steps.extend([Step::Gate(p.precharge.length), Step::Contact]);
    }
    let precharge_x = (gate.x1 + POLY_DIFF_SPACE).max(so_contact.x + LICON / 2 + POLY_LICON_PDIFF_SPACE);
    let precharge = Stack::new(MosKind::Plvt, plan.finger, &steps).draw(cell, precharge_x, plan.top - plan.finger);

    assert!(precharge.diff.x0 < keeper.diff.x1, "{NAME}: keeper and precharge diffusion must overlap");
    assert!(
        precharge.diff.x1 <= STRIP_X_MAX,
        "{NAME}: keeper {} nm long with {} precharge fingers does not fit across the cell",
        p.keeper.length,
        plan.fingers
    );
    Strips { keeper, precharge, so_contact }
}

/// Centre of the SO poly contact under the keeper gate, kept an li space clear of the VDD column.
fn keeper_contact_center(keeper: &StackLayout) -> Point {
    let gate = keeper.gates[0];
    let vdd = keeper.contacts[0];
    let x = gate.center().x.max(vdd.x1 + LI_SPACE + LICON / 2);
    assert!(x + LICON / 2 + LICON_POLY_ENCLOSURE <= gate.x1, "SO contact stays under the keeper gate");
    Point::new(x, keeper.diff.y0 - GATE_CONTACT)
}

fn clock_contacts(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    let track = plan.ck_track();
    let y = track.center().y;
    let mut npc: Option<Rect> = None;
    for gate in &s.precharge.gates {
        let (pad, cut) = poly_contact(cell, Point::new(gate.center().x, y), Direction::Vertical);
        cell.rect(Layer::Poly, Rect::new(pad.x0, gate.y1, pad.x1, pad.y1));
        cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
        mcon(cell, cut.center(), Direction::Horizontal);
        let cover = cut.expand(NPC_ENCLOSURE);
        npc = Some(npc.map_or(cover, |n| n.union(&cover)));
    }

    // one nitride cut over all fingers, since neighbouring cuts would fall short of their spacing
    if let Some(npc) = npc {
        cell.rect(Layer::Npc, npc);
    }

    cell.rect(Layer::Met1, track);
    cell.port(Layer::Met1, Port::Ck, track);
}

fn keeper_contact(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    let gate = s.keeper.gates[0];
    let (pad, cut) = poly_contact(cell, s.so_contact, Direction::Vertical);
    cell.rect(Layer::Poly, Rect::new(pad.x0, pad.y0, pad.x1, gate.y0));
    cell.rect(Layer::Li, cut.expand_xy(0, LI_LICON_ENCLOSURE_ONE));
    let landing = mcon(cell, s.so_contact, Direction::Horizontal);

    // over to the SO line
    let so_x = (SO_LINE.0 + SO_LINE.1) / 2;
    let (via_pad, _) = via1(cell, Point::new(so_x, s.so_contact.y), Direction::Horizontal);
    let run = Rect::new(landing.x0.min(via_pad.x0), landing.y0, landing.x1.max(via_pad.x1), landing.y1);
    cell.rect(Layer::Met1, run);

    let line = Rect::new(SO_LINE.0, 0, SO_LINE.1, plan.height - SO_CLEAR);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::So, line);
}

fn bitline(cell: &mut Cell, s: &Strips, plan: &Floorplan) {
    let y = plan.top - RBL_TRACK_DEPTH;
    let mut run: Option<Rect> = None;
    for contact in s.precharge.contacts.iter().step_by(2) {
        let li = contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
        cell.rect(Layer::Li, li);
        let center = Point::new(contact.center().x, y);
        assert!(li.contains(&Rect::from_center(center, MCON, MCON)), "RBL mcon lands on its li column");
        let landing = mcon(cell, center, Direction::Horizontal);
        run = Some(run.map_or(landing, |r| r.union(&landing)));
    }
    let run = run.expect("at least one RBL contact");

    let rbl_x = (RBL_LINE.0 + RBL_LINE.1) / 2;
    let (via_pad, _) = via1(cell, Point::new(rbl_x, y), Direction::Horizontal);
    cell.rect(Layer::Met1, run.union(&via_pad));

    let line = Rect::new(RBL_LINE.0, 0, RBL_LINE.1, plan.height);
    cell.rect(Layer::Met2, line);
    cell.port(Layer::Met2, Port::Rbl, line);
}

fn supplies(cell: &mut Cell, s: &Strips, plan: &Floorplan) -> [Tap; 2] {
    let vdd_rail = Rect::new(0, 0, WIDTH, RAIL);
    let vss_rail = Rect::new(0, plan.height - RAIL, WIDTH, plan.height);
    cell.rect(Layer::Met1, vdd_rail);
    cell.rect(Layer::Met1, vss_rail);
    cell.port(Layer::Met1, Port::Vdd, vdd_rail);
    cell.port(Layer::Met1, Port::Vss, vss_rail);

    let vdd_mcon_y = RAIL_MCON_INSET + MCON / 2;
    let vss_mcon_y = plan.height - RAIL_MCON_INSET - MCON / 2;

    // VDD drops from the keeper's source and every precharge source
    let sources = std::iter::once(s.keeper.contacts[0]).chain(s.precharge.contacts.iter().skip(1).step_by(2).copied());
    for contact in sources {
        let top = contact.expand_xy(0, LI_LICON_ENCLOSURE_ONE).y1;
        cell.rect(Layer::Li, Rect::new(contact.x0, RAIL_MCON_INSET, contact.x1, top));
        mcon(cell, Point::new(contact.center().x, vdd_mcon_y), Direction::Horizontal);
    }

    // well tap under the keeper's source column, which already reaches the rail
    let well_tap = tap(cell, TapKind::Well, WELL_TAP);
    assert_eq!(well_tap.li.x0, s.keeper.contacts[0].x0, "well tap shares the keeper's VDD column");

    // substrate tap under the VSS rail, outside the well
    let substrate_tap = tap(cell, TapKind::Substrate, Point::new(SUBSTRATE_TAP_X, plan.height - RAIL));
    let li = substrate_tap.li;
    cell.rect(Layer::Li, Rect::new(li.x0, li.y0, li.x1, plan.height - RAIL_MCON_INSET));
    mcon(cell, Point::new(substrate_tap.licon.center().x, vss_mcon_y), Direction::Horizontal);
    [well_tap, substrate_tap]
}

fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], plan: &Floorplan) {
    let outline = Rect::new(0, 0, WIDTH, plan.height);
    cell.rect(Layer::Lvtn, outline);
    cell.rect(Layer::Nwell, Rect::new(0, 0, WIDTH, plan.nwell_top()));

    // n+ in the lower left corner for the well tap, p+ over everything else
    let [well_tap, _] = taps;
    let corner = well_tap.diff.expand(IMPLANT_DIFF_ENCLOSURE);
    cell.rect(implant(TapKind::Well), Rect::new(0, 0, corner.x1, corner.y1));
    cell.rect(implant(TapKind::Substrate), Rect::new(0, corner.y1, WIDTH, plan.height));
    cell.rect(implant(TapKind::Substrate), Rect::new(corner.x1, 0, WIDTH, corner.y1));
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Size;

    fn upper() -> Params {
        Params { precharge: Size::new(1680, 350), keeper: Size::new(840, 2000) }
    }

    fn pin(cell: &Cell, port: Port) -> (Layer, Rect) {
        let found: Vec<_> = cell.pins.iter().filter(|p| p.net == port.net()).collect();
        assert_eq!(found.len(), 1, "{port:?} pins: {found:?}");
        (found[0].layer, found[0].rect)
    }

    #[test]
    fn outline_bounds_every_shape() {
        for p in [Params::default(), upper()] {
            let cell = draw(&p);
            let outline = cell.outline.unwrap();
            assert_eq!(outline.width(), WIDTH);
            let drawn = cell.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b)).unwrap();
            assert_eq!(drawn, outline);
        }
    }

    #[test]
    fn pins_sit_on_the_column() {
        for p in [Params::default(), upper()] {
            let cell = draw(&p);
            let height = cell.outline.unwrap().height();
            assert_eq!(pin(&cell, Port::Rbl), (Layer::Met2, Rect::new(3570, 0, 3830, height)));
            assert_eq!(pin(&cell, Port::So), (Layer::Met2, Rect::new(2200, 0, 2460, height - SO_CLEAR)));
            assert_eq!(pin(&cell, Port::Vdd), (Layer::Met1, Rect::new(0, 0, WIDTH, RAIL)));
            assert_eq!(pin(&cell, Port::Vss), (Layer::Met1, Rect::new(0, height - RAIL, WIDTH, height)));
            let (layer, ck) = pin(&cell, Port::Ck);
            assert_eq!((layer, ck.x0, ck.x1), (Layer::Met1, 0, WIDTH));
        }
    }

    #[test]
    fn well_clears_the_array_above() {
        for p in [Params::default(), upper()] {
            let cell = draw(&p);
            let height = cell.outline.unwrap().height();
            let well = cell.shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect.y1).max().unwrap();
            assert!(well <= height - 500, "n-well top {well} in a cell {height} high");
        }
    }

    #[test]
    fn fingers_follow_the_width() {
        assert_eq!(Floorplan::new(&Params::default()).fingers, 1);
        assert_eq!(Floorplan::new(&upper()).fingers, 1);
        let wide = Params { precharge: Size::new(2520, 350), keeper: Size::new(420, 350) };
        let plan = Floorplan::new(&wide);
        assert_eq!((plan.fingers, plan.finger), (2, 1260));
        let cell = draw(&wide);
        let gates = cell.shapes.iter().filter(|s| s.layer == Layer::Poly && s.rect.width() == 350).count();
        assert!(gates >= 3);
    }

    #[test]
    #[should_panic(expected = "keeper of 555 nm is not a multiple of 10 nm")]
    fn widths_off_the_contact_grid_are_refused() {
        draw(&Params { precharge: Size::new(1000, 350), keeper: Size::new(555, 700) });
    }

    #[test]
    #[should_panic(expected = "does not fit across the cell")]
    fn long_keeper_with_fingers_is_refused() {
        draw(&Params { precharge: Size::new(2520, 350), keeper: Size::new(840, 2000) });
    }
}
