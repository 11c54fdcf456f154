//! Rectangles in database units (1 nm) and the SG13G2 layer map.

use gds21::{GdsBoundary, GdsElement, GdsPoint, GdsTextElem};

/// (layer, datatype)
pub type Layer = (i16, i16);

pub const ACTIV: Layer = (1, 0);
pub const GATPOLY: Layer = (5, 0);
pub const CONT: Layer = (6, 0);
pub const METAL1: Layer = (8, 0);
pub const METAL2: Layer = (10, 0);
pub const PSD: Layer = (14, 0);
pub const VIA1: Layer = (19, 0);
pub const VIA2: Layer = (29, 0);
pub const METAL3: Layer = (30, 0);
pub const NWELL: Layer = (31, 0);
pub const THICKGATEOX: Layer = (44, 0);
pub const VIA3: Layer = (49, 0);
pub const METAL4: Layer = (50, 0);
pub const VIA4: Layer = (66, 0);
pub const METAL5: Layer = (67, 0);
pub const TOPVIA1: Layer = (125, 0);
pub const TOPMETAL1: Layer = (126, 0);
pub const TOPVIA2: Layer = (133, 0);
pub const TOPMETAL2: Layer = (134, 0);

/// Manufacturing grid of SG13G2 in database units (DRC rule family `*_Offgrid`).
pub const GRID: i32 = 5;

/// Largest grid point <= v.
pub fn snap_down(v: i32) -> i32 {
    v.div_euclid(GRID) * GRID
}

/// Smallest grid point >= v.
pub fn snap_up(v: i32) -> i32 {
    -snap_down(-v)
}

/// True when v lies on the manufacturing grid.
pub fn on_grid(v: i32) -> bool {
    v.rem_euclid(GRID) == 0
}

/// Pin (x/2) and label (x/25) of a drawing layer.
pub fn pin(l: Layer) -> Layer {
    (l.0, 2)
}
pub fn label(l: Layer) -> Layer {
    (l.0, 25)
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i32,
    pub y0: i32,
    pub x1: i32,
    pub y1: i32,
}

impl Rect {
    /// Normalised rectangle from two corners.
    pub fn new(x0: i32, y0: i32, x1: i32, y1: i32) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    /// Square of side `s` centred on (cx, cy).
    pub fn sq(cx: i32, cy: i32, s: i32) -> Rect {
        Rect::new(cx - s / 2, cy - s / 2, cx - s / 2 + s, cy - s / 2 + s)
    }
    pub fn from_arr(a: [i32; 4]) -> Rect {
        Rect::new(a[0], a[1], a[2], a[3])
    }
    pub fn shift(&self, dx: i32, dy: i32) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn grow(&self, d: i32) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    pub fn w(&self) -> i32 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i32 {
        self.y1 - self.y0
    }
    /// Centre in x, rounded down to the grid (shapes centred on it stay on grid).
    pub fn cx(&self) -> i32 {
        snap_down((self.x0 + self.x1).div_euclid(2))
    }
    /// Centre in y, rounded down to the grid.
    pub fn cy(&self) -> i32 {
        snap_down((self.y0 + self.y1).div_euclid(2))
    }
    pub fn on_grid(&self) -> bool {
        on_grid(self.x0) && on_grid(self.y0) && on_grid(self.x1) && on_grid(self.y1)
    }
}

/// Shapes drawn by the generator, in drawing order.
#[derive(Debug, Default, Clone)]
pub struct Shapes {
    pub rects: Vec<(Layer, Rect)>,
    pub texts: Vec<(Layer, i32, i32, String)>,
}

impl Shapes {
    pub fn rect(&mut self, l: Layer, r: Rect) {
        self.rects.push((l, r));
    }
    pub fn text(&mut self, l: Layer, x: i32, y: i32, s: &str) {
        self.texts.push((l, x, y, s.to_string()));
    }
    pub fn bbox(&self) -> Option<Rect> {
        self.rects.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b))
    }
    /// A row of contacts (or vias) of size `s`, pitch `p`, along the long axis
    /// of `r`, centred across it, with `end` clearance at both ends.
    /// Cut positions are snapped to the grid (first cut at or after
    /// `a0 + end`, last at or before `a1 - end`), so any rectangle and any
    /// `s`, `p` that are grid multiples give cuts on grid.
    pub fn cut_row(&mut self, l: Layer, r: Rect, s: i32, p: i32, end: i32) {
        let horiz = r.w() >= r.h();
        let (a0, a1) = if horiz { (r.x0, r.x1) } else { (r.y0, r.y1) };
        let lo = snap_up(a0 + end);
        let hi = snap_down(a1 - end - s);
        let span = hi - lo;
        if span < 0 {
            return;
        }
        let n = span / p + 1;
        let first = lo + snap_down((span - (n - 1) * p) / 2);
        let across = |c0: i32, c1: i32| snap_down((c0 + c1 - s).div_euclid(2));
        for i in 0..n {
            let a = first + i * p;
            let c = if horiz {
                let b = across(r.y0, r.y1);
                Rect::new(a, b, a + s, b + s)
            } else {
                let b = across(r.x0, r.x1);
                Rect::new(b, a, b + s, a + s)
            };
            self.rect(l, c);
        }
    }
    /// Shapes and text origins off the manufacturing grid (empty when clean).
    pub fn off_grid(&self) -> Vec<String> {
        let mut out = Vec::new();
        for (l, r) in &self.rects {
            if !r.on_grid() {
                out.push(format!("{}/{} {:?}", l.0, l.1, r));
            }
        }
        for (l, x, y, s) in &self.texts {
            if !on_grid(*x) || !on_grid(*y) {
                out.push(format!("{}/{} text {s} at ({x}, {y})", l.0, l.1));
            }
        }
        out
    }
    pub fn into_elems(self) -> Vec<GdsElement> {
        let mut out = Vec::with_capacity(self.rects.len() + self.texts.len());
        for ((layer, dt), r) in self.rects {
            out.push(GdsElement::GdsBoundary(GdsBoundary {
                layer,
                datatype: dt,
                xy: vec![
                    GdsPoint::new(r.x0, r.y0),
                    GdsPoint::new(r.x1, r.y0),
                    GdsPoint::new(r.x1, r.y1),
                    GdsPoint::new(r.x0, r.y1),
                    GdsPoint::new(r.x0, r.y0),
                ],
                ..Default::default()
            }));
        }
        for ((layer, tt), x, y, s) in self.texts {
            out.push(GdsElement::GdsTextElem(GdsTextElem {
                string: s,
                layer,
                texttype: tt,
                xy: GdsPoint::new(x, y),
                ..Default::default()
            }));
        }
        out
    }
}
