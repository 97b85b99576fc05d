use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    s.mos("input_n", Nlvt, ["DB", "D", "VSS", "VSS"], p.input_n.width, p.input_n.length);
    s.mos("input_p", Plvt, ["DB", "D", "VDD", "VDD"], p.input_p.width, p.input_p.length);

    // bitline drivers
    s.mos("wbl_n", Nlvt, ["WBL", "DB", "VSS", "VSS"], p.driver_n.width, p.driver_n.length);
    s.mos("wbl_p", Plvt, ["WBL", "DB", "VDD", "VDD"], p.driver_p.width, p.driver_p.length);
    s.mos("wblb_n", Nlvt, ["WBLB", "D", "VSS", "VSS"], p.driver_n.width, p.driver_n.length);
    s.mos("wblb_p", Plvt, ["WBLB", "D", "VDD", "VDD"], p.driver_p.width, p.driver_p.length);
    s
}
