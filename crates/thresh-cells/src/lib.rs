pub mod library;
pub mod network;
pub mod template;

pub use library::{CellDesc, Kind, Library};
pub use network::{Device, Expr, Network, Row};
pub use template::Template;
