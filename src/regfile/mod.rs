//! The register file: bitcell, periphery and tiler.

pub mod array;
pub mod bitcell;

/// Words a register file may have.
pub const MIN_WORDS: usize = 4;
pub const MAX_WORDS: usize = 16;
