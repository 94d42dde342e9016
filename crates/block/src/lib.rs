//! `olrow-block`: the routed block (see [`netlist`] for the design, [`flow`] for the run).
pub mod def;
pub mod extracted;
pub mod flow;
pub mod kit;
pub mod netlist;
pub mod phase;
pub mod place;
pub mod radder;
pub mod report;
pub mod routed;
pub mod sim;
