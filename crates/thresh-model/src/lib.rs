pub mod build;
pub mod ir;
pub mod route;

pub use build::{active_y, build, column, column_width, columns, fold, lines, placement, Column, Line};
pub use ir::{Model, Solution};
pub use route::ROUTING_GROUPS;
