pub mod draw;
pub mod write;

pub use draw::{draw_fill, draw_logic, draw_tap, Layout};
pub use write::{site_lef, tapcell_tcl, tracks_tcl, write_gds, write_lef};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        assert!(x0 < x1 && y0 < y1, "empty rectangle {} {} {} {}", x0, y0, x1, y1);
        Rect { x0, y0, x1, y1 }
    }
}

/// GDS layer and datatype of the SG13G2 layers that the cells use.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    Metal1,
    Metal1Pin,
    Metal1Text,
    Via1,
    Metal2,
    Metal2Pin,
    PSd,
    NWell,
    Boundary,
}

impl Layer {
    /// LEF name of a layer that pins and obstructions use.
    pub fn lef(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Via1 => Some("Via1"),
            Layer::Metal2 => Some("Metal2"),
            _ => None,
        }
    }

    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Metal1Text => (8, 25),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::Metal2Pin => (10, 2),
            Layer::PSd => (14, 0),
            Layer::NWell => (31, 0),
            Layer::Boundary => (189, 4),
        }
    }
}
