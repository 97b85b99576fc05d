use super::{NAME, Params, Port};
use crate::geometry::Coord;
use crate::layout::Cell;
use crate::regfile::wordline_driver::{self, Sizes, Wordline};

/// RWL shares the WLB track, to the right of the driver's gate contact.
const RWL_TRACK: (Coord, Coord) = (1825, 2055);

impl From<&Params> for Sizes {
    fn from(p: &Params) -> Sizes {
        Sizes {
            gate_n: p.gate_n,
            gate_p_clock: p.gate_p,
            gate_p_select: p.gate_p,
            driver_n: p.driver_n,
            driver_p: p.driver_p,
        }
    }
}

pub(super) fn draw(p: &Params) -> Cell {
    wordline_driver::draw(NAME, &p.into(), Wordline { net: Port::Rwl.net(), track: RWL_TRACK })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rwl_meets_the_bitcell_track() {
        let cell = draw(&Params::default());
        let rwl = cell.pins.iter().find(|pin| pin.net == Port::Rwl.net()).unwrap().rect;
        assert_eq!((rwl.y0, rwl.y1, rwl.x1), (1825, 2055, cell.outline.unwrap().x1));
    }
}
