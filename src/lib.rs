//! Typed cell descriptions compiled into SG13G2 layout, LEF and ngspice views.

pub mod describe;
pub mod geometry;
pub mod inductor;
pub mod layout;
pub mod netlist;
pub mod pending;
pub mod report;
pub mod simulate;
pub mod tech;
pub mod tiler;
