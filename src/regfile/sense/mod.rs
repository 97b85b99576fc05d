//! Sense inverter on RBL, a latch that is transparent while CK is high, and the RDATA driver.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_sense";

ports! {
    pub enum Port {
        Rbl = "RBL",
        Ck = "CK",
        Ckb = "CKB",
        So = "SO",
        Rdata = "RDATA",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub sense_n: Size,
    pub sense_p: Size,
    /// each device of the clocked inverter from SO into the latch
    pub pass_n: Size,
    pub pass_p: Size,
    /// each device of the latch's feedback inverter and its clocked inverter
    pub hold_n: Size,
    pub hold_p: Size,
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            sense_n: Size::new(420, 150),
            sense_p: Size::new(2000, 350),
            pass_n: Size::new(1680, 150),
            pass_p: Size::new(2000, 350),
            hold_n: Size::new(420, 150),
            hold_p: Size::new(420, 350),
            out_n: Size::new(1680, 150),
            out_p: Size::new(4000, 350),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Sense {
    params: Params,
}

leaf_generator!(Sense {
    Nlvt sense_n, Plvt sense_p,
    Nlvt pass_n, Plvt pass_p,
    Nlvt hold_n, Plvt hold_p,
    Nlvt out_n, Plvt out_p,
});
