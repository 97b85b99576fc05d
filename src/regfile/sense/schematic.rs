use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // sense inverter, SO rises as RBL falls
    s.mos("sense_n", Nlvt, ["SO", "RBL", "VSS", "VSS"], p.sense_n.width, p.sense_n.length);
    s.mos("sense_p", Plvt, ["SO", "RBL", "VDD", "VDD"], p.sense_p.width, p.sense_p.length);

    // clocked inverter into the latch, on while CK is high
    s.mos("pass_n_data", Nlvt, ["LATCH", "SO", "PASS_N", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("pass_n_clock", Nlvt, ["PASS_N", "CK", "VSS", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("pass_p_data", Plvt, ["LATCH", "SO", "PASS_P", "VDD"], p.pass_p.width, p.pass_p.length);
    s.mos("pass_p_clock", Plvt, ["PASS_P", "CKB", "VDD", "VDD"], p.pass_p.width, p.pass_p.length);

    // feedback inverter and the clocked inverter that closes the loop while CK is low
    s.mos("hold_n", Nlvt, ["LATCH_B", "LATCH", "VSS", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("hold_p", Plvt, ["LATCH_B", "LATCH", "VDD", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("hold_n_data", Nlvt, ["LATCH", "LATCH_B", "HOLD_N", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("hold_n_clock", Nlvt, ["HOLD_N", "CKB", "VSS", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("hold_p_data", Plvt, ["LATCH", "LATCH_B", "HOLD_P", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("hold_p_clock", Plvt, ["HOLD_P", "CK", "VDD", "VDD"], p.hold_p.width, p.hold_p.length);

    // RDATA driver, high when the cell read holds a 1
    s.mos("out_n", Nlvt, ["RDATA", "LATCH", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("out_p", Plvt, ["RDATA", "LATCH", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s
}
