use super::{NAME, Params, Port};
use crate::netlist::Subckt;
use crate::tech::MosKind::{Nlvt, Plvt};

pub fn schematic(p: &Params) -> Subckt {
    let ports = Port::names();
    let mut s = Subckt::new(NAME, &ports);

    // storage latch
    s.mos("pull_up_a", Plvt, ["Q", "QB", "VDD", "VDD"], p.pull_up.width, p.pull_up.length);
    s.mos("pull_down_a", Nlvt, ["Q", "QB", "VSS", "VSS"], p.pull_down.width, p.pull_down.length);
    s.mos("pull_up_b", Plvt, ["QB", "Q", "VDD", "VDD"], p.pull_up.width, p.pull_up.length);
    s.mos("pull_down_b", Nlvt, ["QB", "Q", "VSS", "VSS"], p.pull_down.width, p.pull_down.length);

    // write port
    s.mos("write_access_a", Nlvt, ["WBL", "WWL", "Q", "VSS"], p.write_access.width, p.write_access.length);
    s.mos("write_access_b", Nlvt, ["WBLB", "WWL", "QB", "VSS"], p.write_access.width, p.write_access.length);

    // read port, RBL falls when Q holds a 1
    s.mos("read_driver", Nlvt, ["RX", "Q", "VSS", "VSS"], p.read_driver.width, p.read_driver.length);
    s.mos("read_access", Nlvt, ["RBL", "RWL", "RX", "VSS"], p.read_access.width, p.read_access.length);
    s
}
