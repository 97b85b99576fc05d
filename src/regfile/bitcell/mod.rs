//! The 8T bitcell: a latch of two inverters, a write port on WBL and WBLB, and a read stack on RBL.

pub mod layout;
mod schematic;

use crate::generator::ParamError;
use crate::{leaf_generator, ports};

pub const NAME: &str = "regfile_bitcell";

ports! {
    pub enum Port {
        Wbl = "WBL",
        Wblb = "WBLB",
        Rbl = "RBL",
        Wwl = "WWL",
        Rwl = "RWL",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

pub use crate::tech::Size;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub pull_down: Size,
    pub pull_up: Size,
    pub write_access: Size,
    pub read_driver: Size,
    pub read_access: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            pull_down: Size { width: 420, length: 150 },
            pull_up: Size { width: 420, length: 500 },
            write_access: Size { width: 420, length: 150 },
            read_driver: Size { width: 840, length: 150 },
            read_access: Size { width: 840, length: 150 },
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Bitcell {
    params: Params,
}

impl Bitcell {
    /// The tracks and strip origins of the layout were placed for the default sizes. Other sizes need a
    /// new floorplan, so they are refused here rather than drawn as a broken tile.
    pub fn new(params: Params) -> Result<Bitcell, ParamError> {
        if params != Params::default() {
            return Err(ParamError::new(NAME, "the floorplan is drawn for the default sizes only"));
        }
        Ok(Bitcell { params })
    }
}

leaf_generator!(Bitcell);

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn other_sizes_are_refused() {
        let mut params = Params::default();
        params.read_driver.width = 420;
        let error = Bitcell::new(params).unwrap_err();
        assert_eq!(error.to_string(), "regfile_bitcell: the floorplan is drawn for the default sizes only");
        assert_eq!(Bitcell::new(Params::default()), Ok(Bitcell::default()));
    }

    #[test]
    fn ports_read_back_from_their_nets() {
        for &port in Port::ALL {
            assert_eq!(Port::from_net(port.net()), Some(port));
        }
        assert_eq!(Port::from_net("Q"), None);
        assert_eq!(Port::names(), ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"]);
    }
}
