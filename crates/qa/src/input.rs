//! A library under test: its GDS (read where it lies), its LEF and its template
//! description, validated together before any check runs.

use crate::desc::Desc;
use anyhow::{anyhow, bail, Context, Result};
use olrow_geom::{Cell, Library, Rect};
use olrow_tech::Rules;
use olrow_views::{LefLib, MacroView};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub struct Lib {
    pub name: String,
    pub gds_path: PathBuf,
    pub lef_path: PathBuf,
    pub desc_path: PathBuf,
    pub desc: Desc,
    pub rules: Rules,
    pub gds: Library,
    pub lef: LefLib,
    /// Cells replaced in memory (damaged copies): the abutment check writes these from
    /// the model instead of copying them from the GDS file.
    pub replaced: Vec<String>,
    flat: BTreeMap<String, Cell>,
}

/// GDS, LEF and description paths of a library.
#[derive(Clone, Debug)]
pub struct Paths {
    pub gds: PathBuf,
    pub lef: PathBuf,
    pub desc: PathBuf,
}

impl Paths {
    /// Our library: tech/olrow_pfal.toml, build/gds/olrow_pfal.gds, lef/olrow_pfal.lef.
    pub fn ours() -> Result<Paths> {
        Paths::from_desc(&olrow_tech::root().join("tech/olrow_pfal.toml"))
    }
    /// sky130_fd_sc_hd where it lies under $PDK_ROOT, described by tech/sky130_fd_sc_hd.toml.
    pub fn hd() -> Result<Paths> {
        Paths::from_desc(&olrow_tech::root().join("tech/sky130_fd_sc_hd.toml"))
    }
    /// The GDS and LEF the description names (or their defaults).
    pub fn from_desc(desc: &Path) -> Result<Paths> {
        let d = Desc::load(desc)?;
        let root = olrow_tech::root();
        Ok(Paths { gds: d.gds_path(&root), lef: d.lef_path(&root), desc: desc.to_path_buf() })
    }
}

/// Reads a GDS file, with errors that name it: missing, unreadable or truncated.
pub fn read_gds(path: &Path) -> Result<Library> {
    if !path.is_file() {
        bail!("{}: no such GDS file", path.display());
    }
    let lib = olrow_geom::gds::read(path).map_err(|e| anyhow!("{}: cannot read the GDS: {e:#}", path.display()))?;
    if lib.cells.is_empty() {
        bail!("{}: the GDS holds no cells", path.display());
    }
    Ok(lib)
}

/// A LEF whose cells have VPC pins needs a template that states the VPC rail: without
/// it the VPC check would have nothing to check against.
fn vpc_rail_stated(desc: &Desc, lef: &LefLib, p: &Paths) -> Result<()> {
    if desc.rails.VPC.is_some() {
        return Ok(());
    }
    let with: Vec<&str> = lef.macros.iter().filter(|m| m.pin("VPC").is_some()).map(|m| m.name.as_str()).collect();
    if let Some(first) = with.first() {
        bail!(
            "{}: {} cell(s) have a VPC pin (first {first}), but the template {} states no VPC rail ([rails] VPC)",
            p.lef.display(),
            with.len(),
            p.desc.display()
        );
    }
    Ok(())
}

impl Lib {
    pub fn load(p: &Paths) -> Result<Lib> {
        let desc = Desc::load(&p.desc)?;
        let root = olrow_tech::root();
        let rules_path = desc.rules_path(&root);
        let rules = olrow_tech::load_rules(&rules_path).with_context(|| format!("{}: rule table", rules_path.display()))?;
        let gds = read_gds(&p.gds)?;
        let lef = olrow_views::read_lef(&p.lef).map_err(|e| anyhow!("{}: cannot read the LEF: {e:#}", p.lef.display()))?;
        if lef.macros.is_empty() {
            bail!("{}: the LEF holds no MACRO", p.lef.display());
        }
        vpc_rail_stated(&desc, &lef, p)?;
        let missing: Vec<&str> = lef.macros.iter().filter(|m| gds.cell(&m.name).is_none()).map(|m| m.name.as_str()).collect();
        if !missing.is_empty() {
            bail!(
                "{}: {} cell(s) of the LEF are missing from the GDS {}: {}",
                p.lef.display(),
                missing.len(),
                p.gds.display(),
                missing.join(", ")
            );
        }
        let mut lib = Lib {
            name: desc.library.name.clone(),
            gds_path: p.gds.clone(),
            lef_path: p.lef.clone(),
            desc_path: p.desc.clone(),
            desc,
            rules,
            gds,
            lef,
            replaced: vec![],
            flat: BTreeMap::new(),
        };
        for m in &lib.lef.macros {
            let mut c = lib.gds.flatten(&m.name).with_context(|| format!("{}: cell {}", p.gds.display(), m.name))?;
            c.boundary = olrow_geom::gds::boundary_of(&c);
            if c.boundary.is_none() {
                bail!("{}: cell {} has no boundary (neither prBoundary nor areaid.sc)", p.gds.display(), m.name);
            }
            lib.flat.insert(m.name.clone(), c);
        }
        Ok(lib)
    }

    /// The library's cells: the LEF's macros, in LEF order.
    pub fn cells(&self) -> Vec<String> {
        self.lef.macros.iter().map(|m| m.name.clone()).collect()
    }

    /// The flattened GDS cell (its boundary from prBoundary or areaid.sc).
    pub fn cell(&self, name: &str) -> &Cell {
        self.flat.get(name).unwrap_or_else(|| panic!("cell {name} is not in library {}", self.name))
    }

    pub fn boundary(&self, name: &str) -> Rect {
        self.cell(name).boundary.expect("checked at load")
    }

    pub fn macro_(&self, name: &str) -> &MacroView {
        self.lef.get(name).unwrap_or_else(|| panic!("cell {name} is not in the LEF"))
    }

    /// Replaces a cell by a (damaged) copy; the cell must be flat.
    pub fn replace(&mut self, mut cell: Cell) -> Result<()> {
        if !self.flat.contains_key(&cell.name) {
            bail!("library {} has no cell {}", self.name, cell.name);
        }
        if !cell.instances.is_empty() {
            bail!("cell {}: a replacement must be flat", cell.name);
        }
        cell.boundary = olrow_geom::gds::boundary_of(&cell);
        self.gds.add(cell.clone());
        self.replaced.push(cell.name.clone());
        self.flat.insert(cell.name.clone(), cell);
        Ok(())
    }

    /// Moves a LEF pin's shapes by (dx, dy) (a damaged copy whose LEF follows the GDS).
    pub fn move_lef_pin(&mut self, cell: &str, pin: &str, dx: i64, dy: i64) -> Result<()> {
        let m = self.lef.macros.iter_mut().find(|m| m.name == cell).ok_or_else(|| anyhow!("{}: no cell {cell}", self.lef_path.display()))?;
        let p = m.pins.iter_mut().find(|p| p.name == pin).ok_or_else(|| anyhow!("{}: cell {cell} has no pin {pin}", self.lef_path.display()))?;
        for g in &mut p.layers {
            g.rects.iter_mut().for_each(|r| *r = r.translated(dx, dy));
            g.polys.iter_mut().for_each(|q| *q = q.transformed(olrow_geom::Orient::N, olrow_geom::Point::new(dx, dy)));
        }
        Ok(())
    }

    /// Tap cells: the description's tap cell, else every LEF macro of class WELLTAP.
    pub fn tap_cells(&self) -> Vec<String> {
        let mut v: Vec<String> = self
            .lef
            .macros
            .iter()
            .filter(|m| m.class.as_deref().is_some_and(|c| c.contains("WELLTAP")))
            .map(|m| m.name.clone())
            .collect();
        if let Some(t) = &self.desc.tap.cell {
            v.retain(|n| n != t);
            v.insert(0, t.clone());
        }
        v
    }

    /// The tap cell rows are built with.
    pub fn tap_cell(&self) -> Result<String> {
        self.tap_cells()
            .into_iter()
            .next()
            .ok_or_else(|| anyhow!("{}: no tap cell (no macro of CLASS CORE WELLTAP, none named in {})", self.lef_path.display(), self.desc_path.display()))
    }

    /// Power and ground pin names of a macro (LEF USE POWER / GROUND).
    pub fn is_power(&self, cell: &str, pin: &str) -> bool {
        self.macro_(cell)
            .pin(pin)
            .and_then(|p| p.use_.as_deref())
            .is_some_and(|u| u.eq_ignore_ascii_case("POWER") || u.eq_ignore_ascii_case("GROUND"))
    }
}
