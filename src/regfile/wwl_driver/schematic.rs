use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // NAND of SEL and CK, CK next to the output
    s.mos("gate_n_ck", Nlvt, ["WLB", "CK", "NX", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_n_sel", Nlvt, ["NX", "SEL", "VSS", "VSS"], p.gate_n.width, p.gate_n.length);
    s.mos("gate_p_ck", Plvt, ["WLB", "CK", "VDD", "VDD"], p.gate_p_clock.width, p.gate_p_clock.length);
    s.mos("gate_p_sel", Plvt, ["WLB", "SEL", "VDD", "VDD"], p.gate_p_select.width, p.gate_p_select.length);

    // driver
    s.mos("driver_n", Nlvt, ["WWL", "WLB", "VSS", "VSS"], p.driver_n.width, p.driver_n.length);
    s.mos("driver_p", Plvt, ["WWL", "WLB", "VDD", "VDD"], p.driver_p.width, p.driver_p.length);
    s
}
