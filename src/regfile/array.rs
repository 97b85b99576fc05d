//! Bitcell arrays: rows mirrored about their long edge, columns about their short edge.

use super::bitcell;
use crate::geometry::{Orientation, Rect, Transform};
use crate::layout::{Cell, Library};
use crate::netlist::Subckt;
use crate::tech::Layer;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct ArrayParams {
    pub rows: usize,
    pub columns: usize,
    pub cell: bitcell::Params,
}

pub fn name(p: &ArrayParams) -> String {
    format!("regfile_bitcell_{}x{}", p.rows, p.columns)
}

/// Net of a bitcell port at a given row and column of the array.
fn net(port: &str, row: usize, column: usize) -> String {
    match port {
        "WBL" | "WBLB" | "RBL" => format!("{port}{column}"),
        "WWL" | "RWL" => format!("{port}{row}"),
        _ => port.to_string(),
    }
}

pub fn ports(p: &ArrayParams) -> Vec<String> {
    let mut ports = Vec::new();
    for column in 0..p.columns {
        for port in ["WBL", "WBLB", "RBL"] {
            ports.push(net(port, 0, column));
        }
    }
    for row in 0..p.rows {
        for port in ["WWL", "RWL"] {
            ports.push(net(port, row, 0));
        }
    }
    ports.push("VDD".into());
    ports.push("VSS".into());
    ports
}

pub fn schematic(p: &ArrayParams) -> Subckt {
    let cell = bitcell::schematic(&p.cell);
    let ports = ports(p);
    let port_refs: Vec<&str> = ports.iter().map(String::as_str).collect();
    let mut s = Subckt::new(name(p), &port_refs);
    for row in 0..p.rows {
        for column in 0..p.columns {
            let nets: Vec<String> = bitcell::PORTS.iter().map(|port| net(port, row, column)).collect();
            let refs: Vec<&str> = nets.iter().map(String::as_str).collect();
            s.instance(&format!("bit_{row}_{column}"), &cell, &refs);
        }
    }
    s
}

pub fn placement(row: usize, column: usize) -> Transform {
    let (w, h) = (bitcell::layout::WIDTH, bitcell::layout::HEIGHT);
    let (row, column) = (row as i64, column as i64);
    let flip_y = row % 2 == 1;
    let flip_x = column % 2 == 1;
    let orientation = match (flip_x, flip_y) {
        (false, false) => Orientation::R0,
        (false, true) => Orientation::MX,
        (true, false) => Orientation::MY,
        (true, true) => Orientation::R180,
    };
    let x = if flip_x { (column + 1) * w } else { column * w };
    let y = if flip_y { (row + 1) * h } else { row * h };
    Transform::new(orientation, x, y)
}

/// Adds the bitcell and the array to `lib`, and returns the array's name.
pub fn layout(lib: &mut Library, p: &ArrayParams) -> String {
    let tile = bitcell::layout(&p.cell);
    let pins: Vec<(Layer, String, Rect)> = tile
        .shapes
        .iter()
        .filter(|s| matches!(s.layer, Layer::Met1Pin | Layer::Met2Pin))
        .map(|s| {
            let layer = if s.layer == Layer::Met1Pin { Layer::Met1 } else { Layer::Met2 };
            let text = tile
                .labels
                .iter()
                .find(|l| Some(l.layer) == layer.label() && s.rect.contains_point(l.at))
                .map(|l| l.text.clone())
                .expect("every pin has a label");
            (layer, text, s.rect)
        })
        .collect();
    lib.add(tile);

    let name = name(p);
    let mut cell = Cell::new(name.clone());
    let (w, h) = (bitcell::layout::WIDTH, bitcell::layout::HEIGHT);
    cell.outline = Some(Rect::new(0, 0, w * p.columns as i64, h * p.rows as i64));
    let mut labelled: Vec<(String, Rect)> = Vec::new();
    for row in 0..p.rows {
        for column in 0..p.columns {
            let t = placement(row, column);
            cell.place(bitcell::NAME, &format!("bit_{row}_{column}"), t);
            for (layer, text, rect) in &pins {
                let net = net(text, row, column);
                let placed = t.apply_rect(rect);
                let seen = labelled.iter().any(|(n, r)| *n == net && (r.contains(&placed) || placed.contains(r) || r.intersection(&placed).is_some()));
                if !seen {
                    cell.rect(*layer, placed);
                    cell.port(*layer, &net, placed);
                    labelled.push((net, placed));
                }
            }
        }
    }
    lib.add(cell);
    name
}
