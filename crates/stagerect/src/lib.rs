//! stagerect: generator of Dickson RF rectifiers for the IHP SG13G2 kit.
//!
//! - [`params`]: the typed, validated variant (TOML).
//! - [`netlist`]: the circuit model, the rectifier builder and the
//!   simulation (SPICE) and LVS (CDL) writers.

pub mod layout;
pub mod lef;
pub mod netlist;
pub mod params;

pub const VERSION: &str = env!("CARGO_PKG_VERSION");
