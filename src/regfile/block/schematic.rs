use super::{BITS, Block, Side, WRITE_ENABLE, data_in, data_out};
use std::collections::BTreeMap;

use crate::generator::Generator;
use crate::netlist::{Netlist, Subckt};
use crate::regfile::{
    address_latch, bitcell, clock_buffer, data_flop, late_clock, precharge, predecoder, row_decoder, rwl_driver, sense,
    write_driver, wwl_driver,
};

/// Every leaf subcircuit by name, added to `netlist` on the way.
struct Leaves(BTreeMap<String, Subckt>);

impl Leaves {
    fn new(netlist: &mut Netlist) -> Leaves {
        let mut found = BTreeMap::new();
        for cell in super::leaves() {
            cell.schematic(netlist);
            let subckt = netlist.subckt(&cell.name()).expect("leaf subcircuit").clone();
            found.insert(cell.name(), subckt);
        }
        Leaves(found)
    }

    fn get(&self, name: &str) -> &Subckt {
        &self.0[name]
    }
}

/// One port's decode: latches, predecoders of bits 1 and 0, the upper lines, and a decoder and driver per row.
fn decode(s: &mut Subckt, leaves: &Leaves, block: &Block, side: Side) {
    let bits = block.address_bits();
    let prefix = side.instance_prefix();
    let (ckl, cklb) = (side.late_clock(), side.late_clock_bar());

    s.instance(&format!("{prefix}late"), leaves.get(late_clock::NAME), &["CKB", &ckl, &cklb, "VDD", "VSS"]);
    if side == Side::Write {
        s.instance(
            "we_latch",
            leaves.get(address_latch::NAME),
            &["WE", "CK", "CKB", &ckl, &cklb, WRITE_ENABLE, "WE_QB", "VDD", "VSS"],
        );
    }
    for bit in 0..bits {
        let nets = [
            side.address_pin(bit),
            "CK".to_string(),
            "CKB".to_string(),
            ckl.clone(),
            cklb.clone(),
            side.address(bit, true),
            side.address(bit, false),
            "VDD".to_string(),
            "VSS".to_string(),
        ];
        s.instance(&format!("{prefix}latch{bit}"), leaves.get(address_latch::NAME), &nets);
    }

    let third = side.predecoder_enable().to_string();
    for line in 0..4 {
        let nets = [
            side.address(1, line & 2 != 0),
            side.address(0, line & 1 != 0),
            third.clone(),
            side.low_line(line),
            "VDD".to_string(),
            "VSS".to_string(),
        ];
        s.instance(&format!("{prefix}pre{line}"), leaves.get(predecoder::NAME), &nets);
    }
    if bits == 4 {
        for line in 0..block.high_lines() {
            let nets = [
                side.address(3, line & 2 != 0),
                side.address(2, line & 1 != 0),
                side.high_line(block, line),
                "VDD".to_string(),
                "VSS".to_string(),
            ];
            s.instance(&format!("{prefix}high{line}"), leaves.get(row_decoder::NAME), &nets);
        }
    }

    let driver = match side {
        Side::Read => leaves.get(rwl_driver::NAME),
        Side::Write => leaves.get(wwl_driver::NAME),
    };
    for row in 0..block.words() {
        let nets = [side.low_line(row % 4), side.high_line(block, row / 4), side.select(row)];
        s.instance(
            &format!("{prefix}dec{row}"),
            leaves.get(row_decoder::NAME),
            &[&nets[0], &nets[1], &nets[2], "VDD", "VSS"],
        );
        let nets = [side.select(row), "CK".to_string(), side.wordline(row), "VDD".to_string(), "VSS".to_string()];
        s.instance(&format!("{prefix}wl{row}"), driver, &nets);
    }
}

pub fn schematic(block: &Block, netlist: &mut Netlist) {
    let leaves = Leaves::new(netlist);
    let mut s = Subckt::new(block.name(), &block.ports());

    s.instance("clock", leaves.get(clock_buffer::NAME), &["CLK", "CK", "CKB", "VDD", "VSS"]);
    decode(&mut s, &leaves, block, Side::Read);
    decode(&mut s, &leaves, block, Side::Write);

    for row in 0..block.words() {
        for bit in 0..BITS {
            let nets = [
                format!("WBL{bit}"),
                format!("WBLB{bit}"),
                format!("RBL{bit}"),
                Side::Write.wordline(row),
                Side::Read.wordline(row),
                "VDD".to_string(),
                "VSS".to_string(),
            ];
            s.instance(&format!("bit_{row}_{bit}"), leaves.get(bitcell::NAME), &nets);
        }
    }

    for bit in 0..BITS {
        let (wbl, wblb, rbl) = (format!("WBL{bit}"), format!("WBLB{bit}"), format!("RBL{bit}"));
        let (data, so) = (format!("WD{bit}"), format!("SO{bit}"));
        s.instance(
            &format!("flop{bit}"),
            leaves.get(data_flop::NAME),
            &[&data_in(bit), "CK", "CKB", &data, "VDD", "VSS"],
        );
        s.instance(&format!("write{bit}"), leaves.get(write_driver::NAME), &[&data, &wbl, &wblb, "VDD", "VSS"]);
        s.instance(&format!("precharge{bit}"), leaves.get(precharge::NAME), &[&rbl, "CK", &so, "VDD", "VSS"]);
        let nets = [rbl.as_str(), "CK", "CKB", &so, &data_out(bit), "VDD", "VSS"];
        s.instance(&format!("sense{bit}"), leaves.get(sense::NAME), &nets);
    }
    netlist.add(s);
}

#[cfg(test)]
mod tests {
    use super::*;

    fn subckt(words: usize) -> Subckt {
        let block = Block::new(words).unwrap();
        let mut netlist = Netlist::default();
        block.schematic(&mut netlist);
        netlist.subckt(&block.name()).unwrap().clone()
    }

    fn count(s: &Subckt, cell: &str) -> usize {
        s.instances.iter().filter(|i| i.subckt == cell).count()
    }

    #[test]
    fn cell_counts_of_the_8x8_block() {
        let s = subckt(8);
        assert_eq!(count(&s, bitcell::NAME), 64);
        assert_eq!(count(&s, address_latch::NAME), 7);
        assert_eq!(count(&s, late_clock::NAME), 2);
        assert_eq!(count(&s, clock_buffer::NAME), 1);
        assert_eq!(count(&s, predecoder::NAME), 8);
        assert_eq!(count(&s, row_decoder::NAME), 16);
        assert_eq!(count(&s, rwl_driver::NAME), 8);
        assert_eq!(count(&s, wwl_driver::NAME), 8);
        for cell in [data_flop::NAME, write_driver::NAME, precharge::NAME, sense::NAME] {
            assert_eq!(count(&s, cell), BITS, "{cell}");
        }
    }

    #[test]
    fn deeper_blocks_add_upper_predecoders() {
        let s = subckt(13);
        assert_eq!(count(&s, address_latch::NAME), 9);
        assert_eq!(count(&s, row_decoder::NAME), 2 * 13 + 2 * 4);
        let s = subckt(9);
        assert_eq!(count(&s, row_decoder::NAME), 2 * 9 + 2 * 3);
        let s = subckt(4);
        assert_eq!(count(&s, row_decoder::NAME), 2 * 4);
        assert_eq!(count(&s, address_latch::NAME), 5);
    }

    #[test]
    fn row_5_of_8_takes_line_1_and_bit_2() {
        let s = subckt(8);
        let decoder = s.instances.iter().find(|i| i.name == "rdec5").unwrap();
        assert_eq!(decoder.nets, ["RP1", "RA2", "RSEL5", "VDD", "VSS"]);
        let decoder = s.instances.iter().find(|i| i.name == "wdec2").unwrap();
        assert_eq!(decoder.nets, ["WP2", "WA2_B", "WSEL2", "VDD", "VSS"]);
        let predecoder = s.instances.iter().find(|i| i.name == "wpre1").unwrap();
        assert_eq!(predecoder.nets, ["WA1_B", "WA0", "WE_Q", "WP1", "VDD", "VSS"]);
        let predecoder = s.instances.iter().find(|i| i.name == "rpre2").unwrap();
        assert_eq!(predecoder.nets, ["RA1", "RA0_B", "VDD", "RP2", "VDD", "VSS"]);
    }

    #[test]
    fn four_words_tie_the_upper_line_to_vdd() {
        let s = subckt(4);
        let decoder = s.instances.iter().find(|i| i.name == "rdec3").unwrap();
        assert_eq!(decoder.nets, ["RP3", "VDD", "RSEL3", "VDD", "VSS"]);
    }
}
