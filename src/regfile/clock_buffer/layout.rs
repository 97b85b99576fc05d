use super::{NAME, Params, Port};
use crate::geometry::Rect;
use crate::layout::Cell;
use crate::tech::Layer;

pub const WIDTH: i64 = 6000;
pub const HEIGHT: i64 = 2845;

pub(super) fn draw(_p: &Params) -> Cell {
    let mut cell = Cell::new(NAME);
    cell.outline = Some(Rect::new(0, 0, WIDTH, HEIGHT));
    cell.rect(Layer::Boundary, Rect::new(0, 0, WIDTH, HEIGHT));
    for (layer, port, rect) in [
        (Layer::Met2, Port::Clk, Rect::new(500, 900, 640, 1900)),
        (Layer::Met2, Port::Ckb, Rect::new(2500, 900, 2640, 1900)),
        (Layer::Met2, Port::Ck, Rect::new(5000, 900, 5140, 1900)),
        (Layer::Met1, Port::Vss, Rect::new(0, 0, WIDTH, 295)),
        (Layer::Met1, Port::Vdd, Rect::new(0, HEIGHT - 295, WIDTH, HEIGHT)),
    ] {
        cell.rect(layer, rect);
        cell.port(layer, port, rect);
    }
    cell
}
