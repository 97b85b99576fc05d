//! Write wordline gate and driver: WWL rises while both SEL and CK are high.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_wwl_driver";

ports! {
    pub enum Port {
        Sel = "SEL",
        Ck = "CK",
        Wwl = "WWL",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    /// each of the two series devices of the NAND
    pub gate_n: Size,
    /// on while CLK is low, so it keeps the short length and closes WWL quickly
    pub gate_p_clock: Size,
    pub gate_p_select: Size,
    pub driver_n: Size,
    pub driver_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            gate_n: Size::new(1680, 150),
            gate_p_clock: Size::new(1680, 350),
            gate_p_select: Size::new(840, 1000),
            driver_n: Size::new(840, 150),
            driver_p: Size::new(4000, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct WwlDriver {
    params: Params,
}

leaf_generator!(WwlDriver {
    Nlvt gate_n, Plvt gate_p_clock,
    Plvt gate_p_select, Nlvt driver_n,
    Plvt driver_p,
});
