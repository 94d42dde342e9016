//! PNG of the bench's current plot: a log-scale line plot rasterized here, encoded by the
//! `png` crate.

/// Encode an RGB image (w*h*3 bytes) as PNG.
pub fn encode(w: u32, h: u32, rgb: &[u8]) -> Vec<u8> {
    let mut out = Vec::new();
    let mut enc = png::Encoder::new(&mut out, w, h);
    enc.set_color(png::ColorType::Rgb);
    enc.set_depth(png::BitDepth::Eight);
    // Writing to a Vec fails only on a size mismatch, which is this module's own bug.
    let mut wr = enc.write_header().expect("PNG header");
    wr.write_image_data(rgb).expect("PNG data: w*h*3 bytes");
    wr.finish().expect("PNG end");
    out
}

/// Plot series (color, values per stage, positive values only) on a log y axis, one x tick per
/// stage, decade grid lines. No text: the caption goes in the report.
pub fn plot(series: &[([u8; 3], &[f64])]) -> Vec<u8> {
    let (w, h) = (440u32, 260u32);
    let (l, r, t, b) = (20i64, 420i64, 10i64, 240i64);
    let mut img = vec![255u8; (w * h * 3) as usize];
    let set = |img: &mut Vec<u8>, x: i64, y: i64, c: [u8; 3]| {
        if x >= 0 && y >= 0 && x < w as i64 && y < h as i64 {
            let i = ((y * w as i64 + x) * 3) as usize;
            img[i..i + 3].copy_from_slice(&c);
        }
    };
    let vals: Vec<f64> = series.iter().flat_map(|s| s.1.iter().copied()).filter(|v| *v > 0.0).collect();
    let lo = vals.iter().cloned().fold(f64::INFINITY, f64::min).log10().floor();
    let hi = vals.iter().cloned().fold(f64::NEG_INFINITY, f64::max).log10().ceil().max(lo + 1.0);
    let n = series.first().map(|s| s.1.len()).unwrap_or(1).max(2);
    let xp = |i: usize| l + (r - l) * i as i64 / (n as i64 - 1);
    let yp = |v: f64| b - ((v.log10() - lo) / (hi - lo) * (b - t) as f64).round() as i64;
    let grey = [200, 200, 200];
    let mut d = lo;
    while d <= hi + 1e-9 {
        let y = yp(10f64.powf(d));
        for x in l..=r {
            set(&mut img, x, y, grey);
        }
        d += 1.0;
    }
    for i in 0..n {
        for y in b..b + 6 {
            set(&mut img, xp(i), y, [0, 0, 0]);
        }
    }
    for x in l..=r {
        set(&mut img, x, b, [0, 0, 0]);
    }
    for y in t..=b {
        set(&mut img, l, y, [0, 0, 0]);
    }
    for (c, v) in series {
        let pts: Vec<(i64, i64)> = v.iter().enumerate().filter(|(_, x)| **x > 0.0).map(|(i, x)| (xp(i), yp(*x))).collect();
        for p in pts.windows(2) {
            let (x0, y0, x1, y1) = (p[0].0, p[0].1, p[1].0, p[1].1);
            let steps = (x1 - x0).abs().max((y1 - y0).abs()).max(1);
            for s in 0..=steps {
                let x = x0 + (x1 - x0) * s / steps;
                let y = y0 + (y1 - y0) * s / steps;
                for dy in -1..=1 {
                    set(&mut img, x, y + dy, *c);
                }
            }
        }
        for (x, y) in pts {
            for dx in -3..=3 {
                for dy in -3..=3 {
                    set(&mut img, x + dx, y + dy, *c);
                }
            }
        }
    }
    encode(w, h, &img)
}

#[cfg(test)]
mod unit {
    use super::*;

    fn decode(bytes: &[u8]) -> (u32, u32, Vec<u8>) {
        let mut r = png::Decoder::new(std::io::Cursor::new(bytes)).read_info().unwrap();
        let mut buf = vec![0; r.output_buffer_size().unwrap()];
        let info = r.next_frame(&mut buf).unwrap();
        buf.truncate(info.buffer_size());
        (info.width, info.height, buf)
    }

    #[test]
    fn encodes_what_it_is_given() {
        let rgb = [255, 0, 0, 0, 0, 255];
        assert_eq!(decode(&encode(2, 1, &rgb)), (2, 1, rgb.to_vec()));
        let (w, h, px) = decode(&plot(&[([200, 0, 0], &[1.0, 10.0, 100.0])]));
        assert_eq!((w, h), (440, 260));
        assert!(px.chunks(3).any(|p| p == [200, 0, 0]), "the series is drawn");
    }
}
