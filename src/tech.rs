//! SKY130 layers, the logic rules the generators draw to, and device names.

use crate::geometry::Coord;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Nsdm,
    Psdm,
    Npc,
    Lvtn,
    LiLabel,
    Met1Label,
    Met1Pin,
    Met2Label,
    Met2Pin,
    Met3Label,
    Met3Pin,
    Boundary,
}

impl Layer {
    pub const ALL: [Layer; 26] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Npc,
        Layer::Lvtn,
        Layer::LiLabel,
        Layer::Met1Label,
        Layer::Met1Pin,
        Layer::Met2Label,
        Layer::Met2Pin,
        Layer::Met3Label,
        Layer::Met3Pin,
        Layer::Boundary,
    ];

    /// GDS layer and datatype.
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Npc => (95, 20),
            Layer::Lvtn => (125, 44),
            Layer::LiLabel => (67, 5),
            Layer::Met1Label => (68, 5),
            Layer::Met1Pin => (68, 16),
            Layer::Met2Label => (69, 5),
            Layer::Met2Pin => (69, 16),
            Layer::Met3Label => (70, 5),
            Layer::Met3Pin => (70, 16),
            Layer::Boundary => (235, 4),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    /// Label layer that names a net drawn on this layer.
    pub fn label(self) -> Option<Layer> {
        match self {
            Layer::Li => Some(Layer::LiLabel),
            Layer::Met1 => Some(Layer::Met1Label),
            Layer::Met2 => Some(Layer::Met2Label),
            Layer::Met3 => Some(Layer::Met3Label),
            _ => None,
        }
    }

    /// Pin layer of a routing layer that ports are drawn on.
    pub fn pin(self) -> Option<Layer> {
        match self {
            Layer::Met1 => Some(Layer::Met1Pin),
            Layer::Met2 => Some(Layer::Met2Pin),
            Layer::Met3 => Some(Layer::Met3Pin),
            _ => None,
        }
    }
}

/// Database units per micron.
pub const DBU_PER_UM: Coord = 1000;

pub fn um(value: f64) -> Coord {
    (value * DBU_PER_UM as f64).round() as Coord
}

pub fn to_um(value: Coord) -> f64 {
    value as f64 / DBU_PER_UM as f64
}

/// Logic design rules used by the generators, in nm.
pub mod rules {
    use crate::geometry::Coord;

    /// Manufacturing grid.
    pub const GRID: Coord = 5;

    pub const DIFF_WIDTH: Coord = 150;
    pub const DIFF_SPACE: Coord = 270;
    pub const TAP_AREA_MIN: Coord = 70_110;
    pub const POLY_WIDTH: Coord = 150;
    pub const POLY_SPACE: Coord = 210;
    pub const POLY_ENDCAP: Coord = 130;
    pub const POLY_DIFF_SPACE: Coord = 75;
    pub const POLY_TAP_SPACE: Coord = 55;
    pub const DIFF_EXTENSION: Coord = 250;

    pub const LICON: Coord = 170;
    pub const LICON_SPACE: Coord = 170;
    pub const LICON_DIFF_ENCLOSURE: Coord = 40;
    pub const LICON_DIFF_ENCLOSURE_ONE: Coord = 60;
    pub const LICON_TAP_ENCLOSURE_ONE: Coord = 120;
    pub const LICON_GATE_SPACE: Coord = 55;
    pub const LICON_POLY_ENCLOSURE: Coord = 50;
    pub const LICON_POLY_ENCLOSURE_ONE: Coord = 80;
    pub const POLY_LICON_NDIFF_SPACE: Coord = 190;
    pub const POLY_LICON_PDIFF_SPACE: Coord = 235;
    pub const NPC_ENCLOSURE: Coord = 100;
    pub const NPC_WIDTH: Coord = 270;

    pub const LI_WIDTH: Coord = 170;
    pub const LI_SPACE: Coord = 170;
    pub const LI_AREA_MIN: Coord = 56_100;
    pub const LI_LICON_ENCLOSURE_ONE: Coord = 80;

    pub const MCON: Coord = 170;
    pub const MCON_SPACE: Coord = 190;
    pub const MET1_MCON_ENCLOSURE: Coord = 30;
    pub const MET1_MCON_ENCLOSURE_ONE: Coord = 60;
    pub const MET1_WIDTH: Coord = 140;
    pub const MET1_SPACE: Coord = 140;
    pub const MET1_AREA_MIN: Coord = 83_000;

    pub const VIA1: Coord = 150;
    pub const VIA1_SPACE: Coord = 170;
    pub const MET1_VIA1_ENCLOSURE: Coord = 55;
    pub const MET1_VIA1_ENCLOSURE_ONE: Coord = 85;
    pub const MET2_VIA1_ENCLOSURE: Coord = 55;
    pub const MET2_VIA1_ENCLOSURE_ONE: Coord = 85;
    pub const MET2_WIDTH: Coord = 140;
    pub const MET2_SPACE: Coord = 140;
    pub const MET2_AREA_MIN: Coord = 67_600;

    pub const VIA2: Coord = 200;
    pub const VIA2_SPACE: Coord = 200;
    pub const MET2_VIA2_ENCLOSURE: Coord = 40;
    pub const MET2_VIA2_ENCLOSURE_ONE: Coord = 85;
    pub const MET3_VIA2_ENCLOSURE: Coord = 65;
    pub const MET3_WIDTH: Coord = 300;
    pub const MET3_SPACE: Coord = 300;
    pub const MET3_AREA_MIN: Coord = 240_000;

    pub const VIA3: Coord = 200;
    pub const VIA3_SPACE: Coord = 200;
    pub const MET3_VIA3_ENCLOSURE: Coord = 60;
    pub const MET3_VIA3_ENCLOSURE_ONE: Coord = 90;
    pub const MET4_VIA3_ENCLOSURE: Coord = 65;
    pub const MET4_WIDTH: Coord = 300;
    pub const MET4_SPACE: Coord = 300;
    pub const MET4_AREA_MIN: Coord = 240_000;

    pub const NWELL_WIDTH: Coord = 840;
    pub const NWELL_SPACE: Coord = 1270;
    pub const NWELL_PDIFF_ENCLOSURE: Coord = 180;
    pub const NWELL_NDIFF_SPACE: Coord = 340;
    pub const IMPLANT_DIFF_ENCLOSURE: Coord = 125;
    pub const IMPLANT_WIDTH: Coord = 380;
    pub const IMPLANT_SPACE: Coord = 380;
    pub const LVTN_WIDTH: Coord = 380;
}

/// Width and length of one device, in nm. Where a layout draws it as fingers, the width is their sum.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Size {
    pub width: Coord,
    pub length: Coord,
}

impl Size {
    pub const fn new(width: Coord, length: Coord) -> Size {
        Size { width, length }
    }
}

/// Device models of the kit that the project draws.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    Nlvt,
    Plvt,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nlvt => "sky130_fd_pr__nfet_01v8_lvt",
            MosKind::Plvt => "sky130_fd_pr__pfet_01v8_lvt",
        }
    }

    /// Least drawn width, from the kit's device generators (wmin).
    pub fn min_width(self) -> Coord {
        match self {
            MosKind::Nlvt => 420,
            MosKind::Plvt => 420,
        }
    }

    /// Least drawn length, from the kit's device generators (lmin). For the lvt pMOS this is also rule poly.1b.
    pub fn min_length(self) -> Coord {
        match self {
            MosKind::Nlvt => 150,
            MosKind::Plvt => 350,
        }
    }

    /// Refuses a device narrower or shorter than the kit allows for this model.
    pub fn check(self, width: Coord, length: Coord) -> Result<(), String> {
        if width < self.min_width() {
            return Err(format!("{} is {width} nm wide, under its minimum of {} nm", self.model(), self.min_width()));
        }
        if length < self.min_length() {
            return Err(format!("{} is {length} nm long, under its minimum of {} nm", self.model(), self.min_length()));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn minimum_sizes_follow_the_device() {
        assert_eq!(MosKind::Nlvt.check(420, 150), Ok(()));
        assert_eq!(MosKind::Plvt.check(420, 350), Ok(()));
        assert!(MosKind::Plvt.check(420, 340).unwrap_err().contains("pfet_01v8_lvt is 340 nm long"));
        assert!(MosKind::Plvt.check(420, 150).is_err());
        assert!(MosKind::Nlvt.check(410, 150).unwrap_err().contains("nfet_01v8_lvt is 410 nm wide"));
        assert!(MosKind::Plvt.check(410, 350).unwrap_err().contains("pfet_01v8_lvt is 410 nm wide"));
        assert!(MosKind::Nlvt.check(420, 140).is_err());
    }
}
