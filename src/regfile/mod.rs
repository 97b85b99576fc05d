//! The register file: bitcell, periphery and tiler.

pub mod array;
pub mod bitcell;
pub mod clock_buffer;
pub mod precharge;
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
        Box::new(clock_buffer::ClockBuffer::default()),
        Box::new(rwl_driver::RwlDriver::default()),
        Box::new(precharge::Precharge::default()),
        Box::new(sense::Sense::default()),
    ]
}
