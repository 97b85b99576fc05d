//! The 8T bitcell: a latch of two inverters, a write port on WBL and WBLB, and a read stack on RBL.

pub mod layout;
mod schematic;

pub use layout::layout;
pub use schematic::schematic;

use crate::geometry::Coord;

pub const NAME: &str = "regfile_bitcell";
pub const PORTS: [&str; 7] = ["WBL", "WBLB", "RBL", "WWL", "RWL", "VDD", "VSS"];

/// Width and length of one device, in nm.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Size {
    pub width: Coord,
    pub length: Coord,
}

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
