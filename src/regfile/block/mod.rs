//! The register file block: the bitcell array with its row, column, address and clock periphery.

mod layout;
mod schematic;

use crate::generator::{Generator, ParamError};
use crate::layout::{Library, Pin};
use crate::lef::{LefPort, PinDirection, PinUse};
use crate::netlist::Netlist;

use super::{MAX_WORDS, MIN_WORDS};

pub use layout::{Floorplan, Placed};

/// Bits of a word, one column each.
pub const BITS: usize = 8;

/// Words of a block, checked against the range that the tiler is drawn for.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Block {
    words: usize,
}

impl Block {
    pub fn new(words: usize) -> Result<Block, ParamError> {
        if !(MIN_WORDS..=MAX_WORDS).contains(&words) {
            return Err(ParamError::new(
                &format!("regfile_{words}x{BITS}"),
                format!("{words} words, outside {MIN_WORDS} to {MAX_WORDS}"),
            ));
        }
        Ok(Block { words })
    }

    pub fn words(&self) -> usize {
        self.words
    }

    /// Address bits of each port: two for the predecoded pair and one more for each doubling past 4 words.
    pub fn address_bits(&self) -> usize {
        let mut bits = 2;
        while (1 << bits) < self.words {
            bits += 1;
        }
        bits
    }

    /// Lines of the upper address bits that the row decoders take: one per group of 4 rows.
    pub fn high_lines(&self) -> usize {
        self.words.div_ceil(4)
    }

    /// The drawn block and where its cells and ring went; the leaf cells are added to `library`.
    pub fn floorplan(&self, library: &mut Library) -> (crate::layout::Cell, Floorplan) {
        layout::build(self, library)
    }

    /// Ports with the direction and use that the LEF gives them.
    pub fn lef_ports(&self) -> Vec<LefPort> {
        self.ports()
            .into_iter()
            .map(|net| {
                let (direction, role) = match net.as_str() {
                    "VDD" => (PinDirection::Inout, PinUse::Power),
                    "VSS" => (PinDirection::Inout, PinUse::Ground),
                    n if n.starts_with("RDATA") => (PinDirection::Output, PinUse::Signal),
                    _ => (PinDirection::Input, PinUse::Signal),
                };
                LefPort::new(net, direction, role)
            })
            .collect()
    }
}

/// The two ports' decode paths, each with its own latches, predecoders and row periphery.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Read,
    Write,
}

impl Side {
    fn prefix(self) -> &'static str {
        match self {
            Side::Read => "R",
            Side::Write => "W",
        }
    }

    /// Start of the instance names of this port's cells.
    pub fn instance_prefix(self) -> &'static str {
        match self {
            Side::Read => "r",
            Side::Write => "w",
        }
    }

    /// Third input of the predecoders: the latched WE on the write port, so that a write line is high only
    /// for a write.
    pub fn predecoder_enable(self) -> &'static str {
        match self {
            Side::Read => "VDD",
            Side::Write => WRITE_ENABLE,
        }
    }

    /// Address input pin of bit `bit`.
    pub fn address_pin(self, bit: usize) -> String {
        match self {
            Side::Read => format!("RADDR[{bit}]"),
            Side::Write => format!("WADDR[{bit}]"),
        }
    }

    /// Latched address bit, true or complement.
    pub fn address(self, bit: usize, value: bool) -> String {
        let suffix = if value { "" } else { "_B" };
        format!("{}A{bit}{suffix}", self.prefix())
    }

    /// Line of the two lowest address bits that is high for `line` (0 to 3).
    pub fn low_line(self, line: usize) -> String {
        format!("{}P{line}", self.prefix())
    }

    /// Line of the upper address bits that is high for rows 4 `line` to 4 `line` + 3. With two address
    /// bits there is one such line and it is VDD; with three it is the latched bit 2 itself.
    pub fn high_line(self, block: &Block, line: usize) -> String {
        match block.address_bits() {
            2 => "VDD".to_string(),
            3 => self.address(2, line == 1),
            _ => format!("{}H{line}", self.prefix()),
        }
    }

    pub fn select(self, row: usize) -> String {
        format!("{}SEL{row}", self.prefix())
    }

    pub fn wordline(self, row: usize) -> String {
        format!("{}WL{row}", self.prefix())
    }

    pub fn late_clock(self) -> String {
        format!("{}CKL", self.prefix())
    }

    pub fn late_clock_bar(self) -> String {
        format!("{}CKLB", self.prefix())
    }
}

/// Latched write enable, the predecoders' third input on the write port.
pub const WRITE_ENABLE: &str = "WE_Q";

pub fn data_in(bit: usize) -> String {
    format!("WDATA[{bit}]")
}

pub fn data_out(bit: usize) -> String {
    format!("RDATA[{bit}]")
}

/// The leaf cells that the block places, each with its default sizes.
fn leaves() -> Vec<Box<dyn Generator>> {
    use crate::regfile::{
        address_latch, bitcell, clock_buffer, data_flop, late_clock, precharge, predecoder, row_decoder, rwl_driver,
        sense, write_driver, wwl_driver,
    };
    vec![
        Box::new(bitcell::Bitcell::default()),
        Box::new(clock_buffer::ClockBuffer::default()),
        Box::new(late_clock::LateClock::default()),
        Box::new(address_latch::AddressLatch::default()),
        Box::new(predecoder::Predecoder::default()),
        Box::new(row_decoder::RowDecoder::default()),
        Box::new(rwl_driver::RwlDriver::default()),
        Box::new(wwl_driver::WwlDriver::default()),
        Box::new(data_flop::DataFlop::default()),
        Box::new(write_driver::WriteDriver::default()),
        Box::new(precharge::Precharge::default()),
        Box::new(sense::Sense::default()),
    ]
}

impl Generator for Block {
    fn name(&self) -> String {
        format!("regfile_{}x{BITS}", self.words)
    }

    fn ports(&self) -> Vec<String> {
        let bits = self.address_bits();
        let mut ports = vec!["CLK".to_string(), "WE".to_string()];
        ports.extend((0..bits).rev().map(|bit| Side::Write.address_pin(bit)));
        ports.extend((0..BITS).rev().map(data_in));
        ports.extend((0..bits).rev().map(|bit| Side::Read.address_pin(bit)));
        ports.extend((0..BITS).rev().map(data_out));
        ports.push("VDD".to_string());
        ports.push("VSS".to_string());
        ports
    }

    fn schematic(&self, netlist: &mut Netlist) {
        schematic::schematic(self, netlist);
    }

    fn layout(&self, library: &mut Library) -> Vec<Pin> {
        layout::draw(self, library)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn depths_outside_the_range_are_refused() {
        for words in [0, 3, 17] {
            let error = Block::new(words).unwrap_err();
            assert!(error.to_string().contains("outside 4 to 16"), "{error}");
        }
        for words in MIN_WORDS..=MAX_WORDS {
            assert!(Block::new(words).is_ok());
        }
    }

    #[test]
    fn address_bits_and_high_lines_follow_the_depth() {
        let expect = [(4, 2, 1), (5, 3, 2), (8, 3, 2), (9, 4, 3), (12, 4, 3), (13, 4, 4), (16, 4, 4)];
        for (words, bits, lines) in expect {
            let block = Block::new(words).unwrap();
            assert_eq!((block.address_bits(), block.high_lines()), (bits, lines), "{words} words");
        }
    }

    #[test]
    fn ports_of_the_8x8_block() {
        let ports = Block::new(8).unwrap().ports().join(" ");
        assert_eq!(
            ports,
            "CLK WE WADDR[2] WADDR[1] WADDR[0] WDATA[7] WDATA[6] WDATA[5] WDATA[4] WDATA[3] WDATA[2] WDATA[1] \
             WDATA[0] RADDR[2] RADDR[1] RADDR[0] RDATA[7] RDATA[6] RDATA[5] RDATA[4] RDATA[3] RDATA[2] RDATA[1] \
             RDATA[0] VDD VSS"
        );
    }
}
