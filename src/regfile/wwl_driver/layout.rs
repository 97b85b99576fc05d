use super::{NAME, Params, Port};
use crate::geometry::Coord;
use crate::layout::Cell;
use crate::regfile::wordline_driver::{self, Sizes, Wordline};

/// WWL leaves over the nmos, below the SEL and CK tracks.
const WWL_TRACK: (Coord, Coord) = (435, 665);

impl From<&Params> for Sizes {
    fn from(p: &Params) -> Sizes {
        Sizes {
            gate_n: p.gate_n,
            gate_p_clock: p.gate_p_clock,
            gate_p_select: p.gate_p_select,
            driver_n: p.driver_n,
            driver_p: p.driver_p,
        }
    }
}

pub(super) fn draw(p: &Params) -> Cell {
    wordline_driver::draw(NAME, &p.into(), Wordline { net: Port::Wwl.net(), track: WWL_TRACK })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wwl_meets_the_bitcell_track() {
        let cell = draw(&Params::default());
        let wwl = cell.pins.iter().find(|pin| pin.net == Port::Wwl.net()).unwrap().rect;
        assert_eq!((wwl.y0, wwl.y1, wwl.x1), (435, 665, cell.outline.unwrap().x1));
    }
}
