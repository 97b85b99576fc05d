//! SKY130 layout primitives and the register file built from them.

pub mod generator;
pub mod geometry;
pub mod layout;
pub mod lef;
pub mod netlist;
pub mod output;
pub mod primitives;
pub mod regfile;
pub mod tech;
