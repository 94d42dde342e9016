//! The datasheet's energy-vs-ramp plot: a PFAL cell's energy per power-clock cycle against the
//! VPC ramp time (log-log), beside the kit's static cell's energy per toggle at the same load
//! and the 1/3 and 1/10 levels of it. Drawn with `plotters` into an RGB buffer, encoded with
//! `png`; text in DejaVu Sans read from the system's fonts (a fixed font keeps the bytes the
//! same on every machine, so `olrow views --check` can compare them).

use anyhow::{anyhow, Context, Result};
use plotters::prelude::*;
use std::sync::OnceLock;

/// The font file (Debian's fonts-dejavu-core).
pub const FONT: &str = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf";
pub const SIZE: (u32, u32) = (560, 360);

fn font() -> Result<()> {
    static DONE: OnceLock<Result<(), String>> = OnceLock::new();
    DONE.get_or_init(|| {
        let bytes: &'static [u8] = Box::leak(std::fs::read(FONT).map_err(|e| format!("{FONT}: {e}"))?.into_boxed_slice());
        plotters::style::register_font("sans-serif", FontStyle::Normal, bytes).map_err(|_| format!("{FONT}: not a font"))
    })
    .clone()
    .map_err(|e| anyhow!(e))
}

/// The first ramp (ns) at which the curve (ramp, fJ), interpolated log-log between its points,
/// falls to `target` fJ; None when it stays above.
pub fn crossover(curve: &[(f64, f64)], target: f64) -> Option<f64> {
    if curve.first()?.1 <= target {
        return Some(curve[0].0);
    }
    curve.windows(2).find(|w| w[1].1 <= target).map(|w| {
        let (x0, x1, y0, y1) = (w[0].0.ln(), w[1].0.ln(), w[0].1.ln(), w[1].1.ln());
        (x0 + (target.ln() - y0) / (y1 - y0) * (x1 - x0)).exp()
    })
}

/// What one plot shows.
pub struct EnergyPlot<'a> {
    pub title: String,
    /// (VPC ramp ns, fJ per cycle)
    pub curve: &'a [(f64, f64)],
    /// The static cell's energy per toggle (fJ) and its label.
    pub static_fj: f64,
    pub static_label: String,
}

/// The PNG bytes of the plot.
pub fn energy_png(p: &EnergyPlot) -> Result<Vec<u8>> {
    font()?;
    let (w, h) = SIZE;
    let mut buf = vec![255u8; (w * h * 3) as usize];
    draw(p, &mut buf).map_err(|e| anyhow!("plot {}: {e}", p.title))?;
    let mut out = vec![];
    let mut enc = png::Encoder::new(&mut out, w, h);
    enc.set_color(png::ColorType::Rgb);
    enc.set_depth(png::BitDepth::Eight);
    enc.set_compression(png::Compression::High);
    let mut wr = enc.write_header().context("png header")?;
    wr.write_image_data(&buf).context("png data")?;
    wr.finish().context("png end")?;
    Ok(out)
}

fn draw(p: &EnergyPlot, buf: &mut [u8]) -> Result<(), Box<dyn std::error::Error>> {
    let root = BitMapBackend::with_buffer(buf, SIZE).into_drawing_area();
    root.fill(&WHITE)?;
    let ys = p.curve.iter().map(|c| c.1).chain([p.static_fj, p.static_fj / 10.0]);
    let (lo, hi) = ys.fold((f64::MAX, 0.0f64), |(a, b), y| (a.min(y), b.max(y)));
    let (x0, x1) = (p.curve.first().map_or(0.1, |c| c.0), p.curve.last().map_or(100.0, |c| c.0));
    let mut ch = ChartBuilder::on(&root)
        .caption(&p.title, ("sans-serif", 16))
        .margin(10)
        .x_label_area_size(40)
        .y_label_area_size(55)
        .build_cartesian_2d((x0 * 0.9..x1 * 1.1).log_scale(), (lo * 0.7..hi * 1.4).log_scale())?;
    ch.configure_mesh().x_desc("VPC ramp time (ns)").y_desc("energy (fJ)").y_labels(12).y_label_formatter(&|y| format!("{y:.1}")).x_label_formatter(&|x| format!("{x}")).label_style(("sans-serif", 12)).light_line_style(RGBColor(235, 235, 235)).draw()?;
    let blue = RGBColor(31, 90, 180);
    ch.draw_series(LineSeries::new(p.curve.iter().copied(), blue.stroke_width(2)))?.label("PFAL, energy per VPC cycle").legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 18, y)], blue.stroke_width(2)));
    ch.draw_series(p.curve.iter().map(|&c| Circle::new(c, 3, blue.filled())))?;
    for (f, label, color) in [(1.0, p.static_label.clone(), RGBColor(200, 40, 40)), (1.0 / 3.0, "1/3 of static".to_string(), RGBColor(230, 140, 20)), (0.1, "1/10 of static".to_string(), RGBColor(40, 150, 60))] {
        let y = p.static_fj * f;
        ch.draw_series(LineSeries::new([(x0 * 0.9, y), (x1 * 1.1, y)], color.stroke_width(2)))?.label(label).legend(move |(x, yy)| PathElement::new(vec![(x, yy), (x + 18, yy)], color));
    }
    ch.configure_series_labels().background_style(WHITE.mix(0.9)).border_style(BLACK).label_font(("sans-serif", 11)).position(SeriesLabelPosition::UpperRight).draw()?;
    root.present()?;
    Ok(())
}

#[cfg(test)]
mod unit {
    use super::*;

    #[test]
    fn crossover_interpolates_log_log() {
        let c = [(1.0, 10.0), (10.0, 1.0), (100.0, 0.5)];
        assert!((crossover(&c, 10.0f64.sqrt()).unwrap() - 10.0f64.sqrt()).abs() < 1e-9);
        assert_eq!(crossover(&c, 0.1), None);
        assert_eq!(crossover(&c, 20.0), Some(1.0));
    }

    #[test]
    fn plot_is_a_png_of_its_size_and_repeatable() {
        let curve = [(0.5, 18.6), (1.0, 12.8), (2.5, 8.1), (5.0, 6.3), (10.0, 5.2), (20.0, 4.5), (50.0, 3.9)];
        let p = EnergyPlot { title: "test".into(), curve: &curve, static_fj: 18.0, static_label: "static".into() };
        let a = energy_png(&p).unwrap();
        let dec = png::Decoder::new(std::io::Cursor::new(&a)).read_info().unwrap();
        assert_eq!((dec.info().width, dec.info().height), SIZE);
        assert_eq!(a, energy_png(&p).unwrap());
        let dir = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("../../build/test");
        std::fs::create_dir_all(&dir).unwrap();
        std::fs::write(dir.join("energy_plot.png"), &a).unwrap();
    }
}

/// The same picture as an indexed PNG when it has at most 256 colours (KLayout writes true
/// colour; a layout picture has a few dozen layer colours, and wide blocks stay small), else
/// the bytes unchanged. Pixels are not altered.
pub fn indexed_png(bytes: &[u8]) -> Result<Vec<u8>> {
    let mut dec = png::Decoder::new(std::io::Cursor::new(bytes));
    dec.set_transformations(png::Transformations::EXPAND | png::Transformations::STRIP_16);
    let mut rd = dec.read_info().context("png header")?;
    let mut buf = vec![0u8; rd.output_buffer_size().ok_or_else(|| anyhow!("png too large"))?];
    let info = rd.next_frame(&mut buf).context("png data")?;
    let n = info.color_type.samples();
    if info.bit_depth != png::BitDepth::Eight || !(3..=4).contains(&n) {
        return Ok(bytes.to_vec());
    }
    let mut palette: Vec<&[u8]> = vec![];
    let mut index: std::collections::HashMap<&[u8], u8> = std::collections::HashMap::new();
    let mut px = Vec::with_capacity(buf.len() / n);
    for c in buf[..info.buffer_size()].chunks(n) {
        let k = match index.get(c) {
            Some(k) => *k,
            None if palette.len() < 256 => {
                palette.push(c);
                index.insert(c, (palette.len() - 1) as u8);
                (palette.len() - 1) as u8
            }
            None => return Ok(bytes.to_vec()),
        };
        px.push(k);
    }
    // The smallest of the row filters (none suits flat colour areas best, mostly).
    let mut best: Option<Vec<u8>> = None;
    for filter in [png::Filter::NoFilter, png::Filter::Up, png::Filter::Adaptive, png::Filter::MinEntropy] {
        let mut out = vec![];
        let mut enc = png::Encoder::new(&mut out, info.width, info.height);
        enc.set_color(png::ColorType::Indexed);
        enc.set_depth(png::BitDepth::Eight);
        enc.set_compression(png::Compression::High);
        enc.set_filter(filter);
        enc.set_palette(palette.iter().flat_map(|c| c[..3].to_vec()).collect::<Vec<u8>>());
        if n == 4 {
            enc.set_trns(palette.iter().map(|c| c[3]).collect::<Vec<u8>>());
        }
        let mut wr = enc.write_header().context("png header")?;
        wr.write_image_data(&px).context("png data")?;
        wr.finish().context("png end")?;
        if best.as_ref().is_none_or(|b| out.len() < b.len()) {
            best = Some(out);
        }
    }
    Ok(best.expect("one filter at least"))
}

#[cfg(test)]
mod indexed {
    /// Re-encoding keeps every pixel.
    #[test]
    fn indexed_png_keeps_the_pixels() {
        let (w, h) = (5u32, 3u32);
        let rgb: Vec<u8> = (0..w * h).flat_map(|i| [(i % 3 * 80) as u8, 20, (i % 2 * 200) as u8]).collect();
        let mut src = vec![];
        let mut enc = png::Encoder::new(&mut src, w, h);
        enc.set_color(png::ColorType::Rgb);
        enc.set_depth(png::BitDepth::Eight);
        let mut wr = enc.write_header().unwrap();
        wr.write_image_data(&rgb).unwrap();
        wr.finish().unwrap();
        let out = super::indexed_png(&src).unwrap();
        let mut dec = png::Decoder::new(std::io::Cursor::new(&out[..]));
        dec.set_transformations(png::Transformations::EXPAND);
        let mut rd = dec.read_info().unwrap();
        let mut buf = vec![0u8; rd.output_buffer_size().unwrap()];
        let info = rd.next_frame(&mut buf).unwrap();
        assert_eq!(&buf[..info.buffer_size()], &rgb[..]);
    }
}
