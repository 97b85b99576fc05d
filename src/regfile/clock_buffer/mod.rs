//! Clock buffer: two inverters from CLK, giving CKB after the first and CK after the second.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_clock_buffer";

ports! {
    pub enum Port {
        Clk = "CLK",
        Ck = "CK",
        Ckb = "CKB",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub first_n: Size,
    pub first_p: Size,
    pub second_n: Size,
    pub second_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            first_n: Size::new(3360, 150),
            first_p: Size::new(8000, 350),
            second_n: Size::new(3360, 150),
            second_p: Size::new(8000, 350),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct ClockBuffer {
    params: Params,
}

leaf_generator!(ClockBuffer { Nlvt first_n, Plvt first_p, Nlvt second_n, Plvt second_p });
