//! The register file: bitcell, periphery and tiler.

pub mod address_latch;
mod and_gate;
pub mod array;
pub mod bitcell;
pub mod block;
pub mod clock_buffer;
pub mod data_flop;
pub mod late_clock;
pub mod precharge;
pub mod predecoder;
mod row_cell;
pub mod row_decoder;
pub mod rwl_driver;
pub mod sense;
mod wordline_driver;
pub mod write_driver;
pub mod wwl_driver;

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
        Box::new(late_clock::LateClock::new(Default::default()).expect("late clock sizes")),
        Box::new(address_latch::AddressLatch::new(Default::default()).expect("address latch sizes")),
        Box::new(predecoder::Predecoder::new(Default::default()).expect("predecoder sizes")),
        Box::new(row_decoder::RowDecoder::new(Default::default()).expect("row decoder sizes")),
        Box::new(wwl_driver::WwlDriver::new(Default::default()).expect("WWL driver sizes")),
        Box::new(data_flop::DataFlop::new(Default::default()).expect("data flop sizes")),
        Box::new(write_driver::WriteDriver::new(Default::default()).expect("write driver sizes")),
    ]
}
