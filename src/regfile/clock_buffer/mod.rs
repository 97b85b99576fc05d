//! Clock buffer: two inverters from CLK, giving CKB after the first and CK after the second.

mod layout;
mod schematic;

use crate::generator::{ParamError, check_sizes};
use crate::tech::MosKind::{Nlvt, Plvt};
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

impl ClockBuffer {
    pub fn new(params: Params) -> Result<ClockBuffer, ParamError> {
        let p = params;
        check_sizes(NAME, &[(Nlvt, p.first_n), (Plvt, p.first_p), (Nlvt, p.second_n), (Plvt, p.second_p)])?;
        Ok(ClockBuffer { params })
    }
}

leaf_generator!(ClockBuffer);
