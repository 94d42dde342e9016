//! The kit's layers by name, with their GDS layer/datatype pairs (sky130A).

use serde::{Deserialize, Serialize};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
#[allow(non_camel_case_types)]
pub enum Layer {
    nwell,
    /// The substrate's body pin (VNB): pin shapes on 122/16, labels on 64/59, as the kit's
    /// cells carry it; never drawn (64/44 is the kit's pwell drawing, unused here).
    pwell,
    diff,
    tap,
    poly,
    licon1,
    li1,
    mcon,
    met1,
    via,
    met2,
    nsdm,
    psdm,
    npc,
    lvtn,
    hvtp,
    areaid_sc,
    prBoundary,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub enum Purpose {
    Drawing,
    Pin,
    Label,
}

/// (layer, drawing datatype, pin datatype or -1, label datatype or -1)
const TABLE: &[(Layer, &str, i16, i16, i16, i16)] = &[
    (Layer::nwell, "nwell", 64, 20, 16, 5),
    (Layer::pwell, "pwell", 64, 44, 16, 59),
    (Layer::diff, "diff", 65, 20, 16, 6),
    (Layer::tap, "tap", 65, 44, -1, -1),
    (Layer::poly, "poly", 66, 20, 16, 5),
    (Layer::licon1, "licon1", 66, 44, -1, -1),
    (Layer::li1, "li1", 67, 20, 16, 5),
    (Layer::mcon, "mcon", 67, 44, -1, -1),
    (Layer::met1, "met1", 68, 20, 16, 5),
    (Layer::via, "via", 68, 44, -1, -1),
    (Layer::met2, "met2", 69, 20, 16, 5),
    (Layer::nsdm, "nsdm", 93, 44, -1, -1),
    (Layer::psdm, "psdm", 94, 20, -1, -1),
    (Layer::npc, "npc", 95, 20, -1, -1),
    (Layer::lvtn, "lvtn", 125, 44, -1, -1),
    (Layer::hvtp, "hvtp", 78, 44, -1, -1),
    (Layer::areaid_sc, "areaid.sc", 81, 4, -1, -1),
    (Layer::prBoundary, "prBoundary", 235, 4, -1, -1),
];

impl Layer {
    pub const ALL: [Layer; 18] = [
        Layer::nwell,
        Layer::pwell,
        Layer::diff,
        Layer::tap,
        Layer::poly,
        Layer::licon1,
        Layer::li1,
        Layer::mcon,
        Layer::met1,
        Layer::via,
        Layer::met2,
        Layer::nsdm,
        Layer::psdm,
        Layer::npc,
        Layer::lvtn,
        Layer::hvtp,
        Layer::areaid_sc,
        Layer::prBoundary,
    ];

    fn row(self) -> &'static (Layer, &'static str, i16, i16, i16, i16) {
        TABLE.iter().find(|r| r.0 == self).expect("every layer is in the table")
    }
    pub fn name(self) -> &'static str {
        self.row().1
    }
    pub fn by_name(name: &str) -> Option<Layer> {
        TABLE.iter().find(|r| r.1 == name).map(|r| r.0)
    }
    /// GDS (layer, datatype) of this layer with `purpose`, if the kit defines one.
    pub fn gds(self, purpose: Purpose) -> Option<(i16, i16)> {
        let r = self.row();
        let dt = match purpose {
            Purpose::Drawing => r.3,
            Purpose::Pin => r.4,
            Purpose::Label => r.5,
        };
        // The kit's pwell pin is a layer of its own (122/16).
        if self == Layer::pwell && purpose == Purpose::Pin {
            return Some((122, 16));
        }
        (dt >= 0).then_some((r.2, dt))
    }
    pub fn from_gds(layer: i16, datatype: i16) -> Option<(Layer, Purpose)> {
        for p in [Purpose::Drawing, Purpose::Pin, Purpose::Label] {
            if let Some(l) = Layer::ALL.into_iter().find(|l| l.gds(p) == Some((layer, datatype))) {
                return Some((l, p));
            }
        }
        None
    }
    /// The routing layers that carry pins and wires.
    pub fn is_metal(self) -> bool {
        matches!(self, Layer::li1 | Layer::met1 | Layer::met2)
    }
}

impl std::fmt::Display for Layer {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(self.name())
    }
}
