//! Sense inverter on RBL, a latch that is transparent while CK is high, and the RDATA driver.

mod layout;
mod schematic;

use crate::generator::{Generator, ParamError};
use crate::layout::{Library, Pin};
use crate::netlist::Netlist;
use crate::ports;
use crate::tech::{MosKind, Size};

pub const NAME: &str = "regfile_sense";

ports! {
    pub enum Port {
        Rbl = "RBL",
        Ck = "CK",
        Ckb = "CKB",
        So = "SO",
        Rdata = "RDATA",
        Vdd = "VDD",
        Vss = "VSS",
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Params {
    pub sense_n: Size,
    pub sense_p: Size,
    /// each device of the clocked inverter from SO into the latch
    pub pass_n: Size,
    pub pass_p: Size,
    /// each device of the latch's feedback inverter and its clocked inverter
    pub hold_n: Size,
    pub hold_p: Size,
    pub out_n: Size,
    pub out_p: Size,
}

impl Default for Params {
    fn default() -> Self {
        Params {
            sense_n: Size::new(420, 150),
            sense_p: Size::new(2000, 350),
            pass_n: Size::new(1680, 150),
            pass_p: Size::new(2000, 350),
            hold_n: Size::new(420, 150),
            hold_p: Size::new(420, 350),
            out_n: Size::new(1680, 150),
            out_p: Size::new(4000, 350),
        }
    }
}

#[derive(Clone, Copy, Debug, Default, PartialEq, Eq)]
pub struct Sense {
    params: Params,
}

impl Sense {
    pub fn new(params: Params) -> Result<Sense, ParamError> {
        let p = params;
        for (size, kind) in [
            (p.sense_n, MosKind::Nlvt),
            (p.sense_p, MosKind::Plvt),
            (p.pass_n, MosKind::Nlvt),
            (p.pass_p, MosKind::Plvt),
            (p.hold_n, MosKind::Nlvt),
            (p.hold_p, MosKind::Plvt),
            (p.out_n, MosKind::Nlvt),
            (p.out_p, MosKind::Plvt),
        ] {
            kind.check(size.width, size.length).map_err(|reason| ParamError::new(NAME, reason))?;
        }
        Ok(Sense { params })
    }
}

impl Generator for Sense {
    fn name(&self) -> String {
        NAME.to_string()
    }

    fn ports(&self) -> Vec<String> {
        Port::names()
    }

    fn schematic(&self, netlist: &mut Netlist) {
        netlist.add(schematic::schematic(&self.params));
    }

    fn layout(&self, library: &mut Library) -> Vec<Pin> {
        library.add(layout::draw(&self.params))
    }
}
