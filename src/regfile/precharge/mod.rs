//! Read bitline precharge, on while CK is low, and the keeper that SO holds on while RBL is high.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_precharge";

ports! {
    pub enum Port {
        Rbl = "RBL",
        Ck = "CK",
        So = "SO",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub precharge: Size,
    pub keeper: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params { precharge: Size::new(1260, 350), keeper: Size::new(420, 1000) }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Precharge {
    params: Params,
}

leaf_generator!(Precharge { Plvt precharge, Plvt keeper });
