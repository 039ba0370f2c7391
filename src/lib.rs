pub mod error;
pub mod geometry;
pub mod inductor;
pub mod kinds;
pub mod layout;
pub mod netlist;
pub mod output;
pub mod sizing;
pub mod tech;
pub mod tiler;

pub use error::Error;
