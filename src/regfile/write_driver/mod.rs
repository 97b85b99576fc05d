//! Write driver: WBL follows D and WBLB its complement, at full swing.

mod layout;
mod schematic;

use crate::tech::Size;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_write_driver";

ports! {
    pub enum Port {
        D = "D",
        Wbl = "WBL",
        Wblb = "WBLB",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub input_n: Size,
    pub input_p: Size,
    /// each of the two bitline drivers
    pub driver_n: Size,
    pub driver_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            input_n: Size::new(840, 150),
            input_p: Size::new(1680, 1000),
            driver_n: Size::new(1680, 150),
            driver_p: Size::new(1680, 1000),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct WriteDriver {
    params: Params,
}

leaf_generator!(WriteDriver { Nlvt input_n, Plvt input_p, Nlvt driver_n, Plvt driver_p });
