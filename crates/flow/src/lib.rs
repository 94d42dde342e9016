//! `olrow-flow`: drives the peer tools through the scripts in `flow/` and parses their results.
//!
//! * Magic DRC (full style, euclidean on, whole hierarchy flattened): [`magic_drc`],
//!   [`magic_drc_mag`] — script `flow/magic/drc.tcl`.
//! * KLayout DRC with the kit deck `sky130A_mr.drc` (feol, beol, offgrid on) on a flattened copy
//!   of the top cell: [`klayout_drc`] — flattening script `flow/klayout/flatten.rb`.
//! * Magic extraction (LVS / C / RC netlists), optionally of a flattened copy that keeps every
//!   label or the top cell's only ([`Flatten`]): [`extract`], [`extract_full`] — script
//!   `flow/magic/extract.tcl`. The RC netlist, the one every
//!   simulation of layout uses, counts each capacitance once ([`parasitics`]).
//! * netgen LVS with the kit setup or `flow/netgen/setup_c.tcl`: [`lvs`], [`lvs_with`].
//! * ngspice batch runs collecting `.meas` results: [`ngspice`]; port order of extracted
//!   subcircuits: [`subckt_ports`], [`instance_by_pins`].
//!
//! One module per tool: [`pdk`] (where the kit and scripts lie), [`fsutil`] (atomic writes,
//! folders), [`run`] (tool runs and logs), [`drc`] (DRC result types), [`magic`], [`klayout`],
//! [`netgen`], [`ngspice`], [`spice`] (netlist text); everything callers use is re-exported
//! here.
//!
//! Scripts are found under the workspace root: `$OLROW_ROOT` if set, else
//! `CARGO_MANIFEST_DIR/../..`. The kit is `$PDK_ROOT/$PDK` (defaults `/opt/pdk`, `sky130A`).
//! Every tool run leaves a log next to its outputs; outputs are written under a temporary
//! name and renamed when complete. Errors name the input file, the cell, what failed, the
//! tool's exit status and the tail of its log.

pub mod pdk;
pub mod fsutil;
pub mod run;
pub mod drc;
pub mod magic;
pub mod klayout;
pub mod netgen;
pub mod ngspice;
pub mod spice;
pub mod parasitics;

pub use pdk::*;
pub use fsutil::*;
pub use run::*;
pub use drc::*;
pub use magic::*;
pub use klayout::*;
pub use netgen::*;
pub use ngspice::*;
pub use spice::*;
