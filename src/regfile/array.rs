//! Bitcell arrays: rows mirrored about their long edge, columns about their short edge.

use super::bitcell::{self, Bitcell, Port};
use crate::generator::{Generator, ParamError};
use crate::geometry::{Orientation, Rect, Transform};
use crate::layout::{Cell, Library, Pin};
use crate::netlist::{Netlist, Subckt};

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Array {
    rows: usize,
    columns: usize,
    cell: Bitcell,
}

impl Array {
    pub fn new(rows: usize, columns: usize, cell: Bitcell) -> Result<Array, ParamError> {
        if rows == 0 || columns == 0 {
            let name = format!("regfile_bitcell_{rows}x{columns}");
            return Err(ParamError::new(&name, "an array needs at least one row and one column"));
        }
        Ok(Array { rows, columns, cell })
    }
}

/// Net of a bitcell port at a given row and column of the array.
fn net(port: Port, row: usize, column: usize) -> String {
    match port {
        Port::Wbl | Port::Wblb | Port::Rbl => format!("{}{column}", port.net()),
        Port::Wwl | Port::Rwl => format!("{}{row}", port.net()),
        Port::Vdd | Port::Vss => port.net().to_string(),
    }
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

impl Generator for Array {
    fn name(&self) -> String {
        format!("regfile_bitcell_{}x{}", self.rows, self.columns)
    }

    fn ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for column in 0..self.columns {
            for port in [Port::Wbl, Port::Wblb, Port::Rbl] {
                ports.push(net(port, 0, column));
            }
        }
        for row in 0..self.rows {
            for port in [Port::Wwl, Port::Rwl] {
                ports.push(net(port, row, 0));
            }
        }
        ports.push(Port::Vdd.net().to_string());
        ports.push(Port::Vss.net().to_string());
        ports
    }

    fn schematic(&self, netlist: &mut Netlist) {
        self.cell.schematic(netlist);
        let cell = netlist.subckt(bitcell::NAME).expect("bitcell subcircuit").clone();
        let mut s = Subckt::new(self.name(), &self.ports());
        for row in 0..self.rows {
            for column in 0..self.columns {
                let nets: Vec<String> = Port::ALL.iter().map(|&port| net(port, row, column)).collect();
                s.instance(&format!("bit_{row}_{column}"), &cell, &nets);
            }
        }
        netlist.add(s);
    }

    /// Every bitcell pin is copied up under its array net, except where a pin of that net already overlaps it.
    fn layout(&self, library: &mut Library) -> Vec<Pin> {
        let tile_pins = self.cell.layout(library);

        let mut cell = Cell::new(self.name());
        let (w, h) = (bitcell::layout::WIDTH, bitcell::layout::HEIGHT);
        cell.outline = Some(Rect::new(0, 0, w * self.columns as i64, h * self.rows as i64));
        for row in 0..self.rows {
            for column in 0..self.columns {
                let t = placement(row, column);
                cell.place(bitcell::NAME, &format!("bit_{row}_{column}"), t);
                for pin in &tile_pins {
                    let port = Port::from_net(&pin.net).expect("bitcell pins name its ports");
                    let net = net(port, row, column);
                    let placed = t.apply_rect(&pin.rect);
                    let seen = cell.pins.iter().any(|p| p.net == net && p.rect.intersection(&placed).is_some());
                    if !seen {
                        cell.rect(pin.layer, placed);
                        cell.port(pin.layer, &net, placed);
                    }
                }
            }
        }
        library.add(cell)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn empty_arrays_are_refused() {
        for (rows, columns) in [(0, 3), (3, 0)] {
            let error = Array::new(rows, columns, Bitcell::default()).unwrap_err();
            assert!(error.to_string().contains("at least one row"), "{error}");
        }
        assert!(Array::new(1, 1, Bitcell::default()).is_ok());
    }
}
