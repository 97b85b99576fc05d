//! Substrate and well taps.

use crate::geometry::{Point, Rect};
use crate::layout::Cell;
use crate::tech::Layer;
use crate::tech::rules::*;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap to the substrate
    Substrate,
    /// n+ tap to an n-well
    Well,
}

#[derive(Clone, Debug)]
pub struct Tap {
    pub kind: TapKind,
    pub diff: Rect,
    pub licon: Rect,
    pub li: Rect,
}

/// A one-contact tap island centred on `center`, with the contact wide along x.
/// The caller draws the implant, because it is usually merged with its neighbours.
pub fn tap(cell: &mut Cell, kind: TapKind, center: Point) -> Tap {
    let licon = Rect::from_center(center, LICON, LICON);
    let diff = licon.expand_xy(LICON_TAP_ENCLOSURE_ONE, LICON_DIFF_ENCLOSURE_ONE);
    let li = licon.expand_xy(0, LI_LICON_ENCLOSURE_ONE);
    assert!(diff.area() >= TAP_AREA_MIN);
    cell.rect(Layer::Tap, diff);
    cell.rect(Layer::Licon, licon);
    cell.rect(Layer::Li, li);
    Tap { kind, diff, licon, li }
}

/// Implant layer that a tap of this kind needs.
pub fn implant(kind: TapKind) -> Layer {
    match kind {
        TapKind::Substrate => Layer::Psdm,
        TapKind::Well => Layer::Nsdm,
    }
}
