use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::Plvt;

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());
    s.mos("precharge", Plvt, ["RBL", "CK", "VDD", "VDD"], p.precharge.width, p.precharge.length);
    s.mos("keeper", Plvt, ["RBL", "SO", "VDD", "VDD"], p.keeper.width, p.keeper.length);
    s
}
