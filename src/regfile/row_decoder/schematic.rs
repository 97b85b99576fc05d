use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // NAND of A and B, A next to the output
    s.mos("gate_n_a", Nlvt, ["SELB", "A", "NA", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_n_b", Nlvt, ["NA", "B", "VSS", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_p_a", Plvt, ["SELB", "A", "VDD", "VDD"], p.gate_p.width, p.gate_p.length);
    s.mos("gate_p_b", Plvt, ["SELB", "B", "VDD", "VDD"], p.gate_p.width, p.gate_p.length);

    s.mos("out_n", Nlvt, ["SEL", "SELB", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("out_p", Plvt, ["SEL", "SELB", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s
}
