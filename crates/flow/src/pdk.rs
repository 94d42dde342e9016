//! Where things lie: the workspace root, the kit (`$PDK_ROOT/$PDK`) and its tool set-ups, the project's scripts under `flow/`.

use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

/// Workspace root: `$OLROW_ROOT`, else two levels above this crate's manifest.
pub fn workspace_root() -> PathBuf {
    if let Some(r) = std::env::var_os("OLROW_ROOT") {
        return PathBuf::from(r);
    }
    let p = Path::new(env!("CARGO_MANIFEST_DIR")).join("..").join("..");
    p.canonicalize().unwrap_or(p)
}

/// `$PDK_ROOT` or `/opt/pdk`.
pub fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

/// `$PDK` or `sky130A`.
pub fn pdk() -> String {
    std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string())
}

/// The kit folder `$PDK_ROOT/$PDK`.
pub fn pdk_dir() -> PathBuf {
    pdk_root().join(pdk())
}

/// The kit's Magic rc file.
pub fn magicrc() -> PathBuf {
    pdk_dir()
        .join("libs.tech/magic")
        .join(format!("{}.magicrc", pdk()))
}

/// The kit's KLayout DRC deck (`sky130A_mr.drc`).
pub fn klayout_deck() -> PathBuf {
    pdk_dir()
        .join("libs.tech/klayout/drc")
        .join(format!("{}_mr.drc", pdk()))
}

/// The kit's netgen setup file.
pub fn netgen_setup() -> PathBuf {
    pdk_dir()
        .join("libs.tech/netgen")
        .join(format!("{}_setup.tcl", pdk()))
}

/// The kit's ngspice init file (`libs.tech/combined/spinit`).
pub fn spinit() -> PathBuf {
    pdk_dir().join("libs.tech/combined/spinit")
}

/// The fast combined ngspice model library (`libs.tech/combined/sky130.lib.spice`).
pub fn combined_lib() -> PathBuf {
    pdk_dir().join("libs.tech/combined/sky130.lib.spice")
}

/// A script of ours under `flow/`, checked to exist.
pub fn script(rel: &str) -> Result<PathBuf> {
    let p = workspace_root().join("flow").join(rel);
    if !p.is_file() {
        bail!(
            "flow script {} not found (workspace root {}; set OLROW_ROOT)",
            p.display(),
            workspace_root().display()
        );
    }
    Ok(p)
}

/// The kit's technology LEF (sky130_fd_sc_hd, nominal), which OpenROAD and Magic's DEF reader use.
pub fn tech_lef() -> PathBuf {
    pdk_dir().join("libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
}
