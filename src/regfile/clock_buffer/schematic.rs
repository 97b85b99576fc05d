use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // CLK to CKB
    s.mos("first_n", Nlvt, ["CKB", "CLK", "VSS", "VSS"], p.first_n.width, p.first_n.length);
    s.mos("first_p", Plvt, ["CKB", "CLK", "VDD", "VDD"], p.first_p.width, p.first_p.length);

    // CKB to CK
    s.mos("second_n", Nlvt, ["CK", "CKB", "VSS", "VSS"], p.second_n.width, p.second_n.length);
    s.mos("second_p", Plvt, ["CK", "CKB", "VDD", "VDD"], p.second_p.width, p.second_p.length);
    s
}
