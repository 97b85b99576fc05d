mod common;

use std::collections::BTreeMap;

use common::Scratch;
use doorport_tiler::generator::Generator;
use doorport_tiler::geometry::{Coord, Point, Rect};
use doorport_tiler::layout::{Library, read_boxes};
use doorport_tiler::regfile::array::Array;
use doorport_tiler::regfile::bitcell::{self, Bitcell, layout::HEIGHT, layout::WIDTH};
use doorport_tiler::tech::Layer;
use gds21::{GdsElement, GdsLibrary, GdsStrans};

fn small_array() -> Array {
    Array::new(2, 2, Bitcell::default()).unwrap()
}

/// The 2x2 array written to a file and parsed again.
fn written_and_read(top: &str) -> GdsLibrary {
    let mut lib = Library::new("doorport_tiler");
    small_array().layout(&mut lib);

    let scratch = Scratch::new("gds");
    let path = scratch.path().join(format!("{top}.gds"));
    lib.write_gds(top, &path).expect("GDS written");
    let bytes = std::fs::read(&path).expect("GDS read");
    GdsLibrary::from_bytes(&bytes).expect("GDS parsed by gds21")
}

fn sorted(rects: &[Rect]) -> Vec<(Coord, Coord, Coord, Coord)> {
    let mut out: Vec<_> = rects.iter().map(|r| (r.x0, r.y0, r.x1, r.y1)).collect();
    out.sort();
    out
}

#[test]
fn units_are_nanometres_in_microns() {
    let gds = written_and_read(bitcell::NAME);
    let (user, database) = (gds.units.0, gds.units.1);

    // GDS stores units as excess-64 reals, so compare to a few parts in 1e12
    assert!((user / 1e-3 - 1.0).abs() < 1e-12, "user unit {user}");
    assert!((database / 1e-9 - 1.0).abs() < 1e-12, "database unit {database}");
}

#[test]
fn bitcell_alone_has_one_struct() {
    let gds = written_and_read(bitcell::NAME);
    let names: Vec<&str> = gds.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, [bitcell::NAME]);
}

#[test]
fn array_file_holds_bitcell_and_array() {
    let gds = written_and_read(&small_array().name());
    let names: Vec<&str> = gds.structs.iter().map(|s| s.name.as_str()).collect();
    assert_eq!(names, [bitcell::NAME, "regfile_bitcell_2x2"]);
}

#[test]
fn bitcell_boundaries_match_the_drawn_shapes() {
    let gds = written_and_read(bitcell::NAME);
    let mut lib = Library::new("tile");
    Bitcell::default().layout(&mut lib);
    let cell = lib.cell(bitcell::NAME).unwrap();

    let mut drawn: BTreeMap<(i16, i16), Vec<Rect>> = BTreeMap::new();
    for shape in &cell.shapes {
        drawn.entry(shape.layer.gds()).or_default().push(shape.rect);
    }
    let read = read_boxes(&gds, bitcell::NAME);

    for (&(layer, datatype), rects) in &read {
        assert!(Layer::from_gds(layer, datatype).is_some(), "unknown layer {layer}/{datatype}");
        let expected = drawn.get(&(layer, datatype)).map(Vec::as_slice).unwrap_or(&[]);
        for rect in rects {
            assert!(expected.contains(rect), "{rect:?} on {layer}/{datatype} was never drawn");
        }
    }
    for (key, rects) in &drawn {
        let back = read.get(key).map(Vec::as_slice).unwrap_or(&[]);
        assert_eq!(sorted(back), sorted(rects), "shapes on {}/{}", key.0, key.1);
    }
}

#[test]
fn boundaries_are_closed_rectangles() {
    let gds = written_and_read(bitcell::NAME);
    let st = &gds.structs[0];
    let mut count = 0;
    for elem in &st.elems {
        if let GdsElement::GdsBoundary(b) = elem {
            assert_eq!(b.xy.len(), 5, "boundary on {}/{}", b.layer, b.datatype);
            assert_eq!(b.xy[0], b.xy[4], "boundary on {}/{} is not closed", b.layer, b.datatype);
            for pair in b.xy.windows(2) {
                let (a, b) = (&pair[0], &pair[1]);
                assert!((a.x == b.x) != (a.y == b.y), "edge {a:?} to {b:?} is not axis-parallel");
            }
            count += 1;
        }
    }
    assert!(count > 0);
}

fn gds_orientation(strans: Option<&GdsStrans>) -> &'static str {
    let Some(strans) = strans else {
        return "R0";
    };
    assert!(strans.mag.is_none_or(|m| m == 1.0), "magnified reference");
    assert!(!strans.abs_mag && !strans.abs_angle);
    match (strans.reflected, strans.angle.unwrap_or(0.0)) {
        (false, 0.0) => "R0",
        (true, 0.0) => "MX",
        (true, 180.0) => "MY",
        (false, 180.0) => "R180",
        other => panic!("unexpected reflection and angle {other:?}"),
    }
}

/// GDS reflects about the x axis first and then rotates counter-clockwise.
fn gds_apply(strans: Option<&GdsStrans>, origin: Point, p: Point) -> Point {
    let (reflected, angle) = strans.map_or((false, 0.0), |s| (s.reflected, s.angle.unwrap_or(0.0)));
    let y = if reflected { -p.y } else { p.y };
    let (x, y) = match angle {
        0.0 => (p.x, y),
        90.0 => (-y, p.x),
        180.0 => (-p.x, -y),
        270.0 => (y, -p.x),
        _ => panic!("angle {angle}"),
    };
    Point::new(origin.x + x, origin.y + y)
}

#[test]
fn array_places_four_mirrored_bitcells() {
    let gds = written_and_read(&small_array().name());
    let st = gds.structs.iter().find(|s| s.name == "regfile_bitcell_2x2").expect("array struct");

    let refs: Vec<_> = st
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r),
            _ => None,
        })
        .collect();
    assert_eq!(refs.len(), 4);
    assert!(st.elems.iter().all(|e| !matches!(e, GdsElement::GdsArrayRef(_))));

    let mut placed = Vec::new();
    for r in &refs {
        assert_eq!(r.name, bitcell::NAME);
        let origin = Point::new(r.xy.x as Coord, r.xy.y as Coord);
        let strans = r.strans.as_ref();
        let a = gds_apply(strans, origin, Point::new(0, 0));
        let b = gds_apply(strans, origin, Point::new(WIDTH, HEIGHT));
        let outline = Rect::new(a.x, a.y, b.x, b.y);
        let quadrant = ((outline.y0 / HEIGHT) as usize, (outline.x0 / WIDTH) as usize);
        placed.push((quadrant, gds_orientation(strans), outline));
    }
    placed.sort_by_key(|p| p.0);

    let expected = [((0, 0), "R0"), ((0, 1), "MY"), ((1, 0), "MX"), ((1, 1), "R180")];
    for (((row, column), orientation), (quadrant, got, outline)) in expected.iter().zip(&placed) {
        assert_eq!(quadrant, &(*row, *column));
        assert_eq!(got, orientation, "bitcell at row {row}, column {column}");
        let x = *column as Coord * WIDTH;
        let y = *row as Coord * HEIGHT;
        assert_eq!(*outline, Rect::new(x, y, x + WIDTH, y + HEIGHT));
    }
}
