// ============================================================================
// lib.rs  --  plafa, arithmetic standard cells for IHP SG13G2
// ============================================================================

pub mod build;
pub mod check;
pub mod draw;
pub mod error;
pub mod exhaustive;
pub mod gds_out;
pub mod hint;
pub mod geom;
pub mod lef_out;
pub mod lp;
pub mod netlist;
pub mod place;
pub mod route;
pub mod rules;
pub mod solver;
pub mod stack;
pub mod study;
pub mod template;
