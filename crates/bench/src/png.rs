//! A tiny dependency-free PNG writer (RGB, zlib stored blocks) and a log-scale line plot.

fn crc32(data: &[u8]) -> u32 {
    let mut c = 0xffff_ffffu32;
    for &b in data {
        c ^= b as u32;
        for _ in 0..8 {
            c = if c & 1 != 0 { 0xedb8_8320 ^ (c >> 1) } else { c >> 1 };
        }
    }
    !c
}

fn chunk(out: &mut Vec<u8>, kind: &[u8], data: &[u8]) {
    out.extend_from_slice(&(data.len() as u32).to_be_bytes());
    let mut c = kind.to_vec();
    c.extend_from_slice(data);
    out.extend_from_slice(&c);
    out.extend_from_slice(&crc32(&c).to_be_bytes());
}

/// Encode an RGB image (w*h*3 bytes) as PNG.
pub fn encode(w: u32, h: u32, rgb: &[u8]) -> Vec<u8> {
    let mut raw = Vec::with_capacity((w * 3 + 1) as usize * h as usize);
    for y in 0..h as usize {
        raw.push(0);
        raw.extend_from_slice(&rgb[y * w as usize * 3..(y + 1) * w as usize * 3]);
    }
    let mut z = vec![0x78, 0x01];
    for (i, blk) in raw.chunks(65535).enumerate() {
        let last = (i + 1) * 65535 >= raw.len();
        z.push(last as u8);
        let n = blk.len() as u16;
        z.extend_from_slice(&n.to_le_bytes());
        z.extend_from_slice(&(!n).to_le_bytes());
        z.extend_from_slice(blk);
    }
    let (mut a, mut b) = (1u32, 0u32);
    for &x in &raw {
        a = (a + x as u32) % 65521;
        b = (b + a) % 65521;
    }
    z.extend_from_slice(&((b << 16) | a).to_be_bytes());
    let mut out = b"\x89PNG\r\n\x1a\n".to_vec();
    let mut ihdr = Vec::new();
    ihdr.extend_from_slice(&w.to_be_bytes());
    ihdr.extend_from_slice(&h.to_be_bytes());
    ihdr.extend_from_slice(&[8, 2, 0, 0, 0]);
    chunk(&mut out, b"IHDR", &ihdr);
    chunk(&mut out, b"IDAT", &z);
    chunk(&mut out, b"IEND", &[]);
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
