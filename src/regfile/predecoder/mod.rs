//! Predecoder gate: Y is the AND of A, B and C.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_predecoder";

ports! {
    pub enum Port {
        A = "A",
        B = "B",
        C = "C",
        Y = "Y",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    /// each of the three series devices of the NAND
    pub gate_n: Size,
    /// each of the three parallel devices of the NAND
    pub gate_p: Size,
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            gate_n: Size::new(1260, 150),
            gate_p: Size::new(840, 1000),
            out_n: Size::new(840, 150),
            out_p: Size::new(1000, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Predecoder {
    params: Params,
}

leaf_generator!(Predecoder { Nlvt gate_n, Plvt gate_p, Nlvt out_n, Plvt out_p });
