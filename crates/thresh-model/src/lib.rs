pub mod build;
pub mod ir;

pub use build::{active_y, build, column, lines, Column, Line};
pub use ir::{Model, Solution};
