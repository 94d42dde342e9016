//! The cell generator: every cell of the library, drawn from code on the template.

pub mod arrays;
pub mod cache;
pub mod compose;
pub mod structural;
pub mod draw;
pub mod symbolic;
pub mod synth;
pub mod library;

use draw::{Drawer, SingleContact};
use olrow_geom::Library;
use olrow_tech::{Rules, Template};

pub struct Built {
    pub lib: Library,
    pub single_contacts: Vec<SingleContact>,
}

pub fn cell_name(t: &Template, stem: &str) -> String {
    format!("{}__{stem}", t.library.name)
}

/// Draws every cell of the library: the symbolic sources under `cells/` of the
/// repository root, then the structural cells (tap, fillers).
pub fn build(t: &Template, r: &Rules) -> anyhow::Result<Built> {
    build_from(&olrow_tech::root(), t, r)
}

pub fn build_from(root: &std::path::Path, t: &Template, r: &Rules) -> anyhow::Result<Built> {
    let all = library::load_all(root)?;
    let all_texts: Vec<String> = library::sources(root)?.iter().map(|(_, p)| std::fs::read_to_string(p).unwrap_or_default()).collect();
    // Blocks are drawn from their parts once every other cell is drawn.
    let (blocks, leaves): (Vec<_>, Vec<_>) = all.into_iter().zip(all_texts).partition(|((_, s), _)| !s.parts.is_empty());
    let (sources, texts): (Vec<(String, symbolic::Source)>, Vec<String>) = leaves.into_iter().unzip();
    let cache = cache::dir(root);
    // Cells are independent: draw them on all cores.
    let next = std::sync::atomic::AtomicUsize::new(0);
    let done: std::sync::Mutex<Vec<(usize, anyhow::Result<(olrow_geom::Cell, Vec<SingleContact>)>)>> = std::sync::Mutex::new(vec![]);
    let workers = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(2).min(sources.len().max(1));
    std::thread::scope(|s| {
        for _ in 0..workers {
            s.spawn(|| loop {
                let i = next.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
                let Some((name, src)) = sources.get(i) else { break };
                let r = draw_cached(t, r, name, src, cache.as_deref(), &texts[i]);
                done.lock().unwrap().push((i, r));
            });
        }
    });
    let mut done = done.into_inner().unwrap();
    done.sort_by_key(|x| x.0);
    let mut lib = Library::new(&t.library.name);
    let mut single = vec![];
    // Every cell that does not draw is named, not only the first.
    let mut failed = vec![];
    for (_, r) in done {
        match r {
            Ok((cell, mut s)) => {
                single.append(&mut s);
                lib.add(cell);
            }
            Err(e) => failed.push(format!("{e:#}")),
        }
    }
    if !failed.is_empty() {
        anyhow::bail!("{} of {} cells do not draw:\n  {}", failed.len(), sources.len(), failed.join("\n  "));
    }
    // Structural cells first: a block may hold tap cells.
    let mut s = build_structural(t, r);
    single.append(&mut s.single_contacts);
    for c in s.lib.cells {
        lib.add(c);
    }
    for ((name, src), _) in &blocks {
        let cell = compose::compose(t, r, name, src, &lib).map_err(|e| anyhow::anyhow!("cell {name}: {e:#}"))?;
        lib.add(cell);
    }
    Ok(Built { lib, single_contacts: single })
}

/// One cell from its symbolic source file (not necessarily one of the library's: a candidate
/// or a damaged copy), through the cache of `root`.
pub fn draw_file(root: &std::path::Path, t: &Template, r: &Rules, name: &str, path: &std::path::Path) -> anyhow::Result<(olrow_geom::Cell, Vec<SingleContact>)> {
    let src = symbolic::Source::load(path)?;
    let text = std::fs::read_to_string(path)?;
    draw_cached(t, r, name, &src, cache::dir(root).as_deref(), &text)
}

/// One cell from its symbolic source, or from the cache when nothing it depends on changed.
fn draw_cached(t: &Template, r: &Rules, name: &str, src: &symbolic::Source, cache: Option<&std::path::Path>, text: &str) -> anyhow::Result<(olrow_geom::Cell, Vec<SingleContact>)> {
    let entry = cache.map(|d| cache::path(d, t, r, name, text));
    if let Some(hit) = entry.as_deref().and_then(cache::load) {
        return Ok(hit);
    }
    let s = synth::synthesize(t, r, name, src).map_err(|e| anyhow::anyhow!("cell {name}: {e:#}"))?;
    if let Some(p) = &entry {
        cache::store(p, &s.cell, &s.single);
    }
    Ok((s.cell, s.single))
}

/// The cells without devices to route (tap, fillers).
pub fn build_structural(t: &Template, r: &Rules) -> Built {
    let mut lib = Library::new(&t.library.name);
    let mut single = vec![];
    for (stem, sites, frame, f) in structural::CELLS {
        let mut d = Drawer::new(t, r, &cell_name(t, stem), *sites, *frame);
        f(&mut d);
        single.append(&mut d.single);
        lib.add(d.cell);
    }
    Built { lib, single_contacts: single }
}
