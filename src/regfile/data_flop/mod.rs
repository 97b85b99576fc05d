//! Write data flop: master open while CK is low, slave while CK is high, so Q takes D at the rising edge.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_data_flop";

ports! {
    pub enum Port {
        D = "D",
        Ck = "CK",
        Ckb = "CKB",
        Q = "Q",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    /// clocked inverters of the master and the slave
    pub pass_n: Size,
    pub pass_p: Size,
    /// clocked feedback inside each latch
    pub hold_n: Size,
    pub hold_p: Size,
    /// inverter of each latch, on the way to Q
    pub inv_n: Size,
    pub inv_p: Size,
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            pass_n: Size::new(420, 150),
            pass_p: Size::new(1000, 1000),
            hold_n: Size::new(420, 150),
            hold_p: Size::new(420, 1000),
            inv_n: Size::new(420, 150),
            inv_p: Size::new(840, 1000),
            out_n: Size::new(840, 150),
            out_p: Size::new(1680, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct DataFlop {
    params: Params,
}

leaf_generator!(DataFlop {
    Nlvt pass_n, Plvt pass_p,
    Nlvt hold_n, Plvt hold_p,
    Nlvt inv_n, Plvt inv_p,
    Nlvt out_n, Plvt out_p,
});
