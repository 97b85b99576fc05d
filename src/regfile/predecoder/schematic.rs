use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // NAND of A, B and C, A next to the output
    s.mos("gate_n_a", Nlvt, ["YB", "A", "NA", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_n_b", Nlvt, ["NA", "B", "NB", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_n_c", Nlvt, ["NB", "C", "VSS", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_p_a", Plvt, ["YB", "A", "VDD", "VDD"], p.gate_p.width, p.gate_p.length);
    s.mos("gate_p_b", Plvt, ["YB", "B", "VDD", "VDD"], p.gate_p.width, p.gate_p.length);
    s.mos("gate_p_c", Plvt, ["YB", "C", "VDD", "VDD"], p.gate_p.width, p.gate_p.length);

    s.mos("out_n", Nlvt, ["Y", "YB", "VSS", "VSS"], p.out_n.width, p.out_n.length);
    s.mos("out_p", Plvt, ["Y", "YB", "VDD", "VDD"], p.out_p.width, p.out_p.length);
    s
}
