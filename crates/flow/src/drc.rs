//! DRC results as both DRC runners report them.

use serde::{Deserialize, Serialize};

/// One DRC error: the rule (Magic: the rule text with its name in parentheses, e.g.
/// `Metal1 spacing < 0.14 (met1.2)`; KLayout: the deck's category, e.g. `m1.2`) and the
/// error's bounding box in microns, top-cell coordinates: `[x1, y1, x2, y2]`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DrcError {
    pub rule: String,
    pub box_um: [f64; 4],
}

/// A DRC result. `count` is the tool's own total: for Magic `drc list count total` (error
/// tiles, which need not equal `errors.len()`: one rule's error can be several boxes), for
/// KLayout the number of `<item>`s in the report (equal to `errors.len()`).
/// A layout is clean when `count == 0 && errors.is_empty()`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct DrcResult {
    pub count: usize,
    pub errors: Vec<DrcError>,
}

impl DrcResult {
    pub fn is_clean(&self) -> bool {
        self.count == 0 && self.errors.is_empty()
    }
}
