//! Typed layout primitives for IHP SG13G2 that write SPICE, GDS and LEF from one description.
#![warn(missing_docs)]

pub mod constants;
pub mod device;
pub mod fit;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod prim;
pub mod raw;
pub mod samples;
pub mod tech;
pub mod views;
