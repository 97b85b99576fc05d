//! Address latch: a transmission gate from D, open only while CK and the late tap CKL are both low.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_address_latch";

ports! {
    pub enum Port {
        D = "D",
        Ck = "CK",
        Ckb = "CKB",
        Ckl = "CKL",
        Cklb = "CKLB",
        Q = "Q",
        Qb = "QB",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    /// each of the two series devices on either side of the input transmission gate
    pub input_n: Size,
    /// on while CLK is low, so it keeps the short length
    pub input_p: Size,
    /// each device of the feedback stage
    pub hold_n: Size,
    pub hold_p: Size,
    /// Q and QB inverters
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            input_n: Size::new(840, 150),
            input_p: Size::new(1000, 350),
            hold_n: Size::new(420, 150),
            hold_p: Size::new(420, 1000),
            out_n: Size::new(840, 150),
            out_p: Size::new(3000, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct AddressLatch {
    params: Params,
}

leaf_generator!(AddressLatch {
    Nlvt input_n, Plvt input_p,
    Nlvt hold_n, Plvt hold_p,
    Nlvt out_n, Plvt out_p,
});
