//! Cells, instances and labels, and the GDS writer.

use std::collections::BTreeMap;
use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::geometry::{Coord, Orientation, Point, Rect, Transform};
use crate::tech::Layer;

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub at: Point,
}

/// A port's shape on its routing layer, as the cell hands it back.
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub instances: Vec<Instance>,
    pub pins: Vec<Pin>,
    /// Tile outline; the bounding box of a cell that has one.
    pub outline: Option<Rect>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Self {
        Cell { name: name.into(), ..Default::default() }
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) {
        assert!(rect.width() > 0 && rect.height() > 0, "empty {layer:?} shape in {}", self.name);
        self.shapes.push(Shape { layer, rect });
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: Point) {
        self.labels.push(Label { layer, text: text.into(), at });
    }

    /// A port on `layer` over `rect`: its label, its pin shape and its entry in `pins`.
    pub fn port(&mut self, layer: Layer, net: impl AsRef<str>, rect: Rect) {
        let net = net.as_ref();
        let (label, pin) = layer.label().zip(layer.pin()).expect("ports sit on a layer with pins");
        self.label(label, net, rect.center());
        self.rect(pin, rect);
        self.pins.push(Pin { net: net.to_string(), layer, rect });
    }

    pub fn place(&mut self, cell: &str, name: &str, transform: Transform) {
        self.instances.push(Instance { cell: cell.to_string(), name: name.to_string(), transform });
    }
}

/// A set of cells, each after the cells it instances.
#[derive(Clone, Debug, Default)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn new(name: impl Into<String>) -> Self {
        Library { name: name.into(), cells: Vec::new() }
    }

    /// Adds or replaces a cell, and returns its pins.
    pub fn add(&mut self, cell: Cell) -> Vec<Pin> {
        for inst in &cell.instances {
            assert!(self.cell(&inst.cell).is_some(), "{} instances unknown cell {}", cell.name, inst.cell);
        }
        let pins = cell.pins.clone();
        if let Some(old) = self.cells.iter_mut().find(|c| c.name == cell.name) {
            *old = cell;
        } else {
            self.cells.push(cell);
        }
        pins
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    /// Every shape of `name` with its instances flattened, in the top cell's coordinates.
    pub fn flatten(&self, name: &str) -> Vec<Shape> {
        let mut out = Vec::new();
        self.flatten_into(name, &Transform::IDENTITY, &mut out);
        out
    }

    fn flatten_into(&self, name: &str, transform: &Transform, out: &mut Vec<Shape>) {
        let cell = self.cell(name).unwrap_or_else(|| panic!("no cell {name}"));
        for shape in &cell.shapes {
            out.push(Shape { layer: shape.layer, rect: transform.apply_rect(&shape.rect) });
        }
        for inst in &cell.instances {
            self.flatten_into(&inst.cell, &transform.compose(&inst.transform), out);
        }
    }

    /// The outline where the cell has one, otherwise the box of all its drawn shapes.
    pub fn bbox(&self, name: &str) -> Option<Rect> {
        if let Some(outline) = self.cell(name).and_then(|c| c.outline) {
            return Some(outline);
        }
        self.flatten(name).iter().filter(|s| s.layer != Layer::Boundary).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// Drawn extent, ignoring any outline.
    pub fn drawn_bbox(&self, name: &str) -> Option<Rect> {
        self.flatten(name).iter().filter(|s| s.layer != Layer::Boundary).map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    /// The library as GDS with `top` and everything below it, and fixed dates so
    /// that two runs give the same bytes.
    pub fn to_gds(&self, top: &str) -> GdsLibrary {
        let mut names = Vec::new();
        self.collect(top, &mut names);
        let dates = fixed_dates();
        let mut gds = GdsLibrary::new(self.name.clone());
        gds.units = GdsUnits::new(1e-3, 1e-9);
        gds.dates = dates.clone();
        for name in names {
            let cell = self.cell(&name).unwrap();
            let mut st = GdsStruct::new(cell.name.clone());
            st.dates = dates.clone();
            for shape in &cell.shapes {
                st.elems.push(boundary(shape));
            }
            for label in &cell.labels {
                let (layer, texttype) = label.layer.gds();
                st.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                    string: label.text.clone(),
                    layer,
                    texttype,
                    xy: gds_point(label.at),
                    ..Default::default()
                }));
            }
            for inst in &cell.instances {
                st.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                    name: inst.cell.clone(),
                    xy: gds_point(inst.transform.offset),
                    strans: strans(inst.transform.orientation),
                    ..Default::default()
                }));
            }
            gds.structs.push(st);
        }
        gds
    }

    fn collect(&self, name: &str, out: &mut Vec<String>) {
        if out.iter().any(|n| n == name) {
            return;
        }
        let cell = self.cell(name).unwrap_or_else(|| panic!("no cell {name}"));
        for inst in &cell.instances {
            self.collect(&inst.cell, out);
        }
        out.push(name.to_string());
    }

    pub fn write_gds(&self, top: &str, path: &Path) -> std::io::Result<()> {
        let mut bytes = Vec::new();
        self.to_gds(top).write(&mut bytes).map_err(|e| std::io::Error::other(format!("{e:?}")))?;
        crate::output::write_atomic(path, &bytes)
    }
}

fn fixed_dates() -> GdsDateTimes {
    let date = GdsDateTime { year: 126, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    GdsDateTimes { modified: date.clone(), accessed: date }
}

fn gds_point(p: Point) -> GdsPoint {
    GdsPoint::new(p.x as i32, p.y as i32)
}

fn boundary(shape: &Shape) -> GdsElement {
    let (layer, datatype) = shape.layer.gds();
    let r = shape.rect;
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[
            (r.x0 as i32, r.y0 as i32),
            (r.x1 as i32, r.y0 as i32),
            (r.x1 as i32, r.y1 as i32),
            (r.x0 as i32, r.y1 as i32),
            (r.x0 as i32, r.y0 as i32),
        ]),
        ..Default::default()
    })
}

fn strans(orientation: Orientation) -> Option<GdsStrans> {
    let (reflected, angle) = match orientation {
        Orientation::R0 => return None,
        Orientation::MX => (true, None),
        Orientation::MY => (true, Some(180.0)),
        Orientation::R180 => (false, Some(180.0)),
    };
    Some(GdsStrans { reflected, angle, ..Default::default() })
}

/// Shapes of a GDS struct read back, per layer, for tests and checks.
pub fn read_boxes(gds: &GdsLibrary, name: &str) -> BTreeMap<(i16, i16), Vec<Rect>> {
    let mut out: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    let st = gds.structs.iter().find(|s| s.name == name).expect("struct present");
    for elem in &st.elems {
        if let GdsElement::GdsBoundary(b) = elem {
            let xs = b.xy.iter().map(|p| p.x as Coord);
            let ys = b.xy.iter().map(|p| p.y as Coord);
            let r =
                Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap());
            out.entry((b.layer, b.datatype)).or_default().push(r);
        }
    }
    out
}
