use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // transmission gate from D, each side a series pair with the early clock next to X
    s.mos("input_n_late", Nlvt, ["INPUT_N", "CKLB", "D", "VSS"], p.input_n.width, p.input_n.length);
    s.mos("input_n_clock", Nlvt, ["X", "CKB", "INPUT_N", "VSS"], p.input_n.width, p.input_n.length);
    s.mos("input_p_late", Plvt, ["INPUT_P", "CKL", "D", "VDD"], p.input_p.width, p.input_p.length);
    s.mos("input_p_clock", Plvt, ["X", "CK", "INPUT_P", "VDD"], p.input_p.width, p.input_p.length);

    // feedback from QB, on while CK or CKL is high
    s.mos("hold_p_data", Plvt, ["HOLD_P", "QB", "VDD", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("hold_p_clock", Plvt, ["X", "CKB", "HOLD_P", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("hold_p_late", Plvt, ["X", "CKLB", "HOLD_P", "VDD"], p.hold_p.width, p.hold_p.length);
    s.mos("hold_n_clock", Nlvt, ["X", "CK", "HOLD_N", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("hold_n_late", Nlvt, ["X", "CKL", "HOLD_N", "VSS"], p.hold_n.width, p.hold_n.length);
    s.mos("hold_n_data", Nlvt, ["HOLD_N", "QB", "VSS", "VSS"], p.hold_n.width, p.hold_n.length);

    // outputs
    s.mos("qb_n", Nlvt, ["QB", "X", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("qb_p", Plvt, ["QB", "X", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s.mos("q_n", Nlvt, ["Q", "QB", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("q_p", Plvt, ["Q", "QB", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s
}
