//! A NAND of any number of inputs and the inverter after it, as one row cell.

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

/// The NAND's bars are as tall as a gate contact's poly pad, so that no notch is left between the
/// pad and the fingers beside it.
const NAND_BAR: (Coord, Coord) =
    (GATE_CONTACT_Y - LICON / 2 - LICON_POLY_ENCLOSURE, GATE_CONTACT_Y + LICON / 2 + LICON_POLY_ENCLOSURE);

/// The inverter's gate contact sits under its own pmos, a pdiff spacing below the widest finger.
const INVERTER_CONTACT_Y: Coord = PMOS_TOP - P_MOST - POLY_LICON_PDIFF_SPACE - LICON / 2;

// met1 straps over the nmos and over the NAND's pmos
const LOW_TRACK: Coord = 550;
const HIGH_TRACK: Coord = 920;
const NAND_OUTPUT_TRACK: Coord = 2190;

const PIN_REACH: Coord = 300;
const OUTPUT_PIN: (Coord, Coord) = (850, 1850);

// side edges
const EDGE_KEEPOUT: Coord = 300;
const EDGE_METAL: Coord = 70;

/// An input's pin column and met2 track. Every pin must keep clear of the tracks that pass it on
/// their way right, and every track must reach its gate contact without crossing another.
#[derive(Clone, Copy, Debug)]
pub(super) struct Input {
    pub(super) net: &'static str,
    pub(super) column: Coord,
    pub(super) track: Coord,
}

pub(super) struct AndGate {
    pub(super) name: &'static str,
    /// each series nmos of the NAND
    pub(super) gate_n: Size,
    /// each parallel pmos of the NAND
    pub(super) gate_p: Size,
    pub(super) out_n: Size,
    pub(super) out_p: Size,
    /// from the left
    pub(super) inputs: Vec<Input>,
    /// The NAND output and the nodes between its series nmos, from the output down to the one
    /// above VSS.
    pub(super) nodes: &'static [&'static str],
    pub(super) output: &'static str,
}

/// Every input has an island of nmos fingers and a group of pmos fingers, both hanging from one
/// poly bar between the strips. The pmos strip ends on a VDD contact that the inverter shares.
struct Nand {
    islands: Vec<StackLayout>,
    /// The first island runs from its lower node up, so that its output contact ends it.
    reversed: bool,
    p: StackLayout,
    p_count: usize,
    bars: Vec<Rect>,
    /// gate contact of each input, on its bar
    contacts: Vec<Point>,
}

impl Nand {
    fn group(&self, input: usize) -> &[Rect] {
        &self.p.gates[input * self.p_count..(input + 1) * self.p_count]
    }

    /// Whether a pmos contact is on the NAND output rather than VDD. The last one is on VDD.
    fn is_output(&self, contact: usize) -> bool {
        (self.p.contacts.len() - 1 - contact) % 2 == 1
    }

    fn p_contacts(&self, output: bool) -> impl Iterator<Item = &Rect> {
        self.p.contacts.iter().enumerate().filter(move |&(index, _)| self.is_output(index) == output).map(|(_, c)| c)
    }

    /// Contacts of the nmos islands by node, from the output down.
    fn nodes(&self) -> Vec<Vec<Rect>> {
        let mut nodes = vec![Vec::new(); self.islands.len() + 1];
        for (input, island) in self.islands.iter().enumerate() {
            let last = island.contacts.len() - 1;
            for (index, contact) in island.contacts.iter().enumerate() {
                let step = if input == 0 && self.reversed { last - index } else { index };
                nodes[input + step % 2].push(*contact);
            }
        }
        nodes
    }
}

struct Inverter {
    contact: Point,
    n: StackLayout,
    /// Starts with a gate, because its first source is the NAND's last contact.
    p: StackLayout,
}

impl Inverter {
    fn n_drains(&self) -> impl Iterator<Item = &Rect> {
        self.n.contacts.iter().skip(1).step_by(2)
    }

    fn p_drains(&self) -> impl Iterator<Item = &Rect> {
        self.p.contacts.iter().step_by(2)
    }
}

impl AndGate {
    pub(super) fn draw(&self) -> Cell {
        assert_eq!(self.nodes.len(), self.inputs.len(), "{} names a node per input", self.name);
        let mut cell = Cell::new(self.name);
        let nand = self.place_nand(&mut cell);
        let inverter = self.place_inverter(&mut cell, &nand);
        let width = inverter.n.diff.x1.max(inverter.p.diff.x1) + EDGE_KEEPOUT;
        cell.outline = Some(Rect::new(0, 0, width, HEIGHT));
        cell.rect(Layer::Boundary, Rect::new(0, 0, width, HEIGHT));

        nand_gates(&mut cell, &nand);
        inputs(&mut cell, &self.inputs, &nand.contacts);
        nand_nodes(&mut cell, &nand, self.nodes);
        inverter_gate(&mut cell, &inverter, &nand);
        inverter_output(&mut cell, &inverter, width, self.output);
        let taps = supplies(&mut cell, &nand, &inverter, width);
        wells_and_implants(&mut cell, &taps, width);
        cell
    }

    fn place_nand(&self, cell: &mut Cell) -> Nand {
        let (n_count, n_finger) = fingers(MosKind::Nlvt, self.gate_n.width, N_MOST);
        let (p_count, p_finger) = fingers(MosKind::Plvt, self.gate_p.width, NAND_P_MOST);
        let (_, out_finger) = fingers(MosKind::Plvt, self.out_p.width, P_MOST);
        let island = Stack::new(MosKind::Nlvt, n_finger, &finger_steps(n_count, self.gate_n.length));
        let probe = island.draw(&mut Cell::new("probe"), 0, 0);
        let first = probe.gates[0].x0;
        let last = probe.gates[probe.gates.len() - 1].x1;
        let length = self.gate_p.length;
        let pitch = length + 2 * LICON_GATE_SPACE + LICON;
        let pad = LICON / 2 + LICON_POLY_ENCLOSURE_ONE;

        // The pmos alternates the NAND output and VDD and ends on VDD, so it starts on VDD for an even
        // count of gates. The first island's output contact then sits under the second pmos contact.
        let gates = self.inputs.len() as Coord * p_count;
        let reversed = gates % 2 == 0;
        let first_island =
            if reversed { LICON_DIFF_ENCLOSURE + pitch + LICON + LICON_DIFF_ENCLOSURE - probe.diff.x1 } else { 0 };

        // output, A, VDD, B, output, C, VDD for three inputs, each group clear of the bar before it
        let mut steps = vec![Step::Contact];
        let mut next_gate = LICON_DIFF_ENCLOSURE + LICON + LICON_GATE_SPACE;
        let mut next_island = first_island;
        let riser = LICON_DIFF_ENCLOSURE + LICON / 2 + if reversed { pitch } else { 0 };
        let keep = LICON / 2 + LI_LICON_ENCLOSURE_ONE + LI_SPACE + LICON / 2;
        let mut spans: Vec<(Coord, Coord, Coord, Coord)> = Vec::new();
        for _ in &self.inputs {
            let clear = spans.last().map(|&(_, _, right, _)| right + POLY_SPACE);
            let gate = clear.map_or(next_gate, |clear| next_gate.max(clear));
            let island_x = clear.map_or(next_island, |clear| next_island.max(clear - first));
            if gate > next_gate {
                steps.push(Step::Space(gate - next_gate));
            }
            for _ in 0..p_count {
                steps.extend([Step::Gate(length), Step::Contact]);
            }
            let group_end = gate + (p_count - 1) * pitch + length;

            // gate contact clear of the output riser
            let middle = (gate + length / 2) / GRID * GRID;
            let contact = if middle < riser { middle.min(riser - keep) } else { middle.max(riser + keep) };
            let left = gate.min(island_x + first).min(contact - pad);
            let right = group_end.max(island_x + last).max(contact + pad);
            spans.push((island_x, left, right, contact));
            next_gate = group_end + pitch - length;
            next_island = island_x + probe.diff.x1 + DIFF_SPACE;
        }

        // A taller inverter pmos steps down beside the shared contact, a poly to diff space from our
        // last gate and a pdiff space from our last gate contact.
        if out_finger > p_finger {
            let &(.., contact) = spans.last().unwrap();
            let group_end = next_gate - pitch + length;
            let mut diff = group_end + POLY_DIFF_SPACE;
            if PMOS_TOP - out_finger < GATE_CONTACT_Y + LICON / 2 + POLY_LICON_PDIFF_SPACE {
                diff = diff.max(contact + LICON / 2 + POLY_LICON_PDIFF_SPACE);
            }
            let room = diff + LICON_DIFF_ENCLOSURE - group_end - LICON_GATE_SPACE;
            steps.insert(steps.len() - 1, Step::Space(room));
        }

        let x0 = TAP_X + LICON / 2 + LICON_TAP_ENCLOSURE_ONE + DIFF_SPACE - first_island.min(0);
        let p_strip = Stack::new(MosKind::Plvt, p_finger, &steps).draw(cell, x0, PMOS_TOP - p_finger);
        let islands = spans.iter().map(|&(x, ..)| island.draw(cell, x0 + x, NMOS_Y)).collect();
        let bars =
            spans.iter().map(|&(_, left, right, _)| Rect::new(x0 + left, NAND_BAR.0, x0 + right, NAND_BAR.1)).collect();
        let contacts = spans.iter().map(|&(.., contact)| Point::new(x0 + contact, GATE_CONTACT_Y)).collect();
        Nand { islands, reversed, p: p_strip, p_count: p_count as usize, bars, contacts }
    }

    /// The inverter's pmos continues the NAND's strip past the shared VDD contact. Its gate contact
    /// sits under that pmos, between the shared contact and the first drain, and takes the NAND
    /// output from the strap above. The nmos follows a licon to ndiff space to the right.
    fn place_inverter(&self, cell: &mut Cell, nand: &Nand) -> Inverter {
        let shared = nand.p.contacts[nand.p.contacts.len() - 1];
        let bar = nand.bars[nand.bars.len() - 1];
        let islands_end = nand.islands[nand.islands.len() - 1].diff.x1;
        let pad = LICON / 2 + LICON_POLY_ENCLOSURE_ONE;
        let li_half = LICON / 2 + LI_LICON_ENCLOSURE_ONE;
        let x = (bar.x1 + POLY_SPACE + pad)
            .max(shared.x1 + LI_SPACE + LICON / 2)
            .max(islands_end + POLY_LICON_NDIFF_SPACE + LICON / 2);

        let (count, finger) = fingers(MosKind::Plvt, self.out_p.width, P_MOST);
        let length = self.out_p.length;
        let notch = if nand.p.diff.height() > finger { LICON_DIFF_ENCLOSURE + POLY_DIFF_SPACE } else { 0 };
        let gate = (shared.x1 + LICON_GATE_SPACE.max(notch))
            .max(bar.x1 + POLY_SPACE)
            .max(x + li_half + LI_SPACE - LICON_GATE_SPACE - length);
        let diff_x = shared.x0 - LICON_DIFF_ENCLOSURE;
        let mut steps = vec![Step::Space(gate - DIFF_EXTENSION - diff_x)];
        steps.extend(&finger_steps(count, length)[1..]);
        let p_strip = Stack::new(MosKind::Plvt, finger, &steps).draw(cell, diff_x, PMOS_TOP - finger);

        let n_x = (x + LICON / 2 + POLY_LICON_NDIFF_SPACE).max(islands_end + DIFF_SPACE);
        let (count, finger) = fingers(MosKind::Nlvt, self.out_n.width, N_MOST);
        let n_strip =
            Stack::new(MosKind::Nlvt, finger, &finger_steps(count, self.out_n.length)).draw(cell, n_x, NMOS_Y);
        Inverter { contact: Point::new(x, INVERTER_CONTACT_Y), n: n_strip, p: p_strip }
    }
}

/// Bars, the fingers hanging from them and a gate contact on each.
fn nand_gates(cell: &mut Cell, nand: &Nand) {
    for (input, bar) in nand.bars.iter().enumerate() {
        cell.rect(Layer::Poly, *bar);
        for gate in &nand.islands[input].gates {
            cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, bar.y1));
        }
        let group = nand.group(input);
        for gate in group {
            cell.rect(Layer::Poly, Rect::new(gate.x0, bar.y0, gate.x1, gate.y0 + POLY_WIDTH));
        }
        let (_, cut) = poly_contact(cell, nand.contacts[input], Direction::Horizontal);
        cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    }
}

/// Each input on its met2 track from the pin, then down or up to its gate contact.
fn inputs(cell: &mut Cell, inputs: &[Input], contacts: &[Point]) {
    let half = MET2_WIDTH / 2;
    for (input, &at) in inputs.iter().zip(contacts) {
        let (column, track) = (input.column, input.track);
        mcon(cell, at, Direction::Horizontal);
        via1(cell, at, Direction::Horizontal);
        cell.rect(Layer::Met2, Rect::new(column - half, track - half, at.x + half, track + half));
        if track != at.y {
            cell.rect(Layer::Met2, Rect::new(at.x - half, track, at.x + half, at.y));
        }
        let pin = Rect::new(column - half, track - PIN_REACH, column + half, track + PIN_REACH);
        cell.rect(Layer::Met2, pin);
        cell.port(Layer::Met2, input.net, pin);
    }
}

fn nand_nodes(cell: &mut Cell, nand: &Nand, names: &[&str]) {
    let nodes = nand.nodes();
    let all: Vec<Coord> = nodes.iter().flatten().map(|c| c.center().x).collect();

    // output riser from the first island
    let top = nand.p_contacts(true).next().unwrap();
    let bottom = nodes[0].iter().find(|c| c.x0 == top.x0).expect("an nmos output contact under the first pmos one");
    cell.rect(
        Layer::Li,
        Rect::new(bottom.x0, bottom.y0 - LI_LICON_ENCLOSURE_ONE, bottom.x1, top.y1 + LI_LICON_ENCLOSURE_ONE),
    );
    cell.label(Layer::LiLabel, names[0], Point::new(bottom.center().x, GATE_CONTACT_Y));
    if nodes[0].len() > 1 {
        strap(cell, &nodes[0], HIGH_TRACK);
    }

    // output pmos contacts onto their strap
    for contact in nand.p_contacts(true) {
        reach(cell, contact, NAND_OUTPUT_TRACK);
        mcon(cell, Point::new(contact.center().x, NAND_OUTPUT_TRACK), Direction::Horizontal);
    }

    // inner nodes, in li between neighbours and otherwise in met1
    for (index, contacts) in nodes.iter().enumerate().take(names.len()).skip(1) {
        let mut columns: Vec<Coord> = contacts.iter().map(|c| c.center().x).collect();
        columns.sort();
        let (left, right) = (columns[0], columns[columns.len() - 1]);
        let between = all.iter().any(|&x| x > left && x < right);
        if contacts.len() == 2 && !between {
            let (a, b) = (contacts[0], contacts[1]);
            let span = a.union(&b);
            cell.rect(
                Layer::Li,
                Rect::new(span.x0, span.y0 - LI_LICON_ENCLOSURE_ONE, span.x1, span.y1 + LI_LICON_ENCLOSURE_ONE),
            );
        } else {
            strap(cell, contacts, if index % 2 == 1 { LOW_TRACK } else { HIGH_TRACK });
        }
        cell.label(Layer::LiLabel, names[index], contacts[0].center());
    }
}

/// li over a contact column, long enough to take an mcon at `track`.
fn reach(cell: &mut Cell, contact: &Rect, track: Coord) {
    let low = (contact.y0 - LI_LICON_ENCLOSURE_ONE).min(track - MCON / 2);
    let high = (contact.y1 + LI_LICON_ENCLOSURE_ONE).max(track + MCON / 2);
    cell.rect(Layer::Li, Rect::new(contact.x0, low, contact.x1, high));
}

/// Contact columns joined by met1 along `track`.
fn strap(cell: &mut Cell, contacts: &[Rect], track: Coord) {
    for contact in contacts {
        reach(cell, contact, track);
        mcon(cell, Point::new(contact.center().x, track), Direction::Horizontal);
    }
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let high = MCON / 2 + MET1_MCON_ENCLOSURE;
    let left = contacts.iter().map(|c| c.center().x).min().unwrap();
    let right = contacts.iter().map(|c| c.center().x).max().unwrap();
    cell.rect(Layer::Met1, Rect::new(left - half, track - high, right + half, track + high));
}

/// Gate contact at the left end of a poly bar that every finger hangs from, its li up to the
/// NAND output strap, and the strap from the NAND's first output contact.
fn inverter_gate(cell: &mut Cell, inverter: &Inverter, nand: &Nand) {
    let at = inverter.contact;
    let (_, cut) = poly_contact(cell, at, Direction::Horizontal);
    let gates = inverter.n.gates.iter().chain(&inverter.p.gates);
    let right = gates.map(|gate| gate.x1).max().unwrap();
    cell.rect(Layer::Poly, Rect::new(at.x, BAR.0, right, BAR.1));
    for gate in &inverter.n.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, gate.y1 - POLY_WIDTH, gate.x1, BAR.1));
    }
    for gate in &inverter.p.gates {
        cell.rect(Layer::Poly, Rect::new(gate.x0, BAR.0, gate.x1, gate.y0 + POLY_WIDTH));
    }

    // li wide over the cut, so that it needs no enclosure below, towards the nmos
    cell.rect(Layer::Li, cut.expand_xy(LI_LICON_ENCLOSURE_ONE, 0));
    cell.rect(Layer::Li, Rect::new(cut.x0, cut.y0, cut.x1, NAND_OUTPUT_TRACK + MCON / 2));
    mcon(cell, Point::new(at.x, NAND_OUTPUT_TRACK), Direction::Horizontal);
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let high = MCON / 2 + MET1_MCON_ENCLOSURE;
    let first = nand.p_contacts(true).next().unwrap().center().x;
    cell.rect(Layer::Met1, Rect::new(first - half, NAND_OUTPUT_TRACK - high, at.x + half, NAND_OUTPUT_TRACK + high));
}

/// Drains down and up to one li track between the strips, and met1 along it to the pin near the right edge.
fn inverter_output(cell: &mut Cell, inverter: &Inverter, width: Coord, net: &str) {
    let track = (GATE_CONTACT_Y - LICON / 2, GATE_CONTACT_Y + LICON / 2);
    for contact in inverter.n_drains() {
        cell.rect(Layer::Li, Rect::new(contact.x0, contact.y0 - LI_LICON_ENCLOSURE_ONE, contact.x1, track.1));
    }
    for contact in inverter.p_drains() {
        cell.rect(Layer::Li, Rect::new(contact.x0, track.0, contact.x1, contact.y1 + LI_LICON_ENCLOSURE_ONE));
    }
    let drains: Vec<&Rect> = inverter.n_drains().chain(inverter.p_drains()).collect();
    let left = drains.iter().map(|c| c.x0).min().unwrap();
    let right = drains.iter().map(|c| c.x1).max().unwrap();
    cell.rect(Layer::Li, Rect::new(left, track.0, right, track.1));

    // mcons at the drain columns that keep their spacing
    let mut columns: Vec<Coord> = drains.iter().map(|c| c.center().x).collect();
    columns.sort();
    let mut placed: Vec<Coord> = Vec::new();
    for x in columns {
        if placed.last().is_none_or(|&previous| x - previous >= MCON + MCON_SPACE) {
            mcon(cell, Point::new(x, GATE_CONTACT_Y), Direction::Horizontal);
            placed.push(x);
        }
    }

    let pin_x = width - EDGE_METAL - VIA1 / 2 - MET1_VIA1_ENCLOSURE_ONE;
    let half = MCON / 2 + MET1_MCON_ENCLOSURE_ONE;
    let high = MCON / 2 + MET1_MCON_ENCLOSURE;
    cell.rect(Layer::Met1, Rect::new(placed[0] - half, GATE_CONTACT_Y - high, pin_x, GATE_CONTACT_Y + high));
    via1(cell, Point::new(pin_x, GATE_CONTACT_Y), Direction::Horizontal);
    let pin = Rect::new(pin_x - MET2_WIDTH / 2, OUTPUT_PIN.0, pin_x + MET2_WIDTH / 2, OUTPUT_PIN.1);
    cell.rect(Layer::Met2, pin);
    cell.port(Layer::Met2, net, pin);
}

fn supplies(cell: &mut Cell, nand: &Nand, inverter: &Inverter, width: Coord) -> [Tap; 2] {
    row_cell::rails(cell, width, "VSS", "VDD");

    // sources down to VSS and up to VDD
    let nodes = nand.nodes();
    row_cell::drop_to_vss(cell, nodes[nodes.len() - 1].iter().chain(inverter.n.contacts.iter().step_by(2)));
    row_cell::rise_to_vdd(cell, nand.p_contacts(false).chain(inverter.p.contacts.iter().skip(1).step_by(2)));
    row_cell::left_taps(cell)
}

fn wells_and_implants(cell: &mut Cell, taps: &[Tap; 2], width: Coord) {
    cell.rect(Layer::Lvtn, Rect::new(0, 0, width, HEIGHT));
    cell.rect(Layer::Nwell, Rect::new(0, NWELL_Y, width, HEIGHT));

    // tap implants at the left edge, device implants right of them, all out to the edges
    let column = row_cell::tap_implants(cell, taps);
    cell.rect(Layer::Nsdm, Rect::new(column, 0, width, NWELL_Y));
    cell.rect(Layer::Psdm, Rect::new(column, NWELL_Y, width, HEIGHT));
}

#[cfg(test)]
pub(super) mod checks {
    use super::*;

    /// Every check of a drawn gate that holds at any size.
    pub(in crate::regfile) fn drawn_gate(gate: &AndGate) {
        let cell = gate.draw();
        let inputs: Vec<&str> = gate.inputs.iter().map(|input| input.net).collect();
        super::row_cell::assert_row_outline(&cell);
        pins_are_short_met2_lines(&cell, &inputs, gate.output);
        shapes_keep_off_the_side_edges(&cell);
        the_inverter_pmos_continues_past_the_shared_vdd_contact(gate);
        the_first_island_rises_to_an_output_pmos_contact(gate);
    }

    fn pins_are_short_met2_lines(cell: &Cell, inputs: &[impl AsRef<str>], output: impl AsRef<str>) {
        let width = cell.outline.unwrap().x1;
        let pin = |net: &str| cell.pins.iter().find(|pin| pin.net == net).unwrap_or_else(|| panic!("no pin {net}"));
        for net in inputs.iter().map(AsRef::as_ref).chain([output.as_ref()]) {
            let found = pin(net);
            let rect = found.rect;
            assert_eq!(found.layer, Layer::Met2);
            assert!(rect.height() >= 500 && rect.y0 >= EDGE_METAL && rect.y1 <= HEIGHT - EDGE_METAL);
        }
        for net in inputs {
            assert!(pin(net.as_ref()).rect.x1 < 1200);
        }
        assert!(pin(output.as_ref()).rect.x1 > width - 400);
    }

    fn shapes_keep_off_the_side_edges(cell: &Cell) {
        let width = cell.outline.unwrap().x1;
        let taps = TAP_X + 300;
        for shape in &cell.shapes {
            let r = shape.rect;
            match shape.layer {
                Layer::Diff | Layer::Poly => assert!(r.x0 >= EDGE_KEEPOUT && r.x1 <= width - EDGE_KEEPOUT),
                Layer::Li if r.x0 > taps => assert!(r.x1 <= width - EDGE_KEEPOUT, "li at {r:?}"),
                Layer::Met1 | Layer::Met2 if r.y0 >= row_cell::RAIL && r.y1 <= HEIGHT - row_cell::RAIL => {
                    assert!(r.x0 >= EDGE_METAL && r.x1 <= width - EDGE_METAL, "{:?} at {r:?}", shape.layer)
                }
                _ => {}
            }
        }
    }

    fn the_inverter_pmos_continues_past_the_shared_vdd_contact(gate: &AndGate) {
        let mut cell = Cell::new("t");
        let nand = gate.place_nand(&mut cell);
        let inverter = gate.place_inverter(&mut cell, &nand);
        let last = nand.p.contacts.len() - 1;
        assert!(!nand.is_output(last));
        assert_eq!(inverter.p.diff.x0, nand.p.contacts[last].x0 - LICON_DIFF_ENCLOSURE);
        assert!(inverter.p.gates[0].x0 > nand.p.contacts[last].x1);
    }

    fn the_first_island_rises_to_an_output_pmos_contact(gate: &AndGate) {
        let mut cell = Cell::new("t");
        let nand = gate.place_nand(&mut cell);
        let top = nand.p_contacts(true).next().unwrap();
        assert!(nand.nodes()[0].iter().any(|contact| contact.x0 == top.x0));
    }

    /// `island` is the expected count and height of each island's fingers.
    pub(in crate::regfile) fn wide_nmos_splits_into_islands_of_equal_fingers(
        gate: &AndGate,
        island: (Coord, Coord),
        p_gates: usize,
    ) {
        let mut cell = Cell::new("t");
        let nand = gate.place_nand(&mut cell);
        assert_eq!(fingers(MosKind::Nlvt, gate.gate_n.width, N_MOST), island);
        let (count, height) = island;
        assert!(nand.islands.iter().all(|each| each.gates.len() as Coord == count && each.diff.height() == height));
        assert_eq!(nand.p.gates.len(), p_gates);
        for pair in nand.bars.windows(2) {
            assert!(pair[1].x0 - pair[0].x1 >= POLY_SPACE);
        }
    }
}
