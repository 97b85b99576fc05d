//! LEF abstract of a hard block.

use lef21::{
    LefDbuPerMicron, LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort as LefPinPort, LefShape, LefUnits,
};

use crate::geometry::{Coord, Rect};
use crate::layout::{Cell, Library, Shape};
use crate::tech::{DBU_PER_UM, Layer, rules};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinDirection {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PinUse {
    Signal,
    Power,
    Ground,
}

/// A net that the block exposes, with its direction and use.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct LefPort {
    pub net: String,
    pub direction: PinDirection,
    pub role: PinUse,
}

impl LefPort {
    pub fn new(net: impl Into<String>, direction: PinDirection, role: PinUse) -> Self {
        LefPort { net: net.into(), direction, role }
    }
}

/// Routing layers of the abstract, lowest first.
const ROUTING: [Layer; 5] = [Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4];

/// Name in the sky130 technology LEF and least spacing, of a routing layer.
fn routing_layer(layer: Layer) -> Option<(&'static str, Coord)> {
    match layer {
        Layer::Li => Some(("li1", rules::LI_SPACE)),
        Layer::Met1 => Some(("met1", rules::MET1_SPACE)),
        Layer::Met2 => Some(("met2", rules::MET2_SPACE)),
        Layer::Met3 => Some(("met3", rules::MET3_SPACE)),
        Layer::Met4 => Some(("met4", rules::MET4_SPACE)),
        _ => None,
    }
}

/// LEF text of `top` as a CLASS BLOCK macro.
pub fn block_lef(library: &Library, top: &str, ports: &[LefPort]) -> Result<String, String> {
    let lef = LefLibrary {
        macros: vec![block_macro(library, top, ports)?],
        version: Some(LefDecimal::new(58, 1)),
        bus_bit_chars: Some(('[', ']')),
        divider_char: Some('/'),
        units: Some(LefUnits { database_microns: Some(LefDbuPerMicron(DBU_PER_UM as u32)), ..Default::default() }),
        ..Default::default()
    };
    let text = lef.to_string().map_err(|error| format!("LEF of {top}: {error}"))?;

    // lef21 writes "MACRO name ;", which is not LEF syntax and which its own reader refuses, so the semicolon goes
    let text = text.replacen(&format!("\nMACRO {top} ; \n"), &format!("\nMACRO {top}\n"), 1);
    Ok(format!("# {top}, written by doorport-tiler\n{text}"))
}

fn block_macro(library: &Library, top: &str, ports: &[LefPort]) -> Result<LefMacro, String> {
    let cell = library.cell(top).ok_or_else(|| format!("no cell {top} in library {}", library.name))?;
    let outline = cell.outline.ok_or_else(|| format!("{top} has no outline"))?;
    if (outline.x0, outline.y0) != (0, 0) {
        return Err(format!("outline of {top} starts at ({}, {}), not at the origin", outline.x0, outline.y0));
    }
    check_ports(cell, ports)?;

    let mut block = LefMacro::new(top);
    block.class = Some(LefMacroClass::Block { tp: None });
    block.foreign = Some(LefForeign { cell_name: top.to_string(), pt: None, orient: None });
    block.origin = Some(LefPoint::new(0, 0));
    block.size = Some((microns(outline.width()), microns(outline.height())));
    block.pins = ports.iter().map(|port| pin(cell, port)).collect();

    // obstructions per layer
    let shapes = library.flatten(top);
    for layer in ROUTING {
        let rects = obstructions(layer, &shapes, cell);
        if !rects.is_empty() {
            block.obs.push(layer_geometries(layer, &rects));
        }
    }
    Ok(block)
}

fn check_ports(cell: &Cell, ports: &[LefPort]) -> Result<(), String> {
    for (index, port) in ports.iter().enumerate() {
        if ports[..index].iter().any(|earlier| earlier.net == port.net) {
            return Err(format!("port {} of {} is listed twice", port.net, cell.name));
        }
        if !cell.pins.iter().any(|pin| pin.net == port.net) {
            return Err(format!("port {} of {} has no pin shape", port.net, cell.name));
        }
    }
    for pin in &cell.pins {
        if !ports.iter().any(|port| port.net == pin.net) {
            return Err(format!("pin {} of {} is not among the ports", pin.net, cell.name));
        }
        if routing_layer(pin.layer).is_none() {
            return Err(format!("pin {} of {} is on {:?}, which has no LEF layer", pin.net, cell.name, pin.layer));
        }
    }
    Ok(())
}

fn pin(cell: &Cell, port: &LefPort) -> LefPin {
    let mut layers = Vec::new();
    for layer in ROUTING {
        let rects: Vec<Rect> =
            cell.pins.iter().filter(|pin| pin.net == port.net && pin.layer == layer).map(|pin| pin.rect).collect();
        if !rects.is_empty() {
            layers.push(layer_geometries(layer, &rects));
        }
    }
    LefPin {
        name: port.net.clone(),
        ports: vec![LefPinPort { class: None, layers }],
        direction: Some(match port.direction {
            PinDirection::Input => LefPinDirection::Input,
            PinDirection::Output => LefPinDirection::Output { tristate: false },
            PinDirection::Inout => LefPinDirection::Inout,
        }),
        use_: Some(match port.role {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        }),
        ..Default::default()
    }
}

/// The box of every shape on `layer`, less each pin's keep-out, in pieces that touch a shape.
fn obstructions(layer: Layer, shapes: &[Shape], cell: &Cell) -> Vec<Rect> {
    let drawn: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect();
    let Some(bounds) = drawn.iter().copied().reduce(|a, b| a.union(&b)) else {
        return Vec::new();
    };
    let spacing = routing_layer(layer).map_or(0, |(_, spacing)| spacing);
    let keepouts: Vec<Rect> =
        cell.pins.iter().filter(|pin| pin.layer == layer).map(|pin| pin.rect.expand(spacing)).collect();
    subtract(bounds, &keepouts)
        .into_iter()
        .filter(|piece| drawn.iter().any(|rect| rect.intersection(piece).is_some()))
        .collect()
}

/// `bounds` less every hole, as rectangles that do not overlap.
fn subtract(bounds: Rect, holes: &[Rect]) -> Vec<Rect> {
    let holes: Vec<Rect> = holes.iter().filter_map(|hole| hole.intersection(&bounds)).collect();
    let xs = grid_lines(bounds.x0, bounds.x1, holes.iter().flat_map(|hole| [hole.x0, hole.x1]));
    let ys = grid_lines(bounds.y0, bounds.y1, holes.iter().flat_map(|hole| [hole.y0, hole.y1]));

    // grid cells under a hole
    let rows = ys.len() - 1;
    let mut blocked = vec![false; (xs.len() - 1) * rows];
    for hole in &holes {
        let columns = index(&xs, hole.x0)..index(&xs, hole.x1);
        for column in columns {
            for row in index(&ys, hole.y0)..index(&ys, hole.y1) {
                blocked[column * rows + row] = true;
            }
        }
    }

    // free runs per column, joined with the same run of the next column
    let mut done = Vec::new();
    let mut open: Vec<Rect> = Vec::new();
    for column in 0..xs.len() - 1 {
        let (x0, x1) = (xs[column], xs[column + 1]);
        let mut runs = Vec::new();
        let mut start = None;
        for row in 0..=rows {
            let free = row < rows && !blocked[column * rows + row];
            match (free, start) {
                (true, None) => start = Some(row),
                (false, Some(first)) => {
                    runs.push((ys[first], ys[row]));
                    start = None;
                }
                _ => {}
            }
        }
        let mut next = Vec::new();
        for (y0, y1) in runs {
            match open.iter().position(|rect| rect.y0 == y0 && rect.y1 == y1) {
                Some(found) => {
                    let mut rect = open.swap_remove(found);
                    rect.x1 = x1;
                    next.push(rect);
                }
                None => next.push(Rect::new(x0, y0, x1, y1)),
            }
        }
        done.append(&mut open);
        open = next;
    }
    done.append(&mut open);
    done.sort_by_key(|rect| (rect.x0, rect.y0));
    done
}

fn grid_lines(low: Coord, high: Coord, inner: impl Iterator<Item = Coord>) -> Vec<Coord> {
    let mut lines: Vec<Coord> = [low, high].into_iter().chain(inner).collect();
    lines.sort_unstable();
    lines.dedup();
    lines
}

fn index(lines: &[Coord], value: Coord) -> usize {
    lines.binary_search(&value).expect("hole edges are grid lines")
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    let (name, _) = routing_layer(layer).expect("routing layer");
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects
            .iter()
            .map(|rect| {
                let low = LefPoint::new(microns(rect.x0), microns(rect.y0));
                let high = LefPoint::new(microns(rect.x1), microns(rect.y1));
                LefGeometry::Shape(LefShape::Rect(low, high))
            })
            .collect(),
        ..Default::default()
    }
}

/// Nanometres as microns with three decimals.
fn microns(value: Coord) -> LefDecimal {
    LefDecimal::new(value, 3)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::geometry::{Orientation, Transform};

    fn leaf() -> Cell {
        let mut cell = Cell::new("leaf");
        cell.rect(Layer::Li, Rect::new(100, 100, 1900, 400));
        cell.rect(Layer::Met1, Rect::new(100, 600, 1900, 900));
        cell.rect(Layer::Met2, Rect::new(500, 0, 800, 2000));
        cell
    }

    /// A 10 x 5 um block with two leaf instances, a met2 strap through an input pin and met1 rails.
    fn block() -> Library {
        let mut library = Library::new("lef_test");
        library.add(leaf());
        let mut top = Cell::new("blk");
        top.outline = Some(Rect::new(0, 0, 10_000, 5_000));
        top.place("leaf", "left", Transform::new(Orientation::R0, 1000, 1000));
        top.place("leaf", "right", Transform::new(Orientation::MX, 4000, 4000));
        top.rect(Layer::Met2, Rect::new(6000, 0, 6300, 5000));
        top.port(Layer::Met2, "WADDR[2]", Rect::new(6000, 0, 6300, 400));
        top.rect(Layer::Met1, Rect::new(8000, 2000, 10_000, 2300));
        top.port(Layer::Met1, "RDATA", Rect::new(9600, 2000, 10_000, 2300));
        top.rect(Layer::Met1, Rect::new(0, 4700, 10_000, 5000));
        top.port(Layer::Met1, "VPWR", Rect::new(0, 4700, 600, 5000));
        top.rect(Layer::Met1, Rect::new(0, 0, 10_000, 300));
        top.port(Layer::Met1, "VGND", Rect::new(0, 0, 600, 300));
        top.rect(Layer::Met3, Rect::new(2000, 2500, 8000, 2800));
        library.add(top);
        library
    }

    fn ports() -> Vec<LefPort> {
        vec![
            LefPort::new("WADDR[2]", PinDirection::Input, PinUse::Signal),
            LefPort::new("RDATA", PinDirection::Output, PinUse::Signal),
            LefPort::new("VPWR", PinDirection::Inout, PinUse::Power),
            LefPort::new("VGND", PinDirection::Inout, PinUse::Ground),
        ]
    }

    fn nm(value: &LefDecimal) -> Coord {
        i64::try_from(*value * LefDecimal::from(DBU_PER_UM)).unwrap()
    }

    fn rects(geometries: &LefLayerGeometries) -> Vec<Rect> {
        let corners = |geometry: &LefGeometry| match geometry {
            LefGeometry::Shape(LefShape::Rect(low, high)) => {
                Rect::new(nm(&low.x), nm(&low.y), nm(&high.x), nm(&high.y))
            }
            other => panic!("not a rectangle: {other:?}"),
        };
        geometries.geometries.iter().map(corners).collect()
    }

    fn obstructions_on(block: &LefMacro, layer: Layer) -> Vec<Rect> {
        let (name, _) = routing_layer(layer).unwrap();
        block.obs.iter().filter(|geometries| geometries.layer_name == name).flat_map(rects).collect()
    }

    /// Pieces of `shapes` outside every keep-out that no cover reaches, on the grid of all their edges.
    fn uncovered(shapes: &[Rect], keepouts: &[Rect], covers: &[Rect]) -> Vec<Rect> {
        let all = || shapes.iter().chain(keepouts).chain(covers);
        let xs = grid_lines(Coord::MIN, Coord::MAX, all().flat_map(|r| [r.x0, r.x1]));
        let ys = grid_lines(Coord::MIN, Coord::MAX, all().flat_map(|r| [r.y0, r.y1]));
        let mut missed = Vec::new();
        for x in xs.windows(2) {
            for y in ys.windows(2) {
                let piece = Rect::new(x[0], y[0], x[1], y[1]);
                let inside = |rects: &[Rect]| rects.iter().any(|r| r.contains(&piece));
                if inside(shapes) && !inside(keepouts) && !inside(covers) {
                    missed.push(piece);
                }
            }
        }
        missed
    }

    #[test]
    fn size_and_foreign_follow_the_outline() {
        let text = block_lef(&block(), "blk", &ports()).unwrap();
        assert!(text.contains("\nMACRO blk\n"), "{text}");
        assert!(text.contains("CLASS BLOCK"), "{text}");
        assert!(text.contains("FOREIGN blk "), "{text}");
        assert!(text.contains("ORIGIN 0 0 ;"), "{text}");
        assert!(text.contains("SIZE 10.000 BY 5.000 ;"), "{text}");
    }

    #[test]
    fn pins_keep_their_layer_direction_and_use() {
        let block = block_macro(&block(), "blk", &ports()).unwrap();
        let names: Vec<&str> = block.pins.iter().map(|pin| pin.name.as_str()).collect();
        assert_eq!(names, ["WADDR[2]", "RDATA", "VPWR", "VGND"]);

        let address = &block.pins[0];
        assert_eq!(address.direction, Some(LefPinDirection::Input));
        assert_eq!(address.use_, Some(LefPinUse::Signal));
        assert_eq!(address.ports.len(), 1);
        assert_eq!(address.ports[0].layers.len(), 1);
        assert_eq!(address.ports[0].layers[0].layer_name, "met2");
        assert_eq!(rects(&address.ports[0].layers[0]), [Rect::new(6000, 0, 6300, 400)]);

        let data = &block.pins[1];
        assert_eq!(data.direction, Some(LefPinDirection::Output { tristate: false }));
        assert_eq!(data.ports[0].layers[0].layer_name, "met1");
        assert_eq!(rects(&data.ports[0].layers[0]), [Rect::new(9600, 2000, 10_000, 2300)]);

        assert_eq!(block.pins[2].direction, Some(LefPinDirection::Inout));
        assert_eq!(block.pins[2].use_, Some(LefPinUse::Power));
        assert_eq!(block.pins[3].use_, Some(LefPinUse::Ground));
    }

    #[test]
    fn port_without_pin_is_refused() {
        let mut ports = ports();
        ports.push(LefPort::new("WEN", PinDirection::Input, PinUse::Signal));
        let error = block_lef(&block(), "blk", &ports).unwrap_err();
        assert!(error.contains("WEN"), "{error}");
    }

    #[test]
    fn pin_outside_the_ports_is_refused() {
        let ports: Vec<LefPort> = ports().into_iter().filter(|port| port.net != "RDATA").collect();
        let error = block_lef(&block(), "blk", &ports).unwrap_err();
        assert!(error.contains("RDATA"), "{error}");
    }

    #[test]
    fn cell_without_outline_is_refused() {
        let mut library = block();
        library.cells.iter_mut().find(|cell| cell.name == "blk").unwrap().outline = None;
        assert!(block_lef(&library, "blk", &ports()).unwrap_err().contains("no outline"));

        library.cells.iter_mut().find(|cell| cell.name == "blk").unwrap().outline =
            Some(Rect::new(-500, 0, 10_000, 5000));
        assert!(block_lef(&library, "blk", &ports()).unwrap_err().contains("origin"));

        assert!(block_lef(&library, "nokit_top", &ports()).unwrap_err().contains("no cell nokit_top"));
    }

    #[test]
    fn obstructions_cover_every_flattened_shape() {
        let library = block();
        let block = block_macro(&library, "blk", &ports()).unwrap();
        let cell = library.cell("blk").unwrap();
        let shapes = library.flatten("blk");
        for layer in ROUTING {
            let (_, spacing) = routing_layer(layer).unwrap();
            let drawn: Vec<Rect> = shapes.iter().filter(|shape| shape.layer == layer).map(|shape| shape.rect).collect();
            let pins: Vec<Rect> = cell.pins.iter().filter(|pin| pin.layer == layer).map(|pin| pin.rect).collect();
            let keepouts: Vec<Rect> = pins.iter().map(|pin| pin.expand(spacing)).collect();
            let obstructions = obstructions_on(&block, layer);
            assert_eq!(drawn.is_empty(), obstructions.is_empty(), "{layer:?}");

            let covers: Vec<Rect> = obstructions.iter().chain(&pins).copied().collect();
            assert_eq!(uncovered(&drawn, &keepouts, &covers), [], "{layer:?}");
            for rect in &obstructions {
                assert!(drawn.iter().any(|shape| shape.intersection(rect).is_some()), "{layer:?} {rect:?}");
            }
        }
        assert!(obstructions_on(&block, Layer::Met4).is_empty());
    }

    #[test]
    fn obstructions_keep_clear_of_pins() {
        let library = block();
        let block = block_macro(&library, "blk", &ports()).unwrap();
        let pins = &library.cell("blk").unwrap().pins;
        for layer in ROUTING {
            let (_, spacing) = routing_layer(layer).unwrap();
            let obstructions = obstructions_on(&block, layer);
            for (index, rect) in obstructions.iter().enumerate() {
                for pin in pins.iter().filter(|pin| pin.layer == layer) {
                    assert_eq!(rect.intersection(&pin.rect.expand(spacing)), None, "{} {rect:?}", pin.net);
                }
                for other in &obstructions[index + 1..] {
                    assert_eq!(rect.intersection(other), None, "{layer:?}");
                }
            }
        }
    }

    #[test]
    fn text_reads_back_with_lef21() {
        let text = block_lef(&block(), "blk", &ports()).unwrap();
        assert_eq!(block_lef(&block(), "blk", &ports()).unwrap(), text);

        // lef21 reads only from a file
        let path = std::env::temp_dir().join(format!("doorport-tiler-lef-{}.lef", std::process::id()));
        std::fs::write(&path, &text).unwrap();
        let read = LefLibrary::open(&path);
        std::fs::remove_file(&path).unwrap();
        let read = read.unwrap();

        assert_eq!(read.bus_bit_chars, Some(('[', ']')));
        assert_eq!(read.macros.len(), 1);
        let block = &read.macros[0];
        assert_eq!(block.name, "blk");
        assert_eq!(block.size, Some((microns(10_000), microns(5_000))));
        assert_eq!(block.pins.len(), 4);
        assert_eq!(block.pins[0].name, "WADDR[2]");
    }
}
