//! Row decoder gate: SEL is the AND of two predecoded lines.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_row_decoder";

ports! {
    pub enum Port {
        A = "A",
        B = "B",
        Sel = "SEL",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    /// each of the two series devices of the NAND
    pub gate_n: Size,
    /// each of the two parallel devices of the NAND
    pub gate_p: Size,
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            gate_n: Size::new(840, 150),
            gate_p: Size::new(840, 1000),
            out_n: Size::new(840, 150),
            out_p: Size::new(1000, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct RowDecoder {
    params: Params,
}

leaf_generator!(RowDecoder { Nlvt gate_n, Plvt gate_p, Nlvt out_n, Plvt out_p });
