use super::{NAME, Params, Port};
use crate::geometry::Coord;
use crate::layout::Cell;
use crate::regfile::and_gate::{AndGate, Input};
use crate::regfile::row_cell::{GATE_CONTACT_Y, TAP_X};

/// Inputs from the left: pin column and met2 track.
const INPUTS: [(Port, Coord, Coord); 2] = [(Port::A, TAP_X, GATE_CONTACT_Y), (Port::B, TAP_X + 340, 700)];

/// Nodes of the nmos stack from the NAND output down to the one above VSS.
const NODES: [&str; 2] = ["SELB", "NA"];

fn gate(p: &Params) -> AndGate {
    AndGate {
        name: NAME,
        gate_n: p.gate_n,
        gate_p: p.gate_p,
        out_n: p.out_n,
        out_p: p.out_p,
        inputs: INPUTS.iter().map(|&(port, column, track)| Input { net: port.net(), column, track }).collect(),
        nodes: &NODES,
        output: Port::Sel.net(),
    }
}

pub(super) fn draw(p: &Params) -> Cell {
    gate(p).draw()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::regfile::and_gate::checks;
    use crate::tech::Size;

    fn upper() -> Params {
        Params {
            gate_n: Size::new(1260, 150),
            gate_p: Size::new(840, 1000),
            out_n: Size::new(1680, 150),
            out_p: Size::new(3000, 1000),
        }
    }

    #[test]
    fn drawn_gate_holds_at_both_sizes() {
        for params in [Params::default(), upper()] {
            checks::drawn_gate(&gate(&params));
        }
    }

    #[test]
    fn wide_nmos_splits_into_islands_of_equal_fingers() {
        checks::wide_nmos_splits_into_islands_of_equal_fingers(&gate(&upper()), (2, 630), 2);
    }
}
