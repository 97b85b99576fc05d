use super::{NAME, Params, Port};
use crate::geometry::Rect;
use crate::layout::Cell;
use crate::tech::Layer;

pub const WIDTH: i64 = 5000;
pub const HEIGHT: i64 = 2845;

pub(super) fn draw(_p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    cell.outline = Some(Rect::new(0, 0, WIDTH, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, HEIGHT));
    for (layer, port, rect) in [
        (Layer::Met2, Port::Sel, Rect::new(300, 900, 440, 1900)),
        (Layer::Met2, Port::Ck, Rect::new(1500, 0, 1640, HEIGHT)),
        (Layer::Met1, Port::Rwl, Rect::new(3500, 1825, WIDTH, 2055)),
        (Layer::Met1, Port::Vss, Rect::new(0, 0, WIDTH, 295)),
        (Layer::Met1, Port::Vdd, Rect::new(0, HEIGHT - 295, WIDTH, HEIGHT)),
    ] {
        cell.rect(layer, rect);
        cell.port(layer, port, rect);
    }
    cell
}
