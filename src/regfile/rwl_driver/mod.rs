//! Read wordline gate and driver: RWL rises while both SEL and CK are high.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_rwl_driver";

ports! {
    pub enum Port {
        Sel = "SEL",
        Ck = "CK",
        Rwl = "RWL",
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
    pub driver_n: Size,
    pub driver_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            gate_n: Size::new(2520, 150),
            gate_p: Size::new(840, 350),
            driver_n: Size::new(840, 150),
            driver_p: Size::new(4000, 350),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct RwlDriver {
    params: Params,
}

leaf_generator!(RwlDriver { Nlvt gate_n, Plvt gate_p, Nlvt driver_n, Plvt driver_p });
