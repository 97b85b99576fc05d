//! Late clock tap for the address latches: CKL rises as CKB falls and falls a set delay after CKB rises.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_late_clock";

ports! {
    pub enum Port {
        Ckb = "CKB",
        Ckl = "CKL",
        Cklb = "CKLB",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub delay_n: Size,
    pub delay_p: Size,
    pub delayed_n: Size,
    /// long and narrow, so that the delayed CKB rises late
    pub delayed_p: Size,
    /// each of the two series devices of the NAND
    pub ckl_n: Size,
    /// each of the two parallel devices of the NAND
    pub ckl_p: Size,
    pub cklb_n: Size,
    pub cklb_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            delay_n: Size::new(840, 150),
            delay_p: Size::new(840, 1000),
            delayed_n: Size::new(840, 150),
            delayed_p: Size::new(420, 550),
            ckl_n: Size::new(1680, 150),
            ckl_p: Size::new(1680, 1000),
            cklb_n: Size::new(840, 150),
            cklb_p: Size::new(1680, 350),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct LateClock {
    params: Params,
}

leaf_generator!(LateClock {
    Nlvt delay_n, Plvt delay_p,
    Nlvt delayed_n, Plvt delayed_p,
    Nlvt ckl_n, Plvt ckl_p,
    Nlvt cklb_n, Plvt cklb_p,
});
