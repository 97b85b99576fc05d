//! The register file: bitcell, periphery and tiler.

pub mod array;
pub mod bitcell;
pub mod clock_buffer;
pub mod precharge;
mod row_cell;
pub mod rwl_driver;
pub mod sense;

use crate::generator::Generator;

/// Words a register file may have.
pub const MIN_WORDS: usize = 4;
pub const MAX_WORDS: usize = 16;

/// Every cell that the front end writes, each after the cells it places.
pub fn cells() -> Vec<Box<dyn Generator>> {
    let bitcell = bitcell::Bitcell::default();
    let small = array::Array::new(3, 3, bitcell).expect("3x3 array");
    vec![
        Box::new(bitcell),
        Box::new(small),
        Box::new(clock_buffer::ClockBuffer::new(Default::default()).expect("clock buffer sizes")),
        Box::new(rwl_driver::RwlDriver::new(Default::default()).expect("RWL driver sizes")),
        Box::new(precharge::Precharge::new(Default::default()).expect("precharge sizes")),
        Box::new(sense::Sense::new(Default::default()).expect("sense sizes")),
    ]
}
