use super::{NAME, Params, Port};
use crate::geometry::Rect;
use crate::layout::Cell;
use crate::tech::Layer;

pub const WIDTH: i64 = 3960;
pub const HEIGHT: i64 = 2500;

pub(super) fn draw(_p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    cell.outline = Some(Rect::new(0, 0, WIDTH, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, HEIGHT));
    for (layer, port, rect) in [
        (Layer::Met2, Port::Rbl, Rect::new(3570, 0, 3830, HEIGHT)),
        (Layer::Met2, Port::So, Rect::new(2200, 0, 2460, HEIGHT)),
        (Layer::Met1, Port::Ck, Rect::new(0, 1000, WIDTH, 1230)),
        (Layer::Met1, Port::Vss, Rect::new(0, HEIGHT - 295, WIDTH, HEIGHT)),
        (Layer::Met1, Port::Vdd, Rect::new(0, 0, WIDTH, 295)),
    ] {
        cell.rect(layer, rect);
        cell.port(layer, port, rect);
    }
    cell
}
