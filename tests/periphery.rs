use doorport_tiler::generator::Generator;
use doorport_tiler::geometry::Rect;
use doorport_tiler::layout::{Cell, Library, Pin};
use doorport_tiler::regfile::bitcell::Bitcell;
use doorport_tiler::regfile::clock_buffer::ClockBuffer;
use doorport_tiler::regfile::precharge::Precharge;
use doorport_tiler::regfile::rwl_driver::RwlDriver;
use doorport_tiler::regfile::sense::Sense;
use doorport_tiler::tech::Layer;
use doorport_tiler::tech::rules::MET2_SPACE;

const RAIL: i64 = 295;

fn drawn(generator: &dyn Generator) -> (Cell, Vec<Pin>) {
    let mut library = Library::new("periphery");
    let pins = generator.layout(&mut library);
    (library.cell(&generator.name()).unwrap().clone(), pins)
}

fn pin(pins: &[Pin], net: &str) -> Pin {
    let found: Vec<&Pin> = pins.iter().filter(|p| p.net == net).collect();
    assert_eq!(found.len(), 1, "{net} pins: {found:?}");
    found[0].clone()
}

fn outline(cell: &Cell) -> Rect {
    let outline = cell.outline.unwrap_or_else(|| panic!("{} has no outline", cell.name));
    assert_eq!((outline.x0, outline.y0), (0, 0), "{}", cell.name);
    outline
}

fn assert_rail(cell: &Cell, pins: &[Pin], net: &str, at_top: bool) {
    let outline = outline(cell);
    let rail = pin(pins, net);
    assert_eq!(rail.layer, Layer::Met1, "{} {net}", cell.name);
    assert_eq!((rail.rect.x0, rail.rect.x1), (0, outline.x1), "{} {net} {:?}", cell.name, rail.rect);
    let expected = if at_top { (outline.y1 - RAIL, outline.y1) } else { (0, RAIL) };
    assert_eq!((rail.rect.y0, rail.rect.y1), expected, "{} {net}", cell.name);
}

fn bitcell_pin(net: &str) -> Pin {
    let (_, pins) = drawn(&Bitcell::default());
    pin(&pins, net)
}

fn read_path() -> Vec<Box<dyn Generator>> {
    vec![
        Box::new(ClockBuffer::default()),
        Box::new(RwlDriver::default()),
        Box::new(Precharge::default()),
        Box::new(Sense::default()),
    ]
}

#[test]
fn every_cell_stays_inside_its_outline() {
    for generator in read_path() {
        let name = generator.name();
        let mut library = Library::new("periphery");
        generator.layout(&mut library);
        let cell = library.cell(&name).unwrap();
        let outline = outline(cell);
        let boundaries: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Boundary).map(|s| s.rect).collect();
        assert_eq!(boundaries, [outline], "{name}");
        for shape in library.flatten(&name) {
            assert!(outline.contains(&shape.rect), "{name}: {shape:?} is outside {outline:?}");
        }
    }
}

#[test]
fn row_cells_take_the_row_pitch_and_its_rails() {
    let row = bitcell_pin("VDD").rect.y1;
    for generator in [Box::new(ClockBuffer::default()) as Box<dyn Generator>, Box::new(RwlDriver::default())] {
        let (cell, pins) = drawn(generator.as_ref());
        assert_eq!(outline(&cell).y1, row, "{}", cell.name);
        assert_rail(&cell, &pins, "VSS", false);
        assert_rail(&cell, &pins, "VDD", true);
    }
}

#[test]
fn rwl_meets_the_bitcell_track_at_the_right_edge() {
    let (cell, pins) = drawn(&RwlDriver::default());
    let track = bitcell_pin("RWL").rect;
    let rwl = pin(&pins, "RWL");
    assert_eq!(rwl.layer, Layer::Met1);
    assert_eq!((rwl.rect.y0, rwl.rect.y1), (track.y0, track.y1));
    assert_eq!(rwl.rect.x1, outline(&cell).x1);

    // CK runs through a column of drivers by abutment
    let ck = pin(&pins, "CK");
    assert_eq!(ck.layer, Layer::Met2);
    assert_eq!((ck.rect.y0, ck.rect.y1), (0, outline(&cell).y1));
}

#[test]
fn column_cells_take_the_column_pitch() {
    let column = bitcell_pin("VDD").rect.x1;
    for generator in [Box::new(Precharge::default()) as Box<dyn Generator>, Box::new(Sense::default())] {
        let (cell, _) = drawn(generator.as_ref());
        assert_eq!(outline(&cell).x1, column, "{}", cell.name);
    }
}

#[test]
fn column_cells_stack_under_the_array() {
    let rbl = bitcell_pin("RBL").rect;
    let (precharge, precharge_pins) = drawn(&Precharge::default());
    let (sense, sense_pins) = drawn(&Sense::default());
    let precharge_top = outline(&precharge).y1;
    let sense_top = outline(&sense).y1;

    // VSS meets the array's bottom rail, VDD is shared between the two cells
    assert_rail(&precharge, &precharge_pins, "VSS", true);
    assert_rail(&precharge, &precharge_pins, "VDD", false);
    assert_rail(&sense, &sense_pins, "VDD", true);
    assert_rail(&sense, &sense_pins, "VSS", false);

    // RBL straight down from the array into the sense inverter
    let upper = pin(&precharge_pins, "RBL");
    let lower = pin(&sense_pins, "RBL");
    for line in [&upper, &lower] {
        assert_eq!(line.layer, Layer::Met2);
        assert_eq!((line.rect.x0, line.rect.x1), (rbl.x0, rbl.x1));
    }
    assert_eq!((upper.rect.y0, upper.rect.y1), (0, precharge_top));
    assert_eq!(lower.rect.y1, sense_top);

    // SO up from the sense cell to the keeper
    let upper = pin(&precharge_pins, "SO");
    let lower = pin(&sense_pins, "SO");
    assert_eq!((upper.rect.x0, upper.rect.x1), (lower.rect.x0, lower.rect.x1));
    assert_eq!(upper.rect.y0, 0);
    assert_eq!(lower.rect.y1, sense_top);

    // and stops short of the array's WBLB, which comes down on the same track
    let wblb = bitcell_pin("WBLB").rect;
    assert!(upper.rect.x0 < wblb.x1 && wblb.x0 < upper.rect.x1);
    assert!(precharge_top - upper.rect.y1 >= MET2_SPACE, "SO meets WBLB at the array's edge");

    // clocks along the row of columns
    for (cell, pins, net) in
        [(&precharge, &precharge_pins, "CK"), (&sense, &sense_pins, "CK"), (&sense, &sense_pins, "CKB")]
    {
        let line = pin(pins, net);
        assert_eq!(line.layer, Layer::Met1);
        assert_eq!((line.rect.x0, line.rect.x1), (0, outline(cell).x1), "{} {net}", cell.name);
    }

    // RDATA leaves at the bottom edge
    let rdata = pin(&sense_pins, "RDATA");
    assert_eq!(rdata.layer, Layer::Met2);
    assert_eq!(rdata.rect.y0, 0);
}

#[test]
fn constructors_refuse_devices_under_the_model() {
    use doorport_tiler::regfile::address_latch::{self, AddressLatch};
    use doorport_tiler::regfile::data_flop::{self, DataFlop};
    use doorport_tiler::regfile::wwl_driver::{self, WwlDriver};
    use doorport_tiler::regfile::{clock_buffer, precharge, rwl_driver, sense};
    use doorport_tiler::tech::Size;

    let short = Size::new(420, 150);
    assert!(ClockBuffer::new(clock_buffer::Params::default()).is_ok());
    assert!(RwlDriver::new(rwl_driver::Params::default()).is_ok());
    assert!(Precharge::new(precharge::Params::default()).is_ok());
    assert!(Sense::new(sense::Params::default()).is_ok());
    assert!(AddressLatch::new(address_latch::Params::default()).is_ok());
    assert!(DataFlop::new(data_flop::Params::default()).is_ok());
    assert!(WwlDriver::new(wwl_driver::Params::default()).is_ok());

    let refused = [
        ClockBuffer::new(clock_buffer::Params { second_p: short, ..Default::default() }).map(|_| ()),
        RwlDriver::new(rwl_driver::Params { gate_p: short, ..Default::default() }).map(|_| ()),
        Precharge::new(precharge::Params { keeper: short, ..Default::default() }).map(|_| ()),
        Sense::new(sense::Params { hold_p: short, ..Default::default() }).map(|_| ()),
        AddressLatch::new(address_latch::Params { hold_p: short, ..Default::default() }).map(|_| ()),
        DataFlop::new(data_flop::Params { inv_p: short, ..Default::default() }).map(|_| ()),
        WwlDriver::new(wwl_driver::Params { gate_p_select: short, ..Default::default() }).map(|_| ()),
    ];
    for result in refused {
        let error = result.unwrap_err();
        assert!(error.reason.contains("pfet_01v8_lvt is 150 nm long"), "{error}");
    }
}

#[test]
fn pmos_off_when_idle_outside_the_read_path_are_long() {
    use doorport_tiler::netlist::Netlist;
    use doorport_tiler::regfile::{
        address_latch, data_flop, late_clock, predecoder, row_decoder, write_driver, wwl_driver,
    };
    use doorport_tiler::tech::MosKind;

    // Nets low whatever the inputs hold while CLK is low: a PMOS gated by one of them is on when idle.
    let cells: [(Box<dyn Generator>, &[&str]); 7] = [
        (Box::new(late_clock::LateClock::default()), &["DELAY", "CKL"]),
        (Box::new(address_latch::AddressLatch::default()), &["CK", "CKL"]),
        (Box::new(predecoder::Predecoder::default()), &[]),
        (Box::new(row_decoder::RowDecoder::default()), &[]),
        (Box::new(wwl_driver::WwlDriver::default()), &["CK"]),
        (Box::new(data_flop::DataFlop::default()), &["CK"]),
        (Box::new(write_driver::WriteDriver::default()), &[]),
    ];
    for (generator, low_when_idle) in cells {
        let mut netlist = Netlist::default();
        generator.schematic(&mut netlist);
        let subckt = netlist.subckt(&generator.name()).unwrap();
        for device in subckt.devices.iter().filter(|d| d.kind == MosKind::Plvt) {
            if !low_when_idle.contains(&device.gate.as_str()) {
                assert_eq!(device.length, 1000, "{} {} is off when idle", subckt.name, device.name);
            }
        }
    }
}

#[test]
fn wwl_meets_the_bitcell_track_at_the_right_edge() {
    use doorport_tiler::regfile::wwl_driver::WwlDriver;

    let (cell, pins) = drawn(&WwlDriver::default());
    let track = bitcell_pin("WWL").rect;
    let wwl = pin(&pins, "WWL");
    assert_eq!(wwl.layer, Layer::Met1);
    assert_eq!((wwl.rect.y0, wwl.rect.y1), (track.y0, track.y1));
    assert_eq!(wwl.rect.x1, outline(&cell).x1);
    assert_eq!(outline(&cell).y1, bitcell_pin("VDD").rect.y1);
    assert_rail(&cell, &pins, "VSS", false);
    assert_rail(&cell, &pins, "VDD", true);

    let ck = pin(&pins, "CK");
    assert_eq!(ck.layer, Layer::Met2);
    assert_eq!((ck.rect.y0, ck.rect.y1), (0, outline(&cell).y1));
}

#[test]
fn write_column_stacks_over_the_array() {
    use doorport_tiler::regfile::data_flop::DataFlop;
    use doorport_tiler::regfile::write_driver::WriteDriver;

    let column = bitcell_pin("VDD").rect.x1;
    let (driver, driver_pins) = drawn(&WriteDriver::default());
    let (flop, flop_pins) = drawn(&DataFlop::default());
    assert_eq!(outline(&driver).x1, column);
    assert_eq!(outline(&flop).x1, column);

    // VSS meets the top row's VSS rail, VDD is shared between driver and flop
    assert_rail(&driver, &driver_pins, "VSS", false);
    assert_rail(&driver, &driver_pins, "VDD", true);
    assert_rail(&flop, &flop_pins, "VDD", false);
    assert_rail(&flop, &flop_pins, "VSS", true);

    // bitlines straight up from the array
    for net in ["WBL", "WBLB"] {
        let line = pin(&driver_pins, net);
        let track = bitcell_pin(net).rect;
        assert_eq!(line.layer, Layer::Met2);
        assert_eq!((line.rect.x0, line.rect.x1, line.rect.y0), (track.x0, track.x1, 0), "{net}");
    }

    // the flop's Q meets the driver's D, and WDATA enters the flop from above
    let d = pin(&driver_pins, "D");
    let q = pin(&flop_pins, "Q");
    assert_eq!((d.rect.x0, d.rect.x1, d.rect.y1), (q.rect.x0, q.rect.x1, outline(&driver).y1));
    assert_eq!(q.rect.y0, 0);
    let data = pin(&flop_pins, "D");
    assert_eq!((data.rect.x0, data.rect.x1, data.rect.y1), (q.rect.x0, q.rect.x1, outline(&flop).y1));

    for net in ["CK", "CKB"] {
        let line = pin(&flop_pins, net);
        assert_eq!(line.layer, Layer::Met1);
        assert_eq!((line.rect.x0, line.rect.x1), (0, column), "{net}");
    }
}
