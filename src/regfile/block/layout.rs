use std::collections::BTreeMap;

use super::{BITS, Block, Side, WRITE_ENABLE, data_in, data_out};
use crate::generator::Generator;
use crate::geometry::{Coord, Orientation, Point, Rect, Transform};
use crate::layout::{Cell, Library, Pin};
use crate::primitives::guard_ring::GuardRing;
use crate::regfile::row_cell::RAIL;
use crate::regfile::{
    address_latch, bitcell, clock_buffer, data_flop, late_clock, precharge, predecoder, row_decoder, rwl_driver, sense,
    write_driver, wwl_driver,
};
use crate::tech::Layer;
use crate::tech::rules::*;

const H: Coord = bitcell::layout::HEIGHT;
const W: Coord = bitcell::layout::WIDTH;

// channel lines on met3, a via2 pad each side of the cut
const LINE: Coord = VIA2 + 2 * MET3_VIA2_ENCLOSURE;
const PITCH: Coord = 700;
const M2_PAD: Coord = VIA2 + 2 * MET2_VIA2_ENCLOSURE_ONE;
const M3_PAD: Coord = VIA3 + 2 * MET3_VIA3_ENCLOSURE_ONE;
const M4_LINE: Coord = 400;

// free space between the placed cells and the guard ring, and the ring itself
const CLEARANCE: Coord = 1000;
const RING_WIDTH: Coord = 600;
const RING_PITCH: Coord = 480;

// an odd depth ends on a VDD rail, and the write driver starts on VSS
const ODD_GAP: Coord = 700;

// bands of the stubs, in the y of an unmirrored row cell: (via centre, band)
const DECODER_A: Band = (1150, 1050, 1250);
const DECODER_B: Band = (515, 400, 630);
const GATE_OUT: Band = (1725, 1480, 1850);
const INPUT_A: Band = (1535, 1420, 1650);
const INPUT_B: Band = (515, 400, 630);
const INPUT_C: Band = (2200, 2100, 2300);
const LATCH_Q: Band = (1350, 1220, 1480);
const LATCH_QB: Band = (2285, 2170, 2400);
const SELECT: Band = (1250, 1100, 1400);
const MID_ROW: Coord = 1350;

// met4 supply lines across the block, in the late clock's row and on its lower edge
const VDD_LINE: Coord = -1420;
const VSS_LINE: Coord = -H;

// supply straps and clock trunks over the wordline drivers, as offsets from the driver's outer edge
const STRAP_VDD: Coord = 4500;
const STRAP_VSS: Coord = 6500;
const TRUNK_CKB: Coord = 3500;

// supply straps over the latch column
const LATCH_VDD: Coord = 9000;
const LATCH_VSS: Coord = 10000;

/// A placed leaf cell, for the tests.
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub name: String,
    pub cell: String,
    pub rect: Rect,
}

/// Where the tiler put everything, in the block's coordinates.
#[derive(Clone, Debug)]
pub struct Floorplan {
    pub outline: Rect,
    pub ring: Rect,
    pub placed: Vec<Placed>,
}

struct Leaf {
    size: Rect,
    pins: Vec<Pin>,
}

impl Leaf {
    fn pin(&self, net: &str) -> Rect {
        self.pins.iter().find(|p| p.net == net).unwrap_or_else(|| panic!("no pin {net}")).rect
    }
}

struct Leaves(BTreeMap<String, Leaf>);

impl Leaves {
    fn get(&self, name: &str) -> &Leaf {
        &self.0[name]
    }
}

fn add_leaf(library: &mut Library, leaves: &mut Leaves, cell: &dyn Generator) {
    let pins = cell.layout(library);
    let size = library.bbox(&cell.name()).expect("leaf outline");
    leaves.0.insert(cell.name(), Leaf { size, pins });
}

/// One port's half of the block, drawn as if for the read port on the left of the array; the write port's
/// half is the same drawing mirrored about the array's right edge.
#[derive(Clone, Copy)]
struct Frame {
    mirrored: bool,
    axis: Coord,
}

impl Frame {
    fn x(&self, x: Coord) -> Coord {
        if self.mirrored { self.axis - x } else { x }
    }

    fn rect(&self, r: Rect) -> Rect {
        Rect::new(self.x(r.x0), r.y0, self.x(r.x1), r.y1)
    }

    /// A row cell with its unmirrored left edge at `x`, in row `row` (odd rows mirrored about x).
    fn row(&self, x: Coord, row: i64) -> Transform {
        let flip = row.rem_euclid(2) == 1;
        let y = if flip { (row + 1) * H } else { row * H };
        match (self.mirrored, flip) {
            (false, false) => Transform::new(Orientation::R0, x, y),
            (false, true) => Transform::new(Orientation::MX, x, y),
            (true, false) => Transform::new(Orientation::MY, self.axis - x, y),
            (true, true) => Transform::new(Orientation::R180, self.axis - x, y),
        }
    }
}

/// y of a band of an unmirrored row cell, in row `row`.
fn band_y(row: i64, band: Band) -> Band {
    let base = row * H;
    if row.rem_euclid(2) == 1 {
        (base + H - band.0, base + H - band.2, base + H - band.1)
    } else {
        (base + band.0, base + band.1, base + band.2)
    }
}

/// Cut centres on a 10 nm grid, so that a cut of odd half width still lands on the 5 nm grid.
fn snap(p: Point) -> Point {
    Point::new(p.x.div_euclid(10) * 10, p.y.div_euclid(10) * 10)
}

struct Drawing {
    cell: Cell,
    placed: Vec<Placed>,
}

impl Drawing {
    fn place(&mut self, leaves: &Leaves, cell: &str, name: &str, transform: Transform) -> Transform {
        let rect = transform.apply_rect(&leaves.get(cell).size);
        self.cell.place(cell, name, transform);
        self.placed.push(Placed { name: name.to_string(), cell: cell.to_string(), rect });
        transform
    }

    /// A square cut with a pad on the layer below (wider along x) and a square pad on the layer above.
    fn via(&mut self, at: Point, cut: (Layer, Coord), lower: (Layer, Coord, Coord), upper: (Layer, Coord)) {
        let rect = Rect::from_center(snap(at), cut.1, cut.1);
        self.cell.rect(cut.0, rect);
        self.cell.rect(lower.0, rect.expand_xy(lower.1, lower.2));
        self.cell.rect(upper.0, rect.expand(upper.1));
    }

    fn via1(&mut self, at: Point) {
        let met1 = (Layer::Met1, MET1_VIA1_ENCLOSURE_ONE, MET1_VIA1_ENCLOSURE);
        self.via(at, (Layer::Via1, VIA1), met1, (Layer::Met2, MET2_VIA1_ENCLOSURE_ONE));
    }

    fn via2(&mut self, at: Point) {
        let met2 = (Layer::Met2, MET2_VIA2_ENCLOSURE_ONE, MET2_VIA2_ENCLOSURE_ONE);
        self.via(at, (Layer::Via2, VIA2), met2, (Layer::Met3, MET3_VIA2_ENCLOSURE));
    }

    fn via3(&mut self, at: Point) {
        let met3 = (Layer::Met3, MET3_VIA3_ENCLOSURE_ONE, MET3_VIA3_ENCLOSURE_ONE);
        self.via(at, (Layer::Via3, VIA3), met3, (Layer::Met4, MET4_VIA3_ENCLOSURE));
    }

    /// met3 to met2 with a pad big enough for met3's least area
    fn via2_pad(&mut self, at: Point) {
        let at = snap(at);
        self.via2(at);
        self.cell.rect(Layer::Met3, Rect::from_center(at, 500, 500));
    }

    /// met4 down to met2
    fn via23(&mut self, at: Point) {
        let at = snap(at);
        self.via2(at);
        self.via3(at);
        self.cell.rect(Layer::Met3, Rect::from_center(at, 500, 500));
    }

    fn met(&mut self, layer: Layer, rect: Rect) {
        self.cell.rect(layer, rect);
    }

    fn vline(&mut self, layer: Layer, x: Coord, width: Coord, y0: Coord, y1: Coord) {
        let x = snap(Point::new(x, 0)).x;
        self.met(layer, Rect::new(x - width / 2, y0.min(y1), x + width / 2, y0.max(y1)));
    }

    fn hline(&mut self, layer: Layer, y: Coord, width: Coord, x0: Coord, x1: Coord) {
        let y = snap(Point::new(0, y)).y;
        self.met(layer, Rect::new(x0.min(x1), y - width / 2, x0.max(x1), y + width / 2));
    }

    /// A met2 stub in `band` from the strip at `x_strip` (its far edge) to the channel line at `x_line`,
    /// with the via up to the line.
    fn stub(&mut self, x_strip: (Coord, Coord), x_line: Coord, band: Band) {
        let x_line = snap(Point::new(x_line, 0)).x;
        let x0 = x_strip.0.min(x_strip.1).min(x_line - M2_PAD / 2);
        let x1 = x_strip.0.max(x_strip.1).max(x_line + M2_PAD / 2);
        self.met(Layer::Met2, Rect::new(x0, band.1, x1, band.2));
        self.via2(Point::new(x_line, band.0));
    }
}

type Band = (Coord, Coord, Coord);

/// A predecoder or upper-line gate in the predecoder column.
struct Gate {
    row: i64,
    cell: &'static str,
    name: String,
    inputs: Vec<(String, &'static str, Band)>,
    output: String,
    pin: &'static str,
}

/// Vertical met3 lines of one channel, each with the y span that its vias need.
struct Channel {
    lines: Vec<(String, Coord)>,
    spans: BTreeMap<String, (Coord, Coord)>,
}

impl Channel {
    fn new(nets: &[String], frame: &Frame, left: Coord) -> Channel {
        let lines =
            nets.iter().enumerate().map(|(i, net)| (net.clone(), frame.x(left + 500 + PITCH * i as Coord))).collect();
        Channel { lines, spans: BTreeMap::new() }
    }

    fn width(count: usize) -> Coord {
        PITCH * count as Coord + 300
    }

    fn x(&self, net: &str) -> Option<Coord> {
        self.lines.iter().find(|(n, _)| n == net).map(|(_, x)| *x)
    }

    fn reach(&mut self, net: &str, y: Coord) {
        let span = self.spans.entry(net.to_string()).or_insert((y, y));
        span.0 = span.0.min(y);
        span.1 = span.1.max(y);
    }

    fn draw(&self, drawing: &mut Drawing) {
        for (net, x) in &self.lines {
            let (y0, y1) = self.spans.get(net).copied().unwrap_or_else(|| panic!("channel line {net} reaches nothing"));
            drawing.vline(Layer::Met3, *x, LINE, y0 - M3_PAD / 2, y1 + M3_PAD / 2);
        }
    }
}

/// Sizes along x of one port's half, from the array's edge outwards (negative x before mirroring).
struct HalfPlan {
    driver: String,
    driver_width: Coord,
    decoder_left: Coord,
    channel_left: Coord,
    predecoder_left: Coord,
    inputs_left: Coord,
    latch_left: Coord,
    main_nets: Vec<String>,
    input_nets: Vec<String>,
    latches: Vec<(String, String, String, String)>,
}

fn half_plan(block: &Block, leaves: &Leaves, side: Side) -> HalfPlan {
    let bits = block.address_bits();
    let driver = match side {
        Side::Read => rwl_driver::NAME,
        Side::Write => wwl_driver::NAME,
    };
    let driver_width = leaves.get(driver).size.width();
    let decoder_left = -driver_width - leaves.get(row_decoder::NAME).size.width();

    let mut main_nets: Vec<String> = (0..4).map(|line| side.low_line(line)).collect();
    let high: Vec<String> = (0..block.high_lines()).map(|line| side.high_line(block, line)).collect();
    for net in high {
        if !main_nets.contains(&net) {
            main_nets.push(net);
        }
    }
    let channel_left = decoder_left - Channel::width(main_nets.len());
    let predecoder_left = channel_left - leaves.get(predecoder::NAME).size.width();

    let mut input_nets =
        vec![side.address(1, true), side.address(1, false), side.address(0, true), side.address(0, false)];
    input_nets.push(side.predecoder_enable().to_string());
    if bits == 4 {
        for bit in [3, 2] {
            input_nets.push(side.address(bit, true));
            input_nets.push(side.address(bit, false));
        }
    }
    let inputs_left = predecoder_left - Channel::width(input_nets.len());
    let latch_left = inputs_left - leaves.get(address_latch::NAME).size.width();

    // (instance, D pin, Q, QB), top row first
    let prefix = side.instance_prefix();
    let mut latches = Vec::new();
    if side == Side::Write {
        latches.push(("we_latch".to_string(), "WE".to_string(), WRITE_ENABLE.to_string(), "WE_QB".to_string()));
    }
    for bit in 0..bits {
        latches.push((
            format!("{prefix}latch{bit}"),
            side.address_pin(bit),
            side.address(bit, true),
            side.address(bit, false),
        ));
    }
    HalfPlan {
        driver: driver.to_string(),
        driver_width,
        decoder_left,
        channel_left,
        predecoder_left,
        inputs_left,
        latch_left,
        main_nets,
        input_nets,
        latches,
    }
}

/// Rows taken below the array by the latch columns, and the row of the clock buffer and clock links under them.
fn link_row(block: &Block) -> i64 {
    -((block.address_bits() as i64 + 3).max(5))
}

/// What one half hands back to the block: the x of its clock strips and straps, and the edge pins it needs.
struct HalfEnds {
    ck_strip: Coord,
    latch_ck: Coord,
    latch_ckb: Coord,
    latch_bottom: Coord,
    strap_vdd: Coord,
    strap_vss: Coord,
    latch_vdd: Coord,
    latch_vss: Coord,
    latch_rows: Vec<i64>,
    edge_inputs: Vec<(String, Coord, Coord)>,
    clock_pads: Option<(Point, Point, Point)>,
}

fn draw_half(drawing: &mut Drawing, leaves: &Leaves, block: &Block, side: Side, frame: Frame) -> HalfEnds {
    let plan = half_plan(block, leaves, side);
    let words = block.words() as i64;
    let bits = block.address_bits();
    let prefix = side.instance_prefix();
    let decoder = leaves.get(row_decoder::NAME);
    let driver = leaves.get(&plan.driver);

    // rows: decoder and driver
    let mut main = Channel::new(&plan.main_nets, &frame, plan.channel_left);
    for row in 0..words {
        let t_driver = frame.row(-plan.driver_width, row);
        drawing.place(leaves, &plan.driver, &format!("{prefix}wl{row}"), t_driver);
        let t_decoder = frame.row(plan.decoder_left, row);
        drawing.place(leaves, row_decoder::NAME, &format!("{prefix}dec{row}"), t_decoder);

        let select = t_decoder.apply_rect(&decoder.pin("SEL"));
        let input = t_driver.apply_rect(&driver.pin("SEL"));
        let (_, b0, b1) = band_y(row, SELECT);
        drawing.met(Layer::Met2, Rect::new(select.x0.min(input.x0), b0, select.x1.max(input.x1), b1));

        let a = t_decoder.apply_rect(&decoder.pin("A"));
        let b = t_decoder.apply_rect(&decoder.pin("B"));
        let low = side.low_line(row as usize % 4);
        let high = side.high_line(block, row as usize / 4);
        for (net, strip, band) in [(low, a, DECODER_A), (high, b, DECODER_B)] {
            let x = main.x(&net).expect("main channel line");
            let band = band_y(row, band);
            drawing.stub((strip.x0, strip.x1), x, band);
            main.reach(&net, band.0);
        }
    }

    // predecoders, and for 4 address bits the upper lines' gates above them
    let mut inputs = Channel::new(&plan.input_nets, &frame, plan.inputs_left);
    let third = side.predecoder_enable().to_string();
    let mut gates = Vec::new();
    for line in 0..4 {
        let inputs = vec![
            (side.address(1, line & 2 != 0), "A", INPUT_A),
            (side.address(0, line & 1 != 0), "B", INPUT_B),
            (third.clone(), "C", INPUT_C),
        ];
        let name = format!("{prefix}pre{line}");
        gates.push(Gate {
            row: line as i64,
            cell: predecoder::NAME,
            name,
            inputs,
            output: side.low_line(line),
            pin: "Y",
        });
    }
    if bits == 4 {
        for line in 0..block.high_lines() {
            let inputs =
                vec![(side.address(3, line & 2 != 0), "A", INPUT_A), (side.address(2, line & 1 != 0), "B", INPUT_B)];
            let name = format!("{prefix}high{line}");
            let output = side.high_line(block, line);
            gates.push(Gate { row: 4 + line as i64, cell: row_decoder::NAME, name, inputs, output, pin: "SEL" });
        }
    }
    for gate in gates {
        let Gate { row, cell, name, inputs: nets, output: out, pin: out_pin } = gate;
        let leaf = leaves.get(cell);
        let t = drawing.place(leaves, cell, &name, frame.row(plan.predecoder_left, row));
        for (net, pin, band) in nets {
            let strip = t.apply_rect(&leaf.pin(pin));
            let x = inputs.x(&net).expect("input channel line");
            let band = band_y(row, band);
            drawing.stub((strip.x0, strip.x1), x, band);
            inputs.reach(&net, band.0);
        }
        let strip = t.apply_rect(&leaf.pin(out_pin));
        let x = main.x(&out).expect("main channel line");
        let band = band_y(row, GATE_OUT);
        drawing.stub((strip.x0, strip.x1), x, band);
        main.reach(&out, band.0);

        // rails across the main channel to the row decoder
        let right = plan.predecoder_left + leaf.size.width();
        for (y0, y1) in [(row * H, row * H + RAIL), ((row + 1) * H - RAIL, (row + 1) * H)] {
            drawing.met(Layer::Met1, frame.rect(Rect::new(right, y0, plan.decoder_left, y1)));
        }
    }

    // latch column under the array's rows: the late clock, the latches, and on the read side the clock buffer
    let latch = leaves.get(address_latch::NAME);
    let t_late = drawing.place(leaves, late_clock::NAME, &format!("{prefix}late"), frame.row(plan.latch_left, -1));
    drawing.met(Layer::Met2, t_late.apply_rect(&latch.pin("CK")));
    let ck_strip = t_late.apply_rect(&latch.pin("CK"));
    let ckb_strip = t_late.apply_rect(&latch.pin("CKB"));

    let mut edge_inputs = Vec::new();
    let mut latch_rows = vec![-1];
    for (index, (name, pin, q, qb)) in plan.latches.iter().enumerate() {
        let row = -2 - index as i64;
        latch_rows.push(row);
        let t = drawing.place(leaves, address_latch::NAME, name, frame.row(plan.latch_left, row));

        let qb_pin = latch.pin("QB");
        drawing.met(Layer::Met2, t.apply_rect(&Rect::new(qb_pin.x0, qb_pin.y1, qb_pin.x1, LATCH_QB.2)));
        for (net, strip_pin, band) in [(q, "Q", LATCH_Q), (qb, "QB", LATCH_QB)] {
            let strip = t.apply_rect(&latch.pin(strip_pin));
            let band = band_y(row, band);
            if let Some(x) = inputs.x(net) {
                drawing.stub((strip.x0, strip.x1), x, band);
                inputs.reach(net, band.0);
            } else if let Some(x) = main.x(net) {
                drawing.stub((strip.x0, strip.x1), x, band);
                main.reach(net, band.0);
            }
        }

        let d = t.apply_rect(&latch.pin("D"));
        let y = band_y(row, (MID_ROW, 0, 0)).0;
        let x = (d.x0 + d.x1) / 2;
        drawing.via2_pad(Point::new(x, y));
        edge_inputs.push((pin.clone(), x, y));
    }
    let latch_bottom = latch_rows.iter().min().unwrap() * H;

    let link = link_row(block);
    let mut clock_pads = None;
    if side == Side::Read {
        let buffer = leaves.get(clock_buffer::NAME);
        let t = drawing.place(leaves, clock_buffer::NAME, "clock", frame.row(plan.latch_left, link));
        latch_rows.push(link);
        let y = band_y(link, (MID_ROW, 1220, 1480));
        let clk = t.apply_rect(&buffer.pin("CLK"));
        let ck = t.apply_rect(&buffer.pin("CK"));
        let ckb = t.apply_rect(&buffer.pin("CKB"));
        drawing.met(Layer::Met2, Rect::new(ck_strip.x0.min(ck.x0), y.1, ck_strip.x1.max(ck.x1), y.2));
        drawing.met(Layer::Met2, Rect::new(ckb_strip.x0.min(ckb.x0), y.1, ckb_strip.x1.max(ckb.x1), y.2));
        drawing.met(Layer::Met2, Rect::new(ck_strip.x0, y.1, ck_strip.x1, latch_bottom));
        drawing.met(Layer::Met2, Rect::new(ckb_strip.x0, y.1, ckb_strip.x1, latch_bottom));
        clock_pads = Some((
            Point::new((clk.x0 + clk.x1) / 2, y.0),
            Point::new((ck.x0 + ck.x1) / 2, y.0),
            Point::new((ckb.x0 + ckb.x1) / 2, y.0),
        ));
    }

    // VDD lines of the channels go down to the met4 VDD line
    for channel in [&mut main, &mut inputs] {
        if let Some(x) = channel.x("VDD") {
            channel.reach("VDD", VDD_LINE);
            drawing.via3(Point::new(x, VDD_LINE));
        }
    }
    main.draw(drawing);
    inputs.draw(drawing);

    let driver_ck = frame.row(-plan.driver_width, 0).apply_rect(&driver.pin("CK"));
    HalfEnds {
        ck_strip: (driver_ck.x0 + driver_ck.x1) / 2,
        latch_ck: (ck_strip.x0 + ck_strip.x1) / 2,
        latch_ckb: (ckb_strip.x0 + ckb_strip.x1) / 2,
        latch_bottom,
        strap_vdd: frame.x(-plan.driver_width + STRAP_VDD),
        strap_vss: frame.x(-plan.driver_width + STRAP_VSS),
        latch_vdd: frame.x(plan.latch_left + LATCH_VDD),
        latch_vss: frame.x(plan.latch_left + LATCH_VSS),
        latch_rows,
        edge_inputs,
        clock_pads,
    }
}

pub fn draw(block: &Block, library: &mut Library) -> Vec<Pin> {
    let (cell, _) = build(block, library);
    library.add(cell)
}

/// The block's cell and its floorplan; the leaf cells are added to `library`.
pub fn build(block: &Block, library: &mut Library) -> (Cell, Floorplan) {
    let mut leaves = Leaves(BTreeMap::new());
    for generator in &super::leaves() {
        add_leaf(library, &mut leaves, generator.as_ref());
    }

    let mut drawing = Drawing { cell: Cell::new(block.name()), placed: Vec::new() };
    let words = block.words() as i64;
    let right = W * BITS as Coord;

    // array, rows mirrored about their long edge and columns about their short edge
    for row in 0..words {
        for bit in 0..BITS {
            let t = crate::regfile::array::placement(row as usize, bit);
            drawing.place(&leaves, bitcell::NAME, &format!("bit_{row}_{bit}"), t);
        }
    }

    // columns: precharge and sense below, write driver and flop above
    let pre_h = leaves.get(precharge::NAME).size.height();
    let sense_h = leaves.get(sense::NAME).size.height();
    let write_h = leaves.get(write_driver::NAME).size.height();
    let flop_h = leaves.get(data_flop::NAME).size.height();
    let top_base = words * H + if words % 2 == 1 { ODD_GAP } else { 0 };
    let column = |bit: usize, y: Coord| {
        let x = bit as Coord * W;
        if bit % 2 == 1 { Transform::new(Orientation::MY, x + W, y) } else { Transform::new(Orientation::R0, x, y) }
    };
    let sense_bottom = -pre_h - sense_h;
    for bit in 0..BITS {
        drawing.place(&leaves, precharge::NAME, &format!("precharge{bit}"), column(bit, -pre_h));
        drawing.place(&leaves, sense::NAME, &format!("sense{bit}"), column(bit, sense_bottom));
        drawing.place(&leaves, write_driver::NAME, &format!("write{bit}"), column(bit, top_base));
        drawing.place(&leaves, data_flop::NAME, &format!("flop{bit}"), column(bit, top_base + write_h));
        if words % 2 == 1 {
            let driver = leaves.get(write_driver::NAME);
            for net in ["WBL", "WBLB"] {
                let r = column(bit, top_base).apply_rect(&driver.pin(net));
                drawing.met(Layer::Met2, Rect::new(r.x0, words * H, r.x1, top_base));
            }
        }
    }
    let top = top_base + write_h + flop_h;

    let read = draw_half(&mut drawing, &leaves, block, Side::Read, Frame { mirrored: false, axis: 0 });
    let write = draw_half(&mut drawing, &leaves, block, Side::Write, Frame { mirrored: true, axis: right });

    // lines of the column cells carried out to the strips, straps and trunks beside the array
    let y_of = |cell: &str, net: &str, base: Coord| {
        let r = leaves.get(cell).pin(net);
        (base + r.y0, base + r.y1)
    };
    let precharge_ck = y_of(precharge::NAME, "CK", -pre_h);
    let sense_ck = y_of(sense::NAME, "CK", sense_bottom);
    let sense_ckb = y_of(sense::NAME, "CKB", sense_bottom);
    let flop_base = top_base + write_h;
    let flop_ck = y_of(data_flop::NAME, "CK", flop_base);
    let flop_ckb = y_of(data_flop::NAME, "CKB", flop_base);
    let ckb_trunk = -leaves.get(rwl_driver::NAME).size.width() + TRUNK_CKB;
    let ck_trunk = read.ck_strip;
    let mid = |span: (Coord, Coord)| (span.0 + span.1) / 2;

    for span in [precharge_ck, sense_ck] {
        drawing.met(Layer::Met1, Rect::new(read.ck_strip - 200, span.0, write.ck_strip + 200, span.1));
        drawing.via1(Point::new(read.ck_strip, mid(span)));
        drawing.via1(Point::new(write.ck_strip, mid(span)));
    }
    drawing.met(Layer::Met1, Rect::new(ckb_trunk - 250, sense_ckb.0, 0, sense_ckb.1));
    drawing.via1(Point::new(ckb_trunk, mid(sense_ckb)));
    drawing.via2_pad(Point::new(ckb_trunk, mid(sense_ckb)));
    drawing.met(Layer::Met1, Rect::new(ck_trunk - 250, flop_ck.0, 0, flop_ck.1));
    drawing.via1(Point::new(ck_trunk, mid(flop_ck)));
    drawing.via2_pad(Point::new(ck_trunk, mid(flop_ck)));
    drawing.met(Layer::Met1, Rect::new(ckb_trunk - 250, flop_ckb.0, 0, flop_ckb.1));
    drawing.via1(Point::new(ckb_trunk, mid(flop_ckb)));
    drawing.via2_pad(Point::new(ckb_trunk, mid(flop_ckb)));

    // clock links under everything, from the clock buffer to both halves
    let link = link_row(block);
    let (clk_pad, ck_pad, ckb_pad) = read.clock_pads.expect("the read half holds the clock buffer");
    let ck_link = ck_pad.y;
    let ckb_link = band_y(link, (500, 0, 0)).0;
    for x in [read.ck_strip, write.ck_strip] {
        drawing.met(Layer::Met2, Rect::new(x - 70, ck_link, x + 70, 0));
        drawing.via23(Point::new(x, ck_link));
    }
    drawing.via23(ck_pad);
    drawing.via2_pad(ckb_pad);
    drawing.vline(Layer::Met3, ckb_pad.x, LINE, ckb_pad.y, ckb_link);
    drawing.via3(Point::new(ckb_pad.x, ckb_link));
    for (x, y) in [(write.latch_ck, ck_link), (write.latch_ckb, ckb_link)] {
        drawing.met(Layer::Met2, Rect::new(x - 70, y, x + 70, write.latch_bottom));
        drawing.via23(Point::new(x, y));
    }
    let link_end = write.latch_ck.max(write.latch_ckb);
    drawing.hline(Layer::Met4, ck_link, LINE, ck_pad.x - 200, link_end + 200);
    drawing.hline(Layer::Met4, ckb_link, LINE, ckb_pad.x - 200, link_end + 200);
    drawing.vline(Layer::Met3, ck_trunk, LINE, ck_link - 250, mid(flop_ck) + 250);
    drawing.vline(Layer::Met3, ckb_trunk, LINE, ckb_link - 250, mid(flop_ckb) + 250);
    drawing.via3(Point::new(ckb_trunk, ckb_link));

    // supplies: met1 rails, met3 straps beside the array and over the latch columns, met4 lines joining them
    let mut rails: Vec<(&str, Coord, Coord)> = Vec::new();
    for boundary in 0..=words {
        let net = if boundary % 2 == 0 { "VSS" } else { "VDD" };
        let y = boundary * H;
        let y0 = y - RAIL;
        let y1 = if boundary == words { y } else { y + RAIL };
        rails.push((net, y0, y1));
    }
    let pre_vdd = y_of(precharge::NAME, "VDD", -pre_h);
    let sense_vdd = y_of(sense::NAME, "VDD", sense_bottom);
    let sense_vss = y_of(sense::NAME, "VSS", sense_bottom);
    let write_vss = y_of(write_driver::NAME, "VSS", top_base);
    let write_vdd = y_of(write_driver::NAME, "VDD", top_base);
    let flop_vdd = y_of(data_flop::NAME, "VDD", flop_base);
    let flop_vss = y_of(data_flop::NAME, "VSS", flop_base);
    let mut column_rails = vec![
        ("VSS", -RAIL, 0),
        ("VDD", sense_vdd.0, pre_vdd.1),
        ("VSS", sense_vss.0, sense_vss.1),
        ("VDD", write_vdd.0, flop_vdd.1),
        ("VSS", flop_vss.0, flop_vss.1),
    ];
    if words % 2 == 1 {
        column_rails.push(("VSS", write_vss.0, write_vss.1));
    }
    for &(_, y0, y1) in &column_rails {
        drawing.met(Layer::Met1, Rect::new(read.strap_vdd.min(read.strap_vss) - 300, y0, 0, y1));
        drawing.met(Layer::Met1, Rect::new(right, y0, write.strap_vdd.max(write.strap_vss) + 300, y1));
    }
    rails.extend(column_rails.into_iter().skip(1));

    for half in [&read, &write] {
        for (net, x) in [("VDD", half.strap_vdd), ("VSS", half.strap_vss)] {
            drawing.vline(Layer::Met3, x, LINE, sense_bottom.min(VSS_LINE - 400), top);
            for &(rail_net, y0, y1) in &rails {
                if rail_net == net {
                    let y = (y0 + y1) / 2;
                    drawing.via1(Point::new(x, y));
                    drawing.via2(Point::new(x, y));
                }
            }
            drawing.via3(Point::new(x, if net == "VDD" { VDD_LINE } else { VSS_LINE }));
        }

        // rails of the latch column at every row edge that a placed row has
        let lowest = *half.latch_rows.iter().min().unwrap();
        for (net, x) in [("VDD", half.latch_vdd), ("VSS", half.latch_vss)] {
            drawing.vline(Layer::Met3, x, LINE, lowest * H, 0);
            for edge in lowest..=0 {
                let rail_net = if edge.rem_euclid(2) == 0 { "VSS" } else { "VDD" };
                let above = half.latch_rows.contains(&edge);
                let below = half.latch_rows.contains(&(edge - 1));
                if rail_net != net || !(above || below) {
                    continue;
                }
                let y = match (above, below) {
                    (true, true) => edge * H,
                    (true, false) => edge * H + 150,
                    _ => edge * H - 150,
                };
                drawing.via1(Point::new(x, y));
                drawing.via2(Point::new(x, y));
            }
            drawing.via3(Point::new(x, if net == "VDD" { VDD_LINE } else { VSS_LINE }));
        }
    }

    // the core's extent, the ring around it, and the pins out to the edge
    let mut core = drawing.placed.iter().map(|p| p.rect).reduce(|a, b| a.union(&b)).expect("placed cells");
    core = core.union(&Rect::new(core.x0, link * H, core.x1, top));
    let ring = GuardRing::new(RING_WIDTH, RING_PITCH).expect("ring sizes");
    let inside = core.expand(CLEARANCE);
    let outline = ring.outer(inside);
    ring.draw_ring(&mut drawing.cell, inside);

    // supply lines across the block, VSS tied to the ring on both sides, and the supply pins on the left
    for (net, y) in [("VDD", VDD_LINE), ("VSS", VSS_LINE)] {
        drawing.hline(Layer::Met4, y, M4_LINE, outline.x0 + RING_WIDTH / 2 - 300, outline.x1 - RING_WIDTH / 2 + 300);
        if net == "VSS" {
            for x in [outline.x0 + RING_WIDTH / 2, outline.x1 - RING_WIDTH / 2] {
                drawing.via23(Point::new(x, y));
                drawing.via1(Point::new(x, y));
            }
            edge_pin(&mut drawing, net, Rect::new(outline.x0, y - 185, outline.x0 + RING_WIDTH / 2 + 185, y + 185));
        } else {
            let x = inside.x0 + 400;
            drawing.via23(Point::new(x, y));
            edge_pin(&mut drawing, net, Rect::new(outline.x0, y - 185, x + 185, y + 185));
        }
    }

    // inputs: CLK on met2 from the clock buffer, the latches' D on met3 to the edge
    let (_, band0, band1) = band_y(link, (MID_ROW, 1220, 1480));
    drawing.met(Layer::Met2, Rect::new(inside.x0, band0, clk_pad.x + 70, band1));
    edge_pin(&mut drawing, "CLK", Rect::new(outline.x0, band0, inside.x0, band1));
    for (half, edge, inner) in [(&read, outline.x0, inside.x0 + 400), (&write, outline.x1, inside.x1 - 400)] {
        for (pin, x, y) in &half.edge_inputs {
            drawing.hline(Layer::Met3, *y, LINE, *x, inner);
            drawing.via2_pad(Point::new(inner, *y));
            let rect = Rect::new(edge.min(inner), y - 185, edge.max(inner), y + 185);
            edge_pin(&mut drawing, pin, rect);
        }
    }

    // data pins at the top and bottom edges
    let flop = leaves.get(data_flop::NAME);
    let sense_leaf = leaves.get(sense::NAME);
    for bit in 0..BITS {
        let d = column(bit, flop_base).apply_rect(&flop.pin("D"));
        edge_pin(&mut drawing, &data_in(bit), Rect::new(d.x0, top, d.x1, outline.y1));
        let q = column(bit, sense_bottom).apply_rect(&sense_leaf.pin("RDATA"));
        edge_pin(&mut drawing, &data_out(bit), Rect::new(q.x0, outline.y0, q.x1, sense_bottom));
    }

    // the block's own origin at its lower left corner
    let (dx, dy) = (-outline.x0, -outline.y0);
    let mut cell = drawing.cell;
    shift(&mut cell, dx, dy);
    cell.outline = Some(outline.translate(dx, dy));
    let placed = drawing.placed.into_iter().map(|p| Placed { rect: p.rect.translate(dx, dy), ..p }).collect();
    let plan = Floorplan { outline: outline.translate(dx, dy), ring: inside.translate(dx, dy), placed };
    let ports = block.ports();
    cell.pins.sort_by_key(|p| ports.iter().position(|n| *n == p.net).unwrap_or(usize::MAX));
    (cell, plan)
}

fn edge_pin(drawing: &mut Drawing, net: &str, rect: Rect) {
    drawing.met(Layer::Met2, rect);
    drawing.cell.port(Layer::Met2, net, rect);
}

fn shift(cell: &mut Cell, dx: Coord, dy: Coord) {
    for shape in &mut cell.shapes {
        shape.rect = shape.rect.translate(dx, dy);
    }
    for label in &mut cell.labels {
        label.at = Point::new(label.at.x + dx, label.at.y + dy);
    }
    for inst in &mut cell.instances {
        inst.transform.offset = Point::new(inst.transform.offset.x + dx, inst.transform.offset.y + dy);
    }
    for pin in &mut cell.pins {
        pin.rect = pin.rect.translate(dx, dy);
    }
}
