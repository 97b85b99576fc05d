use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let mut s = Subckt::new(NAME, &Port::names());

    // CKB delayed, slow to rise
    s.mos("delay_n", Nlvt, ["DELAY", "CKB", "VSS", "VSS"], p.delay_n.width, p.delay_n.length);
    s.mos("delay_p", Plvt, ["DELAY", "CKB", "VDD", "VDD"], p.delay_p.width, p.delay_p.length);
    s.mos("delayed_n", Nlvt, ["DELAYED", "DELAY", "VSS", "VSS"], p.delayed_n.width, p.delayed_n.length);
    s.mos("delayed_p", Plvt, ["DELAYED", "DELAY", "VDD", "VDD"], p.delayed_p.width, p.delayed_p.length);

    // CKL is the NAND of CKB and the delayed CKB, so it rises with CKB falling and falls after the delay
    s.mos("ckl_n_ckb", Nlvt, ["CKL", "CKB", "NAND_N", "VSS"], p.ckl_n.width, p.ckl_n.length);
    s.mos("ckl_n_delayed", Nlvt, ["NAND_N", "DELAYED", "VSS", "VSS"], p.ckl_n.width, p.ckl_n.length);
    s.mos("ckl_p_ckb", Plvt, ["CKL", "CKB", "VDD", "VDD"], p.ckl_p.width, p.ckl_p.length);
    s.mos("ckl_p_delayed", Plvt, ["CKL", "DELAYED", "VDD", "VDD"], p.ckl_p.width, p.ckl_p.length);

    s.mos("cklb_n", Nlvt, ["CKLB", "CKL", "VSS", "VSS"], p.cklb_n.width, p.cklb_n.length);
    s.mos("cklb_p", Plvt, ["CKLB", "CKL", "VDD", "VDD"], p.cklb_p.width, p.cklb_p.length);
    s
}
