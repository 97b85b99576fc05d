use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // master, open while CK is low
    s.mos("master_p_data", Plvt, ["MASTER_P", "D", "VDD", "VDD"], p.pass_p.width, p.pass_p.length);
    s.mos("master_p_clock", Plvt, ["M", "CK", "MASTER_P", "VDD"], p.pass_p.width, p.pass_p.length);
    s.mos("master_n_clock", Nlvt, ["M", "CKB", "MASTER_N", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("master_n_data", Nlvt, ["MASTER_N", "D", "VSS", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("master_inv_n", Nlvt, ["MB", "M", "VSS", "VSS"], p.inv_n.width, p.inv_n.length);
    s.mos("master_inv_p", Plvt, ["MB", "M", "VDD", "VDD"], p.inv_p.width, p.inv_p.length);
    s.mos("master_hold_p_data", Plvt, ["MASTER_HOLD_P", "MB", "VDD", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("master_hold_p_clock", Plvt, ["M", "CKB", "MASTER_HOLD_P", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("master_hold_n_clock", Nlvt, ["M", "CK", "MASTER_HOLD_N", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("master_hold_n_data", Nlvt, ["MASTER_HOLD_N", "MB", "VSS", "VSS"], p.hold_n.width, p.hold_n.length);

    // slave, open while CK is high
    s.mos("slave_p_data", Plvt, ["SLAVE_P", "M", "VDD", "VDD"], p.pass_p.width, p.pass_p.length);
    s.mos("slave_p_clock", Plvt, ["S", "CKB", "SLAVE_P", "VDD"], p.pass_p.width, p.pass_p.length);
    s.mos("slave_n_clock", Nlvt, ["S", "CK", "SLAVE_N", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("slave_n_data", Nlvt, ["SLAVE_N", "M", "VSS", "VSS"], p.pass_n.width, p.pass_n.length);
    s.mos("slave_inv_n", Nlvt, ["SB", "S", "VSS", "VSS"], p.inv_n.width, p.inv_n.length);
    s.mos("slave_inv_p", Plvt, ["SB", "S", "VDD", "VDD"], p.inv_p.width, p.inv_p.length);
    s.mos("slave_hold_p_data", Plvt, ["SLAVE_HOLD_P", "SB", "VDD", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("slave_hold_p_clock", Plvt, ["S", "CK", "SLAVE_HOLD_P", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("slave_hold_n_clock", Nlvt, ["S", "CKB", "SLAVE_HOLD_N", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("slave_hold_n_data", Nlvt, ["SLAVE_HOLD_N", "SB", "VSS", "VSS"], p.hold_n.width, p.hold_n.length);

    // output
    s.mos("out_n", Nlvt, ["Q", "SB", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("out_p", Plvt, ["Q", "SB", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s
}
