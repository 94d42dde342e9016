//! One-page cell datasheets (`cells/<stem>/<cell>.md`) and the PFAL-vs-static table
//! (`reports/pfal_vs_static.md`), plus a minimal reader of the kit's Liberty tables.
//!
//! Everything here is rendered from inputs measured elsewhere: our figures from the
//! characterization data (`lib/<lib>.char.json`), the kit's from its LEF and Liberty files read
//! where they lie under `$PDK_ROOT`.

use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;

// ---------------------------------------------------------------- Boolean functions

fn tokens(e: &str) -> Vec<String> {
    let mut v = vec![];
    let mut cur = String::new();
    for ch in e.chars() {
        if ch.is_alphanumeric() || ch == '_' {
            cur.push(ch);
        } else {
            if !cur.is_empty() {
                v.push(std::mem::take(&mut cur));
            }
            if !ch.is_whitespace() {
                v.push(ch.to_string());
            }
        }
    }
    if !cur.is_empty() {
        v.push(cur);
    }
    v
}

/// Evaluates a function right-hand side (`& | ^ !`, parentheses, 0/1) for the given inputs.
/// Precedence as in Verilog: ! > & > ^ > |.
pub fn eval(expr: &str, val: &BTreeMap<String, bool>) -> Result<bool> {
    let t = tokens(expr);
    let mut i = 0;
    let r = or(&t, &mut i, val)?;
    if i != t.len() {
        bail!("`{expr}`: trailing `{}`", t[i]);
    }
    Ok(r)
}
fn or(t: &[String], i: &mut usize, v: &BTreeMap<String, bool>) -> Result<bool> {
    let mut a = xor(t, i, v)?;
    while t.get(*i).is_some_and(|s| s == "|") {
        *i += 1;
        a |= xor(t, i, v)?;
    }
    Ok(a)
}
fn xor(t: &[String], i: &mut usize, v: &BTreeMap<String, bool>) -> Result<bool> {
    let mut a = and(t, i, v)?;
    while t.get(*i).is_some_and(|s| s == "^") {
        *i += 1;
        a ^= and(t, i, v)?;
    }
    Ok(a)
}
fn and(t: &[String], i: &mut usize, v: &BTreeMap<String, bool>) -> Result<bool> {
    let mut a = unary(t, i, v)?;
    while t.get(*i).is_some_and(|s| s == "&") {
        *i += 1;
        a &= unary(t, i, v)?;
    }
    Ok(a)
}
fn unary(t: &[String], i: &mut usize, v: &BTreeMap<String, bool>) -> Result<bool> {
    let s = t.get(*i).ok_or_else(|| anyhow!("expression ends early"))?.clone();
    *i += 1;
    match s.as_str() {
        "!" | "~" => Ok(!unary(t, i, v)?),
        "(" => {
            let r = or(t, i, v)?;
            if t.get(*i).map(String::as_str) != Some(")") {
                bail!("missing `)`");
            }
            *i += 1;
            Ok(r)
        }
        "0" => Ok(false),
        "1" => Ok(true),
        n => v.get(n).copied().ok_or_else(|| anyhow!("unknown input `{n}`")),
    }
}

/// Truth table of `function` ("Y = A & B") as Markdown rows: inputs in order of appearance.
pub fn truth_table(function: &str) -> Result<String> {
    // Several outputs (`P = A; Q = A ^ B`) share the input columns.
    let outs: Vec<(String, String)> = function.split(';').map(crate::verilog::split_function).collect::<Result<_>>()?;
    let mut ins: Vec<String> = vec![];
    for i in outs.iter().flat_map(|(_, r)| crate::verilog::identifiers(r)) {
        if !ins.contains(&i) {
            ins.push(i);
        }
    }
    let names: Vec<&str> = outs.iter().map(|(o, _)| o.as_str()).collect();
    let mut s = format!("| {} | {} |\n|{}\n", ins.join(" | "), names.join(" | "), "---|".repeat(ins.len() + outs.len()));
    for k in 0..(1usize << ins.len()) {
        let val: BTreeMap<String, bool> = ins.iter().enumerate().map(|(j, n)| (n.clone(), (k >> (ins.len() - 1 - j)) & 1 == 1)).collect();
        let row: Vec<&str> = ins.iter().map(|n| if val[n] { "1" } else { "0" }).collect();
        let ys: Vec<String> = outs.iter().map(|(_, r)| eval(r, &val).map(|b| (b as u8).to_string())).collect::<Result<_>>()?;
        writeln!(s, "| {} | {} |", row.join(" | "), ys.join(" | "))?;
    }
    Ok(s)
}

// ---------------------------------------------------------------- Kit Liberty

/// One Liberty group: `name (args) { attrs; children }`.
#[derive(Debug, Default)]
pub struct Group {
    pub name: String,
    pub args: String,
    pub attrs: BTreeMap<String, String>,
    pub children: Vec<Group>,
}

impl Group {
    pub fn groups<'a>(&'a self, name: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.children.iter().filter(move |g| g.name == name)
    }
    pub fn attr(&self, k: &str) -> Option<&str> {
        self.attrs.get(k).map(|s| s.trim().trim_matches('"'))
    }
    fn nums(&self, k: &str) -> Result<Vec<f64>> {
        let s = self.attrs.get(k).ok_or_else(|| anyhow!("{} ({}): no {k}", self.name, self.args))?;
        s.replace(['"', '\\', '\n'], " ").split([',', ' ']).filter(|x| !x.trim().is_empty()).map(|x| x.trim().parse::<f64>().map_err(|e| anyhow!("{x}: {e}"))).collect()
    }
    /// Bilinear interpolation of a 2-D table (index_1 x index_2) at (x, y), clamped to the grid.
    pub fn lookup(&self, x: f64, y: f64) -> Result<f64> {
        let i1 = self.nums("index_1")?;
        let i2 = self.nums("index_2")?;
        let v = self.nums("values")?;
        if v.len() != i1.len() * i2.len() {
            bail!("{}: table size {} != {} x {}", self.name, v.len(), i1.len(), i2.len());
        }
        let seg = |ix: &[f64], q: f64| -> (usize, f64) {
            let mut k = 0;
            while k + 2 < ix.len() && q > ix[k + 1] {
                k += 1;
            }
            if ix.len() == 1 {
                return (0, 0.0);
            }
            (k, ((q - ix[k]) / (ix[k + 1] - ix[k])).clamp(0.0, 1.0))
        };
        let (a, fa) = seg(&i1, x);
        let (b, fb) = seg(&i2, y);
        let at = |p: usize, q: usize| v[p.min(i1.len() - 1) * i2.len() + q.min(i2.len() - 1)];
        let r0 = at(a, b) * (1.0 - fb) + at(a, b + 1) * fb;
        let r1 = at(a + 1, b) * (1.0 - fb) + at(a + 1, b + 1) * fb;
        Ok(r0 * (1.0 - fa) + r1 * fa)
    }
}

fn parse_group(s: &[u8], i: &mut usize, name: String, args: String) -> Result<Group> {
    let mut g = Group { name, args, ..Default::default() };
    loop {
        while *i < s.len() && (s[*i].is_ascii_whitespace() || s[*i] == b';' || s[*i] == b'\\') {
            *i += 1;
        }
        if *i >= s.len() {
            bail!("Liberty: unexpected end in {}", g.name);
        }
        if s[*i] == b'}' {
            *i += 1;
            return Ok(g);
        }
        if s[*i..].starts_with(b"/*") {
            let e = s[*i..].windows(2).position(|w| w == b"*/").ok_or_else(|| anyhow!("open comment"))?;
            *i += e + 2;
            continue;
        }
        let st = *i;
        while *i < s.len() && !matches!(s[*i], b':' | b'(' | b';' | b'{' | b'}') {
            *i += 1;
        }
        let key = String::from_utf8_lossy(&s[st..*i]).trim().to_string();
        match s.get(*i) {
            Some(b':') => {
                *i += 1;
                let st = *i;
                let mut q = false;
                while *i < s.len() && (q || s[*i] != b';') && s[*i] != b'\n' {
                    if s[*i] == b'"' {
                        q = !q;
                    }
                    *i += 1;
                }
                g.attrs.insert(key, String::from_utf8_lossy(&s[st..*i]).trim().to_string());
            }
            Some(b'(') => {
                *i += 1;
                let st = *i;
                let mut q = false;
                while *i < s.len() && (q || s[*i] != b')') {
                    if s[*i] == b'"' {
                        q = !q;
                    }
                    *i += 1;
                }
                let args = String::from_utf8_lossy(&s[st..*i]).to_string();
                *i += 1;
                while *i < s.len() && s[*i].is_ascii_whitespace() && s[*i] != b'\n' {
                    *i += 1;
                }
                if s.get(*i) == Some(&b'{') {
                    *i += 1;
                    g.children.push(parse_group(s, i, key, args.trim().trim_matches('"').to_string())?);
                } else {
                    g.attrs.insert(key, args);
                }
            }
            _ => *i += 1,
        }
    }
}

/// The `cell ("name")` groups of a Liberty file for the named cells only.
pub fn liberty_cells(text: &str, names: &[String]) -> Result<BTreeMap<String, Group>> {
    let mut out = BTreeMap::new();
    for n in names {
        let key = format!("cell (\"{n}\")");
        let at = text.find(&key).ok_or_else(|| anyhow!("cell {n} not in Liberty"))?;
        let open = at + text[at..].find('{').unwrap() + 1;
        let mut i = open;
        out.insert(n.clone(), parse_group(text.as_bytes(), &mut i, "cell".into(), n.clone())?);
    }
    Ok(out)
}

/// The kit cell's figures at input transition `tr_ns` and load `load_pf`: delay = the worst
/// output arc's mean of cell_rise and cell_fall (ns); energy per operation = the mean over the
/// output internal_power arcs of mean(rise_power, fall_power) plus the load's 1/2 C V^2 (fJ).
pub fn kit_figures(cell: &Group, tr_ns: f64, load_pf: f64, vdd: f64) -> Result<(f64, f64)> {
    let mut delay: f64 = 0.0;
    let mut e = vec![];
    for p in cell.groups("pin").filter(|p| p.attr("direction") == Some("output")) {
        for t in p.groups("timing") {
            let r = t.groups("cell_rise").next().map(|g| g.lookup(tr_ns, load_pf)).transpose()?;
            let f = t.groups("cell_fall").next().map(|g| g.lookup(tr_ns, load_pf)).transpose()?;
            let d: Vec<f64> = [r, f].into_iter().flatten().collect();
            if !d.is_empty() {
                delay = delay.max(d.iter().sum::<f64>() / d.len() as f64);
            }
        }
        for w in p.groups("internal_power") {
            let r = w.groups("rise_power").next().map(|g| g.lookup(tr_ns, load_pf)).transpose()?;
            let f = w.groups("fall_power").next().map(|g| g.lookup(tr_ns, load_pf)).transpose()?;
            let x: Vec<f64> = [r, f].into_iter().flatten().collect();
            if !x.is_empty() {
                e.push(x.iter().sum::<f64>() / x.len() as f64);
            }
        }
    }
    if delay == 0.0 || e.is_empty() {
        bail!("kit cell {}: no timing or internal_power on an output", cell.args);
    }
    let internal_fj = e.iter().sum::<f64>() / e.len() as f64 * 1000.0; // pJ -> fJ
    Ok((delay, internal_fj + 0.5 * load_pf * 1000.0 * vdd * vdd))
}

/// The kit cell's output transition (ns, the worst arc's mean of rise_transition and
/// fall_transition) at input transition `tr_ns` and load `load_pf`.
fn kit_transition(cell: &Group, tr_ns: f64, load_pf: f64) -> Result<f64> {
    let mut worst: f64 = 0.0;
    for t in cell.groups("pin").filter(|p| p.attr("direction") == Some("output")).flat_map(|p| p.groups("timing")) {
        let x: Vec<f64> = ["rise_transition", "fall_transition"].iter().filter_map(|k| t.groups(k).next()).map(|g| g.lookup(tr_ns, load_pf)).collect::<Result<_>>()?;
        if !x.is_empty() {
            worst = worst.max(x.iter().sum::<f64>() / x.len() as f64);
        }
    }
    Ok(worst)
}

/// The kit cell driven by its own kind (a chain of such cells): the input transition (ns) at
/// which its output transition into `load_pf` equals its input's (fixed point, from 0.1 ns),
/// and the energy per operation (fJ, as [`kit_figures`]) there.
pub fn kit_self_driven(cell: &Group, load_pf: f64, vdd: f64) -> Result<(f64, f64)> {
    let mut tr = 0.1;
    for _ in 0..20 {
        let next = kit_transition(cell, tr, load_pf)?;
        if (next - tr).abs() < 1e-6 {
            break;
        }
        tr = next;
    }
    Ok((tr, kit_figures(cell, tr, load_pf, vdd)?.1))
}

// ---------------------------------------------------------------- Rendering

/// Our measured figures of one cell at one corner, at the stated point.
#[derive(Debug, Clone)]
pub struct Figures {
    pub corner: String,
    /// Input transition / VPC transition (20-80 %) at the stated point, ns.
    pub tr_ns: f64,
    pub load_pf: f64,
    /// (arc label, delay ns)
    pub delays: Vec<(String, f64)>,
    /// (vector class / arc label, energy fJ)
    pub energies: Vec<(String, f64)>,
    /// The kit equivalent's (delay ns, energy per operation fJ) at the same point.
    pub kit: Option<(f64, f64)>,
    /// PFAL: (input rail, setup ns, hold ns) against VPC rising.
    pub constraints: Vec<(String, f64, f64)>,
}

impl Figures {
    pub fn delay(&self) -> f64 {
        self.delays.iter().map(|d| d.1).fold(0.0, f64::max)
    }
    pub fn energy(&self) -> f64 {
        self.energies.iter().map(|d| d.1).sum::<f64>() / self.energies.len().max(1) as f64
    }
}

/// A PFAL cell's energy against its VPC ramp time (tt), beside the kit's static cell.
#[derive(Debug, Clone)]
pub struct EnergyCurve {
    pub corner: String,
    pub load_pf: f64,
    pub hold_ns: f64,
    /// (VPC ramp ns, fJ per cycle)
    pub points: Vec<(f64, f64)>,
    /// The kit's static cell(s): energy per toggle (fJ) at the same load, driven by its own
    /// kind (the input transitions in ns, one per kit cell).
    pub static_fj: f64,
    pub static_tr_ns: Vec<f64>,
    /// The plot's file name beside the datasheet.
    pub png: String,
}

impl EnergyCurve {
    /// The ramp (ns) where PFAL reaches 1/`n` of the static cell's energy.
    pub fn crossover(&self, n: f64) -> Option<f64> {
        crate::plot::crossover(&self.points, self.static_fj / n)
    }
}

pub struct Sheet {
    pub cell: String,
    /// Interface cells: how the cell is clocked (its symbolic source's `clocking`).
    pub clocking: Option<String>,
    /// The layout picture's file name beside the datasheet.
    pub layout_png: Option<String>,
    /// PFAL: the power-clock load (VPC capacitance, pF) at the grid's middle point per corner,
    /// and the tt table [ramp ns][load pF].
    pub vpc_load: Vec<(String, f64)>,
    pub vpc_table: Option<(Vec<f64>, Vec<f64>, Vec<Vec<f64>>)>,
    pub energy_curve: Option<EnergyCurve>,
    pub kind: String,
    pub function: Option<String>,
    /// Reversible cells: each output as a function of the next stage's outputs.
    pub recovery: Option<String>,
    pub pins: Vec<(String, String)>,
    pub size_um: (f64, f64),
    pub transistors: usize,
    pub kit_nearest: Vec<String>,
    pub kit_area_um2: Option<f64>,
    pub figures: Vec<Figures>,
    pub note: String,
}

pub fn datasheet(s: &Sheet) -> Result<String> {
    let mut o = format!("# {}\n\nGenerated by `olrow views` (checked by `olrow views --check`); do not edit.\n\n", s.cell);
    let kind = match s.kind.as_str() {
        "pfal" => "dual-rail PFAL, power-clocked by VPC",
        "rpfal" => "reversible dual-rail PFAL, power-clocked by VPC (forward trees from the previous stage, recovery trees from the next)",
        "cmos" => "static CMOS",
        "iface" => "static <-> PFAL interface, clocked by VPC",
        k => k,
    };
    writeln!(o, "**Kind:** {kind}  ")?;
    if let Some(p) = &s.layout_png {
        writeln!(o, "\n![layout of {} (KLayout, the kit's layer colours, pins labelled)]({p})\n", s.cell)?;
    }
    match &s.function {
        Some(f) if f.contains('=') => {
            writeln!(o, "**Function:** `{f}`{}\n", if s.kind.ends_with("pfal") { " (on each _H rail; the _L rails carry the complement)" } else { "" })?;
            if let Some(r) = &s.recovery {
                writeln!(o, "**Recovery:** `{r}` (while VPC falls, from the next stage's rails; the asserted rail is discharged into VPC through these nfets)\n")?;
            }
            if let Some(c) = &s.clocking {
                writeln!(o, "**Clocking:** {c}\n")?;
            }
            writeln!(o, "## Truth table\n\n{}", truth_table(f)?)?;
        }
        Some(f) => writeln!(o, "**Function:** {f} (no logic)\n")?,
        None => writeln!(o, "**Function:** none (physical cell)\n")?,
    }
    writeln!(o, "## Pins\n\n| pin | role |\n|---|---|")?;
    for (p, r) in &s.pins {
        writeln!(o, "| {p} | {r} |")?;
    }
    let (w, h) = s.size_um;
    writeln!(o, "\n## Size\n\n| | ours | kit nearest |\n|---|---|---|")?;
    let kn = if s.kit_nearest.is_empty() { "-".to_string() } else { s.kit_nearest.join(" + ") };
    writeln!(o, "| cell | {} | {kn} |", s.cell)?;
    writeln!(o, "| size (um) | {w:.2} x {h:.2} | |")?;
    let ka = s.kit_area_um2.map(|a| format!("{a:.2}")).unwrap_or("-".into());
    writeln!(o, "| area (um^2) | {:.2} | {ka} (kit LEF SIZE) |", w * h)?;
    writeln!(o, "| transistors | {} | |", s.transistors)?;
    power_clock_section(&mut o, s)?;
    energy_curve_section(&mut o, s)?;
    if !s.figures.is_empty() {
        writeln!(o, "\n## Delay and energy\n\n{}\n", s.note)?;
        writeln!(o, "| corner | transition (ns) | load (fF) | arc | delay (ns) |\n|---|---|---|---|---|")?;
        for f in &s.figures {
            for (a, d) in &f.delays {
                writeln!(o, "| {} | {:.3} | {:.1} | {a} | {d:.4} |", f.corner, f.tr_ns, f.load_pf * 1000.0)?;
            }
        }
        writeln!(o, "\n| corner | energy class | energy (fJ) |\n|---|---|---|")?;
        for f in &s.figures {
            for (a, e) in &f.energies {
                writeln!(o, "| {} | {a} | {e:.3} |", f.corner)?;
            }
        }
        if s.figures.iter().any(|f| !f.constraints.is_empty()) {
            writeln!(o, "\n| corner | input rail (VPC edge) | setup to the VPC edge (ns) | hold after the VPC edge (ns) |\n|---|---|---|---|")?;
            for f in &s.figures {
                for (p, su, ho) in &f.constraints {
                    writeln!(o, "| {} | {p} | {su:.3} | {ho:.3} |", f.corner)?;
                }
            }
        }
        writeln!(o, "\n| corner | ours: delay (ns) | ours: energy (fJ) | kit {kn}: delay (ns) | kit: energy / op (fJ) |\n|---|---|---|---|---|")?;
        for f in &s.figures {
            let (kd, ke) = f.kit.map(|(d, e)| (format!("{d:.4}"), format!("{e:.3}"))).unwrap_or(("-".into(), "-".into()));
            writeln!(o, "| {} | {:.4} | {:.3} | {kd} | {ke} |", f.corner, f.delay(), f.energy())?;
        }
    }
    Ok(o)
}

/// PFAL: the power-clock load, middle point per corner and the tt table.
fn power_clock_section(o: &mut String, s: &Sheet) -> Result<()> {
    let Some((ramps, loads, t)) = &s.vpc_table else { return Ok(()) };
    writeln!(o, "\n## Power-clock load\n\nVPC's charge over its rising ramp / the swing (mean of the cycles asserting Y_H and Y_L), RC-extracted layout; the Liberty's VPC `capacitance` is the middle point's. Sum it per phase for the power-clock driver (`olrow block` does).\n")?;
    writeln!(o, "| corner | VPC capacitance at the middle point (fF) |\n|---|---|")?;
    for (c, x) in &s.vpc_load {
        writeln!(o, "| {c} | {:.2} |", x * 1000.0)?;
    }
    let lh: Vec<String> = loads.iter().map(|l| format!("load {:.0} fF", l * 1000.0)).collect();
    writeln!(o, "\ntt, VPC capacitance (fF) per VPC ramp and output load:\n\n| VPC ramp (ns) | {} |\n|---|{}", lh.join(" | "), "---|".repeat(loads.len()))?;
    for (r, row) in ramps.iter().zip(t) {
        writeln!(o, "| {r} | {} |", row.iter().map(|x| format!("{:.2}", x * 1000.0)).collect::<Vec<_>>().join(" | "))?;
    }
    Ok(())
}

/// PFAL: energy per cycle against VPC ramp time, the plot, and the crossover ramps.
fn energy_curve_section(o: &mut String, s: &Sheet) -> Result<()> {
    let Some(e) = &s.energy_curve else { return Ok(()) };
    let kn = s.kit_nearest.join(" + ");
    let trs: Vec<String> = e.static_tr_ns.iter().map(|t| format!("{t:.3}")).collect();
    let from = if s.kind == "iface" { "VPC and the cell's VPWR" } else { "VPC" };
    writeln!(o, "\n## Energy against VPC ramp time\n\n{}, {:.0} fF on each output rail: energy drawn from {from} per power-clock cycle (mean of the two vector classes, the characterization's deck and definition, hold {} ns), against the kit's {kn} energy per toggle at the same load (its Liberty: mean internal_power + 1/2 C V^2), driven by its own kind (input transition = its output transition: {} ns).\n", e.corner, e.load_pf * 1000.0, e.hold_ns, trs.join(", "))?;
    writeln!(o, "![energy per cycle against VPC ramp time]({})\n", e.png)?;
    writeln!(o, "| VPC ramp (ns) | PFAL energy (fJ/cycle) | / static |\n|---|---|---|")?;
    for (r, x) in &e.points {
        writeln!(o, "| {r} | {x:.3} | {:.3} |", x / e.static_fj)?;
    }
    writeln!(o, "\nStatic ({kn}): {:.3} fJ per toggle.", e.static_fj)?;
    let floor = e.points.iter().map(|p| p.1).fold(f64::MAX, f64::min);
    for n in [3.0, 10.0] {
        match e.crossover(n) {
            Some(r) => writeln!(o, "PFAL reaches 1/{n} of the static cell ({:.3} fJ) at a VPC ramp of {r:.2} ns (log-log interpolation).", e.static_fj / n)?,
            None => writeln!(o, "PFAL does not reach 1/{n} of the static cell ({:.3} fJ) up to {} ns: its floor there is {floor:.3} fJ ({:.2} of static).", e.static_fj / n, e.points.last().map_or(0.0, |p| p.0), floor / e.static_fj)?,
        }
    }
    Ok(())
}

/// reports/pfal_vs_static.md from every PFAL cell's sheet.
pub fn pfal_vs_static(sheets: &[Sheet], header: &str) -> Result<String> {
    let mut o = format!("# PFAL vs static CMOS\n\nGenerated by `olrow views` (checked by `olrow views --check`).\n\n{header}\n\n");
    writeln!(o, "| cell | kit equivalent | corner | VPC transition (ns) | load (fF) | PFAL delay (ns) | kit delay (ns) | delay ratio | PFAL energy/cycle (fJ) | kit energy/op (fJ) | energy ratio |")?;
    writeln!(o, "|---|---|---|---|---|---|---|---|---|---|---|")?;
    for s in sheets.iter().filter(|s| s.kind == "pfal") {
        for f in &s.figures {
            let kn = s.kit_nearest.iter().map(|n| n.trim_start_matches("sky130_fd_sc_hd__")).collect::<Vec<_>>().join(" + ");
            let (kd, ke, rd, re) = match f.kit {
                Some((d, e)) => (format!("{d:.4}"), format!("{e:.3}"), format!("{:.2}", f.delay() / d), format!("{:.2}", f.energy() / e)),
                None => ("-".into(), "-".into(), "-".into(), "-".into()),
            };
            writeln!(o, "| {} | {kn} | {} | {:.3} | {:.1} | {:.4} | {kd} | {rd} | {:.3} | {ke} | {re} |", s.cell, f.corner, f.tr_ns, f.load_pf * 1000.0, f.delay(), f.energy())?;
        }
    }
    Ok(o)
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn eval_and_truth_table() {
        let t = truth_table("Y = (A & B) ^ C").unwrap();
        assert!(t.contains("| 1 | 1 | 0 | 1 |") && t.contains("| 1 | 1 | 1 | 0 |") && t.contains("| 0 | 0 | 1 | 1 |"), "{t}");
        let m = truth_table("Y = (A & B) | (A & C) | (B & C)").unwrap();
        assert!(m.contains("| 0 | 1 | 1 | 1 |") && m.contains("| 1 | 0 | 0 | 0 |"), "{m}");
    }
    #[test]
    fn liberty_lookup() {
        let lib = "library (x) {\n cell (\"k\") {\n  pin (\"Y\") {\n   direction : \"output\";\n   timing () {\n    related_pin : \"A\";\n    cell_rise (\"t\") {\n     index_1(\"1, 2\");\n     index_2(\"0.1, 0.2\");\n     values(\"1, 2\", \\\n \"3, 4\");\n    }\n    cell_fall (\"t\") {\n     index_1(\"1, 2\");\n     index_2(\"0.1, 0.2\");\n     values(\"1, 2\", \"3, 4\");\n    }\n   }\n   internal_power () {\n    rise_power (\"t\") { index_1(\"1, 2\"); index_2(\"0.1, 0.2\"); values(\"0, 0\", \"0, 0\"); }\n   }\n  }\n }\n}\n";
        let c = liberty_cells(lib, &["k".into()]).unwrap();
        let (d, e) = kit_figures(&c["k"], 1.5, 0.15, 1.0).unwrap();
        assert!((d - 2.5).abs() < 1e-9, "{d}");
        assert!((e - 75.0).abs() < 1e-9, "{e}");
    }
}
