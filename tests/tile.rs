use doorport_tiler::generator::Generator;
use doorport_tiler::geometry::Rect;
use doorport_tiler::layout::{Cell, Library};
use doorport_tiler::regfile::array::Array;
use doorport_tiler::regfile::bitcell::{self, Bitcell, layout::HEIGHT, layout::WIDTH};
use doorport_tiler::tech::Layer;

const BITLINES: [&str; 3] = ["WBL", "WBLB", "RBL"];
const RAILS: [&str; 4] = ["VSS", "WWL", "RWL", "VDD"];

fn tile() -> Cell {
    let mut lib = Library::new("tile");
    Bitcell::default().layout(&mut lib);
    lib.cell(bitcell::NAME).unwrap().clone()
}

fn small_array() -> (Library, String) {
    let mut lib = Library::new("doorport_tiler");
    let array = Array::new(3, 3, Bitcell::default()).unwrap();
    array.layout(&mut lib);
    (lib, array.name())
}

/// The drawn shape under the pin labelled `text` on `layer`.
fn net_shape(cell: &Cell, layer: Layer, text: &str) -> Rect {
    let (label_layer, pin_layer) = match layer {
        Layer::Met1 => (Layer::Met1Label, Layer::Met1Pin),
        Layer::Met2 => (Layer::Met2Label, Layer::Met2Pin),
        _ => panic!("no pins on {layer:?}"),
    };
    let label = cell
        .labels
        .iter()
        .find(|l| l.layer == label_layer && l.text == text)
        .unwrap_or_else(|| panic!("no {text} label"));
    let pins: Vec<Rect> = cell
        .shapes
        .iter()
        .filter(|s| s.layer == pin_layer && s.rect.contains_point(label.at))
        .map(|s| s.rect)
        .collect();
    assert_eq!(pins.len(), 1, "{text} pins: {pins:?}");
    let pin = pins[0];
    assert!(
        cell.shapes.iter().any(|s| s.layer == layer && s.rect == pin),
        "{text} pin {pin:?} has no {layer:?} under it"
    );
    pin
}

#[test]
fn outline_is_the_tile() {
    let cell = tile();
    assert_eq!(cell.outline, Some(Rect::new(0, 0, WIDTH, HEIGHT)));

    let boundaries: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Boundary).map(|s| s.rect).collect();
    assert_eq!(boundaries, [Rect::new(0, 0, WIDTH, HEIGHT)]);
}

#[test]
fn nothing_drawn_past_the_outline() {
    let mut lib = Library::new("tile");
    lib.add(tile());
    let outline = lib.bbox(bitcell::NAME).unwrap();
    let drawn = lib.drawn_bbox(bitcell::NAME).unwrap();
    assert!(outline.contains(&drawn), "drawn {drawn:?} is outside {outline:?}");

    for shape in lib.flatten(bitcell::NAME) {
        assert!(outline.contains(&shape.rect), "{shape:?} is outside the tile");
    }
}

#[test]
fn bitlines_run_bottom_to_top() {
    let cell = tile();
    for name in BITLINES {
        let line = net_shape(&cell, Layer::Met2, name);
        assert_eq!((line.y0, line.y1), (0, HEIGHT), "{name} {line:?}");
        assert!(line.x0 > 0 && line.x1 < WIDTH, "{name} {line:?} sits on a side edge");
    }
}

#[test]
fn rails_run_edge_to_edge() {
    let cell = tile();
    for name in RAILS {
        let rail = net_shape(&cell, Layer::Met1, name);
        assert_eq!((rail.x0, rail.x1), (0, WIDTH), "{name} {rail:?}");
    }

    // supplies sit on the long edges, shared with the mirrored row
    assert_eq!(net_shape(&cell, Layer::Met1, "VSS").y0, 0);
    assert_eq!(net_shape(&cell, Layer::Met1, "VDD").y1, HEIGHT);
}

#[test]
fn array_tiles_its_outline() {
    let (lib, name) = small_array();
    let array = lib.cell(&name).unwrap();
    let outline = array.outline.unwrap();
    assert_eq!(outline, Rect::new(0, 0, 3 * WIDTH, 3 * HEIGHT));
    assert_eq!(array.instances.len(), 9);

    let tile = Rect::new(0, 0, WIDTH, HEIGHT);
    let placed: Vec<Rect> = array.instances.iter().map(|i| i.transform.apply_rect(&tile)).collect();
    for (i, a) in placed.iter().enumerate() {
        assert!(outline.contains(a), "{a:?} is outside the array");
        for b in &placed[i + 1..] {
            assert_eq!(a.intersection(b), None, "{a:?} overlaps {b:?}");
        }
    }
    assert_eq!(placed.iter().map(Rect::area).sum::<i64>(), outline.area());

    let drawn = lib.drawn_bbox(&name).unwrap();
    assert!(outline.contains(&drawn), "drawn {drawn:?} is outside {outline:?}");
}

#[test]
fn neighbours_share_bitlines_and_rails() {
    let (lib, name) = small_array();
    let array = lib.cell(&name).unwrap();
    let cell = tile();
    let at = |row: usize, column: usize| {
        let instance = array
            .instances
            .iter()
            .find(|i| i.name == format!("bit_{row}_{column}"))
            .unwrap_or_else(|| panic!("no bit_{row}_{column}"));
        instance.transform
    };

    // each column's bitline is one straight run through every row
    for column in 0..3 {
        for row in 0..2 {
            for net in BITLINES {
                let line = net_shape(&cell, Layer::Met2, net);
                let low = at(row, column).apply_rect(&line);
                let high = at(row + 1, column).apply_rect(&line);
                assert_eq!((low.x0, low.x1), (high.x0, high.x1), "{net} of column {column}");
                assert_eq!(low.y1, high.y0, "{net} of column {column} is broken above row {row}");
            }
        }
    }

    // each row's rail is one straight run through every column
    for row in 0..3 {
        for column in 0..2 {
            for net in RAILS {
                let rail = net_shape(&cell, Layer::Met1, net);
                let left = at(row, column).apply_rect(&rail);
                let right = at(row, column + 1).apply_rect(&rail);
                assert_eq!((left.y0, left.y1), (right.y0, right.y1), "{net} of row {row}");
                assert_eq!(left.x1, right.x0, "{net} of row {row} is broken right of column {column}");
            }
        }
    }

    // rows 0 and 1 meet VDD to VDD, rows 1 and 2 VSS to VSS
    for (net, row, seam) in [("VDD", 0, HEIGHT), ("VSS", 1, 2 * HEIGHT)] {
        let rail = net_shape(&cell, Layer::Met1, net);
        let low = at(row, 0).apply_rect(&rail);
        let high = at(row + 1, 0).apply_rect(&rail);
        assert_eq!((low.y1, high.y0), (seam, seam), "{net} between rows {row} and {}", row + 1);
    }
}
