use doorport_tiler::generator::{Generator, port_mismatches};
use doorport_tiler::geometry::Rect;
use doorport_tiler::layout::Library;
use doorport_tiler::netlist::Netlist;
use doorport_tiler::regfile::bitcell::layout::{HEIGHT, WIDTH};
use doorport_tiler::regfile::block::{BITS, Block, Floorplan};
use doorport_tiler::regfile::{MAX_WORDS, MIN_WORDS, data_flop, precharge, row_decoder, rwl_driver, sense, wwl_driver};
use doorport_tiler::tech::Layer;

fn plan(words: usize) -> (Library, doorport_tiler::layout::Cell, Floorplan) {
    let block = Block::new(words).unwrap();
    let mut library = Library::new("doorport_tiler");
    let (cell, plan) = block.floorplan(&mut library);
    (library, cell, plan)
}

fn placed(plan: &Floorplan, name: &str) -> Rect {
    plan.placed.iter().find(|p| p.name == name).unwrap_or_else(|| panic!("no {name}")).rect
}

fn touches_edge(rect: &Rect, outline: &Rect) -> bool {
    rect.x0 == outline.x0 || rect.x1 == outline.x1 || rect.y0 == outline.y0 || rect.y1 == outline.y1
}

#[test]
fn every_depth_keeps_the_bitcell_pitch() {
    for words in MIN_WORDS..=MAX_WORDS {
        let (_, _, plan) = plan(words);
        let origin = placed(&plan, "bit_0_0");
        for row in 0..words {
            for bit in 0..BITS {
                let r = placed(&plan, &format!("bit_{row}_{bit}"));
                let x = origin.x0 + bit as i64 * WIDTH;
                let y = origin.y0 + row as i64 * HEIGHT;
                assert_eq!(r, Rect::new(x, y, x + WIDTH, y + HEIGHT), "{words} words, bit {row} {bit}");
            }
            let cell = placed(&plan, &format!("bit_{row}_0"));
            let read = placed(&plan, &format!("rwl{row}"));
            let write = placed(&plan, &format!("wwl{row}"));
            assert_eq!((read.x1, read.y0, read.y1), (cell.x0, cell.y0, cell.y1), "{words} words, RWL driver {row}");
            let last = placed(&plan, &format!("bit_{row}_{}", BITS - 1));
            assert_eq!((write.x0, write.y0, write.y1), (last.x1, last.y0, last.y1), "{words} words, WWL driver {row}");
            assert_eq!(placed(&plan, &format!("rdec{row}")).x1, read.x0);
            assert_eq!(placed(&plan, &format!("wdec{row}")).x0, write.x1);
        }
        for bit in 0..BITS {
            let column = placed(&plan, &format!("bit_0_{bit}"));
            let pre = placed(&plan, &format!("precharge{bit}"));
            let sense = placed(&plan, &format!("sense{bit}"));
            assert_eq!((pre.x0, pre.x1, pre.y1), (column.x0, column.x1, column.y0), "{words} words, precharge {bit}");
            assert_eq!((sense.x0, sense.x1, sense.y1), (pre.x0, pre.x1, pre.y0), "{words} words, sense {bit}");
            let write = placed(&plan, &format!("write{bit}"));
            let flop = placed(&plan, &format!("flop{bit}"));
            assert_eq!((write.x0, write.x1), (column.x0, column.x1));
            assert_eq!(flop.y0, write.y1);
        }
    }
}

#[test]
fn placed_cells_do_not_overlap_and_lie_inside_the_ring() {
    for words in MIN_WORDS..=MAX_WORDS {
        let (_, _, plan) = plan(words);
        for (i, a) in plan.placed.iter().enumerate() {
            assert!(plan.ring.contains(&a.rect), "{words} words: {} outside the ring", a.name);
            for b in &plan.placed[i + 1..] {
                let overlap = a.rect.intersection(&b.rect).is_some_and(|r| r.width() > 0 && r.height() > 0);
                assert!(!overlap, "{words} words: {} overlaps {}", a.name, b.name);
            }
        }
        assert!(plan.outline.contains(&plan.ring));
        assert_eq!((plan.outline.x0, plan.outline.y0), (0, 0));
    }
}

#[test]
fn pins_are_on_met2_at_the_edge_and_match_the_schematic() {
    for words in MIN_WORDS..=MAX_WORDS {
        let block = Block::new(words).unwrap();
        let (_, cell, plan) = plan(words);
        for pin in &cell.pins {
            assert_eq!(pin.layer, Layer::Met2, "{words} words: {}", pin.net);
            assert!(touches_edge(&pin.rect, &plan.outline), "{words} words: {} at {:?}", pin.net, pin.rect);
        }
        let mut netlist = Netlist::default();
        block.schematic(&mut netlist);
        let subckt = netlist.subckt(&block.name()).unwrap();
        let found = port_mismatches(&block.ports(), subckt, &cell, &cell.pins);
        assert!(found.is_empty(), "{words} words: {found:?}");
    }
}

#[test]
fn data_pins_sit_over_their_columns() {
    for words in [4, 8, 16] {
        let (_, cell, plan) = plan(words);
        for bit in 0..BITS {
            let column = placed(&plan, &format!("bit_0_{bit}"));
            for (net, edge) in [(format!("WDATA[{bit}]"), plan.outline.y1), (format!("RDATA[{bit}]"), plan.outline.y0)]
            {
                let pin = cell.pins.iter().find(|p| p.net == net).unwrap();
                assert!(pin.rect.x0 >= column.x0 && pin.rect.x1 <= column.x1, "{words} words: {net}");
                assert!(pin.rect.y0 == edge || pin.rect.y1 == edge, "{words} words: {net}");
            }
        }
    }
}

#[test]
fn depth_changes_only_the_rows_and_the_decode() {
    let count = |plan: &Floorplan, cell: &str| plan.placed.iter().filter(|p| p.cell == cell).count();
    for (words, high) in [(4, 0), (8, 0), (9, 3), (16, 4)] {
        let (_, _, plan) = plan(words);
        assert_eq!(count(&plan, rwl_driver::NAME), words);
        assert_eq!(count(&plan, wwl_driver::NAME), words);
        assert_eq!(count(&plan, row_decoder::NAME), 2 * words + 2 * high);
        for cell in [precharge::NAME, sense::NAME, data_flop::NAME] {
            assert_eq!(count(&plan, cell), BITS);
        }
    }
}
