use super::{NAME, Params, Port};
use crate::geometry::Coord;
use crate::layout::Cell;
use crate::regfile::and_gate::{AndGate, Input};
use crate::regfile::row_cell::{GATE_CONTACT_Y, TAP_X};

/// Inputs from the left: pin column and met2 track.
const INPUTS: [(Port, Coord, Coord); 3] =
    [(Port::A, TAP_X, GATE_CONTACT_Y), (Port::B, TAP_X + 340, 700), (Port::C, TAP_X + 680, 2000)];

/// Nodes of the nmos stack from the NAND output down to the one above VSS.
const NODES: [&str; 3] = ["YB", "NA", "NB"];

fn gate(p: &Params) -> AndGate {
    AndGate {
        name: NAME,
        gate_n: p.gate_n,
        gate_p: p.gate_p,
        out_n: p.out_n,
        out_p: p.out_p,
        inputs: INPUTS.iter().map(|&(port, column, track)| Input { net: port.net(), column, track }).collect(),
        nodes: &NODES,
        output: Port::Y.net(),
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
            gate_n: Size::new(840, 150),
            gate_p: Size::new(840, 1000),
            out_n: Size::new(840, 150),
            out_p: Size::new(1000, 1000),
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
        checks::wide_nmos_splits_into_islands_of_equal_fingers(&gate(&Params::default()), (2, 630), 3);
    }
}
