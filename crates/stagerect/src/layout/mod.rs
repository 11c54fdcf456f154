//! Layout generator (GDS via gds21).
//!
//! Device leaves come from the kit's SG13_dev PCells through `pdk/leaves.py`
//! (KLayout, `-zz -r`); this module only reads their GDS and the terminal
//! JSON, places them and draws everything else:
//!
//! - one row of MOS tiles (netlist order). A tile is the leaf plus a gate poly
//!   bar with contact (the PCells draw none), Metal1 extensions and Metal2
//!   bars joining sources (below) and drains (above), and a tap ring: n-tap
//!   (Activ in NWell, no pSD) inside its own NWell + ThickGateOx for a PMOS, p-tap
//!   (Activ + pSD) inside ThickGateOx for an NMOS. Every MOS tile has its own
//!   well and ring, so bulk nets never share a well.
//! - one row of cap_cmim leaves (netlist order) with a Metal5 tab (MINUS) and a
//!   TopMetal1 tab down to a Metal5 island (PLUS).
//! - a routing channel between the rows: one horizontal Metal3 track per net
//!   with two or more terminals (or a port); Metal2 verticals drop from the
//!   MOS row, Metal4 verticals rise from the cap row, Via2/Via3 on the track.
//! - a p+ substrate guard ring around everything, tied to `vss` at its left
//!   side; port tracks run out through it to pins (Metal3 x/2 + x/25 label).
//! - every via between a vertical and its track, and at a cap's terminal tabs, is
//!   a pair of cuts (a single Via1..Via4 cut is about 9 Ohm in the kit's extraction,
//!   and the caps carry milliamperes of RF current).
//! - the RF feed (`rf_bus`): a TopMetal2 bus over the cap row's tab line (up to the
//!   channel) joins every cap on `rf` (two TopVia2 on its tab, a TopVia2 array on its
//!   TopMetal1 plate under TopMetal2) and drops through a via-stack column in front
//!   of the first tile (cap-row bottom to rf track) to the rf Metal3 track and pin.
//! - TopMetal1 straps over the channel for the chain nets (`straps`), joined by
//!   via-array risers to the cap verticals at their tracks and to the MOS verticals
//!   above the channel.
//!
//! Coordinates are integers in database units (1 nm). Output is fully
//! deterministic (fixed dates, netlist order, BTreeMaps).

pub mod geom;
pub mod mon;

use crate::netlist::{Circuit, Element, MosKind, NetRole};
use geom::*;
use gds21::{GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

/// One distinct device for `pdk/leaves.py` (parameters as kit strings).
#[derive(Debug, Clone, PartialEq)]
pub struct LeafSpec {
    pub name: String,
    pub kind: &'static str,
    pub params: Vec<(&'static str, String)>,
}

impl LeafSpec {
    pub fn json(&self) -> String {
        let mut s = format!("{{\"name\": \"{}\", \"kind\": \"{}\"", self.name, self.kind);
        for (k, v) in &self.params {
            s += &format!(", \"{k}\": \"{v}\"");
        }
        s + "}"
    }
}

/// Terminal shapes of a leaf, as written by `pdk/leaves.py`.
#[derive(Debug, Clone, Deserialize, PartialEq)]
pub struct LeafInfo {
    pub kind: String,
    pub bbox: [i32; 4],
    #[serde(default)]
    pub activ: Option<[i32; 4]>,
    #[serde(default)]
    pub sd: Vec<[i32; 4]>,
    #[serde(default)]
    pub poly: Vec<[i32; 4]>,
    #[serde(default)]
    pub mim: Option<[i32; 4]>,
    #[serde(default)]
    pub metal5: Option<[i32; 4]>,
    #[serde(default)]
    pub topmetal1: Option<[i32; 4]>,
    #[serde(default)]
    pub pins: Vec<[i32; 4]>,
}

fn tag(x: f64) -> String {
    crate::netlist::num(x).replace('.', "p")
}

/// `x` um as a whole number of grid steps, or an error naming the device: the
/// PCells snap drawn sizes to the 5 nm grid, so a size between grid points is
/// drawn differently from the netlist and LVS would fail on the device size.
fn grid_size(dev: &str, what: &str, x: f64) -> Result<(), String> {
    let steps = x * 1000.0 / geom::GRID as f64;
    if (steps - steps.round()).abs() > 1e-6 {
        let lo = (steps.floor() * geom::GRID as f64) / 1000.0;
        let hi = (steps.ceil() * geom::GRID as f64) / 1000.0;
        return Err(format!(
            "{dev}: {what} = {x} um is not a multiple of the {} nm grid (nearest {lo} or {hi} um); \
             the kit PCell would draw it snapped and LVS would not match",
            geom::GRID
        ));
    }
    Ok(())
}

/// Leaf name and spec of a kit device element (None for comments/ideal sources).
/// Sizes must be drawable: W per finger, L, cap W/L and rhigh W/L on the 5 nm grid.
pub fn leaf_of(e: &Element) -> Option<Result<LeafSpec, String>> {
    let checked = |dev: &str, sizes: &[(&str, f64)]| -> Result<(), String> {
        sizes.iter().try_for_each(|(w, x)| grid_size(dev, w, *x))
    };
    match e {
        Element::Mos { name, w_um, l_um, ng, .. } => {
            if let Err(err) = checked(name, &[("W per finger", w_um / *ng as f64), ("L", *l_um)]) {
                return Some(Err(err));
            }
            None
        }
        Element::Cap { name, w_um, l_um, .. } | Element::Res { name, w_um, l_um, .. } => {
            if let Err(err) = checked(name, &[("W", *w_um), ("L", *l_um)]) {
                return Some(Err(err));
            }
            None
        }
        _ => None,
    }
    .or_else(|| leaf_spec(e))
}

fn leaf_spec(e: &Element) -> Option<Result<LeafSpec, String>> {
    use crate::netlist::um;
    match e {
        Element::Mos {
            kind,
            w_um,
            l_um,
            ng,
            ..
        } => {
            let k = match kind {
                MosKind::Pmos => "pmos",
                MosKind::Nmos => "nmos",
            };
            Some(Ok(LeafSpec {
                name: format!("{k}_w{}_l{}_ng{ng}", tag(*w_um), tag(*l_um)),
                kind: k,
                params: vec![("w", um(*w_um)), ("l", um(*l_um)), ("ng", ng.to_string())],
            }))
        }
        Element::Cap { w_um, l_um, .. } => Some(Ok(LeafSpec {
            name: format!("cmim_w{}_l{}", tag(*w_um), tag(*l_um)),
            kind: "cmim",
            params: vec![("w", um(*w_um)), ("l", um(*l_um))],
        })),
        Element::Res { w_um, l_um, bends, .. } => Some(Ok(LeafSpec {
            name: format!("rhigh_w{}_l{}_b{bends}", tag(*w_um), tag(*l_um)),
            kind: "rhigh",
            params: vec![("w", um(*w_um)), ("l", um(*l_um)), ("b", bends.to_string())],
        })),
        _ => None,
    }
}

/// Err when the circuit holds an ideal element: no layout is drawn for it
/// (an ideal source has no leaf and would silently leave its nets open).
pub(crate) fn signable(c: &Circuit) -> Result<(), String> {
    crate::netlist::check_signable(c, &format!("variant {}", c.variant), "a layout")
}

/// Distinct leaves of a circuit, in first-use order. Refuses a circuit with
/// an ideal element ([`crate::netlist::check_signable`]).
pub fn leaf_specs(c: &Circuit) -> Result<Vec<LeafSpec>, String> {
    signable(c)?;
    let mut out: Vec<LeafSpec> = Vec::new();
    for e in &c.elements {
        if let Some(s) = leaf_of(e) {
            let s = s?;
            if !out.iter().any(|o| o.name == s.name) {
                out.push(s);
            }
        }
    }
    Ok(out)
}

pub fn leaf_specs_json(specs: &[LeafSpec]) -> String {
    let rows: Vec<String> = specs.iter().map(|s| format!(" {}", s.json())).collect();
    format!("[\n{}\n]\n", rows.join(",\n"))
}

/// Run `pdk/leaves.py` under KLayout (KLAYOUT_PATH from $PDK_ROOT).
pub fn run_leaves(script: &Path, spec: &Path, out: &Path) -> Result<(), String> {
    let pdk = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let klayout = std::env::var("KLAYOUT").unwrap_or_else(|_| "klayout".into());
    let st = std::process::Command::new(&klayout)
        .env("KLAYOUT_PATH", format!("{pdk}/ihp-sg13g2/libs.tech/klayout"))
        .env("PDK", "ihp-sg13g2")
        .arg("-zz")
        .arg("-r")
        .arg(script)
        .arg("-rd")
        .arg(format!("spec={}", spec.display()))
        .arg("-rd")
        .arg(format!("out={}", out.display()))
        .status()
        .map_err(|e| format!("{klayout}: {e}"))?;
    if !st.success() {
        return Err(format!("{}: failed ({st})", script.display()));
    }
    Ok(())
}

/// Leaf terminal JSON and leaf GDS structs (one per leaf, by name).
pub struct Leaves {
    pub info: BTreeMap<String, LeafInfo>,
    pub structs: BTreeMap<String, GdsStruct>,
}

pub fn read_leaves(dir: &Path, specs: &[LeafSpec]) -> Result<Leaves, String> {
    let jp = dir.join("leaves.json");
    let text = std::fs::read_to_string(&jp).map_err(|e| format!("{}: {e}", jp.display()))?;
    let info: BTreeMap<String, LeafInfo> =
        serde_json::from_str(&text).map_err(|e| format!("{}: {e}", jp.display()))?;
    let mut structs = BTreeMap::new();
    for s in specs {
        let p = dir.join(format!("{}.gds", s.name));
        let lib = GdsLibrary::open(&p).map_err(|e| format!("{}: {e:?}", p.display()))?;
        // skip $$$CONTEXT_INFO$$$ or anything else: take the leaf's own cell
        let st = lib
            .structs
            .into_iter()
            .find(|x| x.name == s.name)
            .ok_or(format!("{}: no cell {}", p.display(), s.name))?;
        if !info.contains_key(&s.name) {
            return Err(format!("{}: no entry {}", jp.display(), s.name));
        }
        structs.insert(s.name.clone(), st);
    }
    Ok(Leaves { info, structs })
}

// ---- drawing constants (nm) ----
const VIA: i32 = 190; // Via1..Via4 (V1.a, Vn.a)
const CNT: i32 = 160; // Cont (Cnt.a)
const VW: i32 = 400; // vertical wire width (Metal2 / Metal4)
const VIA_PAIR: i32 = 410; // centre distance of a via pair (0.19 um cuts, Vn.b 0.22 um space)
const CROSS_H: i32 = 910; // height of the Metal3 / vertical patch at a crossing (via pair + 0.155 um)
const TRACK_W: i32 = 500; // Metal3 track width
const TRACK_P: i32 = 1200; // Metal3 track pitch
const RING_W: i32 = 500; // tap ring width (Activ, Metal1)
const TILE_GAP: i32 = 3000; // between tiles (NW.b1 1.8 um for different nets)
/// Via1 cuts on a S/D strip's Metal1 extension: distances from the Activ edge (0.41 um pitch, V1.b 0.22 um)
const SD_VIA1: [i32; 3] = [430, 840, 1250];
/// inner edge of the S/D Metal2 bars, from the Activ edge (encloses the nearest Via1 cut by 0.055 um)
const SD_BAR: i32 = 280;
/// widest vertical wire in the channel (three via columns at VIA_PAIR pitch, 0.155 um enclosure)
const HW: i32 = 1300;
/// Metal2 / Metal4 space kept between widened verticals (M2.b / M4.b 0.21 um; 0.24 um next to wide metal)
const V_SP: i32 = 300;
/// Metal3 track width of the heavy (chain) nets that are not ports
const TRACK_W_HEAVY: i32 = 800;
/// RF feed (see `rf_bus`): TopVia2 on a cap's TopMetal1 PLUS tab, this far above the bottom plate's top
/// edge (outside the MIM plate; the 2 um tab encloses the 0.9 um via by 0.55 um, TV2.c 0.5)
const TAB_TV2_DY: i32 = 900;
const TV2: i32 = 900; // TopVia2 (TV2.a, fixed size)
const BUS_W: i32 = 4000; // TopMetal2 bus width (TM2.a 2.0 um; below 5 um, so TM2.bR does not apply)
const FEED: i32 = 5000; // side of the via-stack pads of the feed (Metal3..TopMetal2)
const FEED_GAP: i32 = 2000; // feed column: clearance to the first tiles

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum VLayer {
    M2,
    M4,
}

/// A vertical wire from a terminal to its track (y0..y1 includes the crossing patch).
#[derive(Debug, Clone)]
struct Vert {
    net: String,
    layer: VLayer,
    x: i32,
    y0: i32,
    y1: i32,
    /// extent left / right of x over the channel (VW / 2 unless widened by `widen`)
    el: i32,
    er: i32,
}

/// Centres of the via columns across a crossing patch x0..x1 (0.1 um enclosure at least, VIA_PAIR pitch).
fn cut_cols(x0: i32, x1: i32) -> Vec<i32> {
    let w = x1 - x0;
    let n = ((w - 200 - VIA) / VIA_PAIR + 1).max(1);
    let span = (n - 1) * VIA_PAIR + VIA;
    let first = x0 + snap_down((w - span) / 2) + VIA / 2;
    (0..n).map(|k| first + k * VIA_PAIR).collect()
}

/// Widen the channel verticals towards HW where the neighbours leave room (issue 4, R+C extraction: a
/// 0.4 um vertical with a via pair at its track is about 5 + 4.5 Ohm, in series with every pumped node's
/// RF current). Heavy nets first, then the gate nets, each in terminal order (deterministic). A vertical keeps
/// V_SP to every vertical of another net on its layer whose y range overlaps; a vertical of the same net
/// closer than that is touched (merged) instead. Never narrower than VW.
fn widen(c: &Circuit, verts: &mut [Vert]) {
    // the chain nets, then the main devices' gate nets (pumped through their gate caps); bias and
    // limiter nets stay at VW (no RF current; a wider vertical only adds capacitance)
    let gate = |n: &str| c.net_role(n) == Some(NetRole::Gate);
    let mut order: Vec<usize> = (0..verts.len()).filter(|&i| heavy(c, &verts[i].net)).collect();
    order.extend((0..verts.len()).filter(|&i| !heavy(c, &verts[i].net) && gate(&verts[i].net)));
    for i in order {
        let v = verts[i].clone();
        let (mut lf, mut rf) = (HW, HW); // free room left / right of x
        let mut same: Vec<(i32, i32, i32)> = Vec::new(); // same-net neighbours (x, el, er)
        for (j, o) in verts.iter().enumerate() {
            if j == i || o.layer != v.layer || o.y0 >= v.y1 || o.y1 <= v.y0 {
                continue;
            }
            if o.net == v.net {
                same.push((o.x, o.el, o.er));
                continue;
            }
            if o.x >= v.x {
                rf = rf.min(o.x - o.el - V_SP - v.x);
            }
            if o.x <= v.x {
                lf = lf.min(v.x - (o.x + o.er) - V_SP);
            }
        }
        let mut el = lf.min(HW / 2).max(VW / 2);
        let mut er = rf.min(HW / 2).max(VW / 2);
        let spare = HW - el - er;
        if spare > 0 {
            let add = spare.min(rf.max(VW / 2) - er);
            er += add;
            el += (HW - el - er).min(lf.max(VW / 2) - el);
        }
        // same-net neighbours: touch them rather than leave a slot narrower than V_SP
        for &(ox, oel, oer) in &same {
            if ox > v.x {
                let gap = (ox - oel) - (v.x + er);
                if gap > 0 && gap < V_SP && ox - oel - v.x <= rf.max(VW / 2) {
                    er = ox - oel - v.x;
                }
            } else if ox < v.x {
                let gap = (v.x - el) - (ox + oer);
                if gap > 0 && gap < V_SP && v.x - (ox + oer) <= lf.max(VW / 2) {
                    el = v.x - (ox + oer);
                }
            }
        }
        verts[i].el = snap_down(el).max(VW / 2);
        verts[i].er = snap_down(er).max(VW / 2);
    }
}

#[derive(Debug, Clone)]
struct Term {
    net: String,
    x: i32,
    y: i32,
    layer: VLayer,
}

fn ring(sh: &mut Shapes, inner: Rect, ptap: bool) {
    let o = inner.grow(RING_W);
    let sides = [
        Rect::new(o.x0, o.y0, o.x1, inner.y0),
        Rect::new(o.x0, inner.y1, o.x1, o.y1),
        Rect::new(o.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, o.x1, inner.y1),
    ];
    for (i, r) in sides.iter().enumerate() {
        sh.rect(ACTIV, *r);
        sh.rect(METAL1, *r);
        // contacts: full length on bottom/top, between them on the sides
        if i < 2 {
            sh.cut_row(CONT, *r, CNT, 500, 170);
        } else {
            sh.cut_row(CONT, *r, CNT, 500, 200);
        }
        if ptap {
            sh.rect(PSD, r.grow(200));
        }
    }
}

fn via_stack(sh: &mut Shapes, cx: i32, cy: i32, from: Layer, to: Layer) {
    // Metal1..Metal4 stacks used here: M1->M3 (vss tie)
    let _ = (from, to);
    sh.rect(VIA1, Rect::sq(cx, cy, VIA));
    sh.rect(METAL2, Rect::sq(cx, cy, VW));
    sh.rect(VIA2, Rect::sq(cx, cy, VIA));
}

/// Gate bar + contact, source/drain Metal1 extensions and Metal2 bars of a
/// MOS leaf at the origin (no ring). Returns (first source x, Activ x1, w).
/// Terminals (leaf coordinates): gate (-920, -380), source (s0, -1250),
/// drain (xr + 1000, wf + 1250), all on Metal2.
fn mos_core(loc: &mut Shapes, li: &LeafInfo) -> Result<(i32, i32, i32), String> {
    let act = Rect::from_arr(li.activ.ok_or("mos leaf without activ")?);
    let (xr, wf) = (act.x1, act.y1);
    if li.sd.len() < 2 || li.poly.is_empty() {
        return Err("mos leaf without S/D strips or poly".into());
    }
    let pl = Rect::from_arr(*li.poly.last().unwrap());
    let pf = Rect::from_arr(li.poly[0]);
    // gate: poly bar joining the finger ends below Activ, contact at its left
    loc.rect(GATPOLY, Rect::new(-1100, -580, pl.x1, pf.y0));
    loc.rect(CONT, Rect::new(-1000, -460, -840, -300));
    loc.rect(METAL1, Rect::new(-1100, -560, -740, -200));
    loc.rect(VIA1, Rect::sq(-920, -380, VIA));
    loc.rect(METAL2, Rect::new(-1120, -580, -720, -180));
    // sources (even strips) down to a Metal2 bar, drains (odd) up to a bar
    let strips: Vec<Rect> = li.sd.iter().map(|a| Rect::from_arr(*a)).collect();
    let s_c: Vec<i32> = strips.iter().step_by(2).map(|r| r.cx()).collect();
    let d_c: Vec<i32> = strips.iter().skip(1).step_by(2).map(|r| r.cx()).collect();
    // Via1 cuts along each strip's extension (a single cut is about 9 Ohm in the kit's extraction, in
    // series with every finger), under a Metal2 bar tall enough to cover them
    // (sources: the two outer cuts only, so that the Metal2 bar stays clear of the gate poly bar below
    // Activ, y -580..: a bar over it would add gate-source capacitance)
    for &c in &s_c {
        loc.rect(METAL1, Rect::new(c - 150, -1450, c + 150, act.y0));
        for dy in &SD_VIA1[1..] {
            loc.rect(VIA1, Rect::sq(c, -dy, VIA));
        }
    }
    loc.rect(METAL2, Rect::new(s_c[0] - 200, -1450, s_c.last().unwrap() + 200, -SD_VIA1[1] + VIA / 2 + 55));
    for &c in &d_c {
        loc.rect(METAL1, Rect::new(c - 150, wf, c + 150, wf + 1450));
        for dy in SD_VIA1 {
            loc.rect(VIA1, Rect::sq(c, wf + dy, VIA));
        }
    }
    loc.rect(METAL2, Rect::new(d_c[0] - 200, wf + SD_BAR, xr + 1200, wf + 1450));
    Ok((s_c[0], xr, wf))
}

/// MOS tile drawn at origin (ox, oy) (leaf origin). Returns (shapes, terms, tile box).
fn mos_tile(
    sh: &mut Shapes,
    li: &LeafInfo,
    kind: MosKind,
    nets: [&str; 4], // d g s b
    ox: i32,
    oy: i32,
    terms: &mut Vec<Term>,
) -> Result<Rect, String> {
    let mut loc = Shapes::default();
    let (s0, xr, wf) = mos_core(&mut loc, li)?;
    // tap ring
    let inner = Rect::new(-1720, -2050, xr + 1800, wf + 2050);
    let pt = kind == MosKind::Nmos;
    ring(&mut loc, inner, pt);
    let outer = inner.grow(RING_W);
    loc.rect(VIA1, Rect::sq(xr + 1750, outer.y0 + RING_W / 2, VIA));
    let tile = if pt {
        loc.rect(THICKGATEOX, outer.grow(500));
        outer.grow(500)
    } else {
        loc.rect(NWELL, outer.grow(700));
        loc.rect(THICKGATEOX, outer.grow(700));
        outer.grow(700)
    };
    let [d, g, s, b] = nets;
    for (net, x, y) in [
        (g, -920, -380),
        (s, s0, -1250),
        (d, xr + 1000, wf + 1250),
        (b, xr + 1750, outer.y0 + RING_W / 2),
    ] {
        terms.push(Term {
            net: net.to_string(),
            x: x + ox,
            y: y + oy,
            layer: VLayer::M2,
        });
    }
    for (l, r) in loc.rects {
        sh.rect(l, r.shift(ox, oy));
    }
    Ok(tile.shift(ox, oy))
}

/// Cap tabs at MIM origin (ox, oy). Returns the cap tile box.
fn cap_tile(
    sh: &mut Shapes,
    li: &LeafInfo,
    plus: &str,
    minus: &str,
    ox: i32,
    oy: i32,
    terms: &mut Vec<Term>,
    tabs: &mut Vec<(String, i32, i32)>,
) -> Result<Rect, String> {
    let mim = Rect::from_arr(li.mim.ok_or("cmim leaf without MIM")?);
    let m5 = Rect::from_arr(li.metal5.ok_or("cmim leaf without Metal5")?);
    let tm = Rect::from_arr(li.topmetal1.ok_or("cmim leaf without TopMetal1")?);
    let w = mim.x1;
    let top = m5.y1;
    let mut loc = Shapes::default();
    if mim.w() < 8000 {
        // small cap: MINUS tab out of the bottom plate's left edge, PLUS tab up
        // from the top plate's centre to a Metal5 island above the plate.
        let cx = mim.cx();
        let (mx, my) = (m5.x0 - 1100, top - 700);
        loc.rect(METAL5, Rect::new(m5.x0 - 1800, top - 1400, m5.x0 + 100, top));
        loc.rect(VIA4, Rect::sq(mx, my, VIA));
        loc.rect(METAL4, Rect::sq(mx, my, VW));
        loc.rect(TOPMETAL1, Rect::new(cx - 1000, tm.y1 - 1000, cx + 1000, top + 3500));
        loc.rect(METAL5, Rect::new(cx - 1000, top + 1500, cx + 1000, top + 3500));
        loc.rect(TOPVIA1, Rect::sq(cx, top + 2000, 420));
        loc.rect(VIA4, Rect::sq(cx, top + 3100, VIA));
        loc.rect(METAL4, Rect::sq(cx, top + 3100, VW));
        terms.push(Term { net: minus.into(), x: mx + ox, y: my + oy, layer: VLayer::M4 });
        terms.push(Term { net: plus.into(), x: cx + ox, y: top + 3100 + oy, layer: VLayer::M4 });
        tabs.push((plus.into(), cx + ox, top + TAB_TV2_DY + oy));
        for (l, r) in loc.rects {
            sh.rect(l, r.shift(ox, oy));
        }
        return Ok(Rect::new(m5.x0 - 1800, m5.y0, m5.x1, top + 3500).shift(ox, oy));
    }
    // MINUS: Metal5 tab from the bottom plate, 2 x 3 Via4 (each cut is about 9 Ohm; the coupling caps'
    // MINUS carries the pumped node's RF current) under a Metal4 patch as wide as the widest vertical
    // (second pass: the tab runs up to the tile's top with 8 x 3 Via4, about 0.4 Ohm instead of 1.5 Ohm)
    loc.rect(METAL5, Rect::new(1500 - HW / 2, top - 100, 1500 + HW / 2, top + 3400));
    for r in 0..8 {
        for dx in [-VIA_PAIR, 0, VIA_PAIR] {
            loc.rect(VIA4, Rect::sq(1500 + dx, top + 300 + r * VIA_PAIR, VIA));
        }
    }
    loc.rect(METAL4, Rect::new(1500 - HW / 2, top + 100, 1500 + HW / 2, top + 3400));
    // PLUS: TopMetal1 tab out over the plate edge to a Metal5 island; two TopVia1 along the tab, two Via4
    // side by side above them. The tab of an rf cap is 4 um wide: it takes two TopVia2 of the rf bus.
    let half = if plus == "rf" { 2000 } else { 1000 };
    loc.rect(TOPMETAL1, Rect::new(w - 3530 - half, tm.y1 - 1000, w - 3530 + half, top + 3500));
    loc.rect(METAL5, Rect::new(w - 4530, top + 1500, w - 2530, top + 3500));
    for dy in [2000, 2840] {
        loc.rect(TOPVIA1, Rect::sq(w - 3530, top + dy, 420));
    }
    // 2 x 3 Via4 on the island (stacked over the TopVia1 as in the rf feed column)
    for dy in [3300 - VIA_PAIR, 3300] {
        for dx in [-VIA_PAIR, 0, VIA_PAIR] {
            loc.rect(VIA4, Rect::sq(w - 3530 + dx, top + dy, VIA));
        }
    }
    loc.rect(METAL4, Rect::new(w - 3530 - HW / 2, top + 3300 - VIA_PAIR - 300, w - 3530 + HW / 2, top + 3500));
    terms.push(Term { net: minus.into(), x: 1500 + ox, y: top + 700 + oy, layer: VLayer::M4 });
    terms.push(Term { net: plus.into(), x: w - 3530 + ox, y: top + 3300 + oy, layer: VLayer::M4 });
    if plus == "rf" {
        for dx in [-(TV2 + 1060) / 2, (TV2 + 1060) / 2] {
            tabs.push((plus.into(), w - 3530 + dx + ox, top + TAB_TV2_DY + oy));
        }
    } else {
        tabs.push((plus.into(), w - 3530 + ox, top + TAB_TV2_DY + oy));
    }
    for (l, r) in loc.rects {
        sh.rect(l, r.shift(ox, oy));
    }
    Ok(Rect::new(m5.x0, m5.y0, m5.x1, top + 3500).shift(ox, oy))
}

/// rhigh leaf rotated by 90 degrees (lying along x, contact pads at its right
/// end), placed with its rotated bounding box at (x, y0). Each pad gets a
/// Metal1 stub to the right and a Via1..Via3 stack to a Metal4 landing.
/// Returns (sref, tile box).
fn res_tile(
    sh: &mut Shapes,
    name: &str,
    li: &LeafInfo,
    nets: [&str; 2],
    x: i32,
    y0: i32,
    terms: &mut Vec<Term>,
) -> Result<(GdsElement, Rect), String> {
    if li.pins.len() != 2 {
        return Err(format!("{name}: rhigh leaf needs 2 pins, has {}", li.pins.len()));
    }
    let bb = Rect::from_arr(li.bbox);
    // rotation (x, y) -> (-y, x): rotated bbox = [-bb.y1, bb.x0, -bb.y0, bb.x1]
    let ox = x + bb.y1;
    let oy = y0 - bb.x0;
    let rot = |r: Rect| Rect::new(-r.y1 + ox, r.x0 + oy, -r.y0 + ox, r.x1 + oy);
    let mut pins: Vec<Rect> = li.pins.iter().map(|p| rot(Rect::from_arr(*p))).collect();
    pins.sort_by_key(|r| r.y0);
    let xr = rot(bb).x1;
    let mut tile = rot(bb);
    // a resistor is symmetric: the lower pad takes `a`, the upper `b`
    for (k, p) in pins.iter().enumerate() {
        let vx = xr + 1200 + k as i32 * 1500;
        let vy = p.cy();
        let stub = Rect::new(p.x0, p.y0.min(vy - 230), vx + 300, p.y1.max(vy + 230));
        sh.rect(METAL1, stub);
        sh.rect(VIA1, Rect::sq(vx, vy, VIA));
        sh.rect(METAL2, Rect::sq(vx, vy, VW));
        sh.rect(VIA2, Rect::sq(vx, vy, VIA));
        sh.rect(METAL3, Rect::sq(vx, vy, VW));
        sh.rect(VIA3, Rect::sq(vx, vy, VIA));
        sh.rect(METAL4, Rect::sq(vx, vy, VW));
        terms.push(Term { net: nets[k].to_string(), x: vx, y: vy, layer: VLayer::M4 });
        tile = tile.union(&stub.grow(200));
    }
    let e = GdsElement::GdsStructRef(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(ox, oy),
        strans: Some(gds21::GdsStrans { angle: Some(90.0), ..Default::default() }),
        ..Default::default()
    });
    Ok((e, tile))
}

/// Cut array of size `s`, pitch `p` inside `r` with at least `e` enclosure on every side, centred
/// (first cut on grid). Empty when not even one cut fits.
fn cut_grid(sh: &mut Shapes, l: Layer, r: Rect, s: i32, p: i32, e: i32) {
    let n = |w: i32| if w - 2 * e < s { 0 } else { (w - 2 * e - s) / p + 1 };
    let (nx, ny) = (n(r.w()), n(r.h()));
    let fx = r.x0 + snap_down((r.w() - ((nx - 1) * p + s)) / 2) + s / 2;
    let fy = r.y0 + snap_down((r.h() - ((ny - 1) * p + s)) / 2) + s / 2;
    for a in 0..nx {
        for b in 0..ny {
            sh.rect(l, Rect::sq(fx + a * p, fy + b * p, s));
        }
    }
}

/// Low-resistance RF feed of the port net `rf` (issue 4, R+C extraction): the coupling caps carry
/// milliamperes of reactive current at 920 MHz, and the 0.5 um Metal3 track with single vias measured
/// about 120 Ohm from the pin to the farthest cap, which cost more input power than the rectifier used.
/// Every cap whose PLUS (TopMetal1 tab) is `rf` gets two TopVia2 on its tab; one TopMetal2 bus over the
/// cap row joins them and runs left to a feed column in front of the first tile, where a via stack
/// (TopMetal2 .. Metal3, via arrays) and a wide Metal3 piece join the rf Metal3 track, which must be the
/// lowest track (ports first). The M4 verticals and the track stay as they are (in parallel).
/// Second pass (per-resistor i^2 R of the R+C netlist: the bus was half of the wiring loss, 1 Ohm from the
/// pin to the first coupling cap at 1 mA rms): the bus runs from its old lower edge (just above the caps'
/// TopMetal1 plates) up to `bus_top` (the channel's lower edge: not over the straps), so it still covers no
/// storage or gate cap plate; over each rf cap's own TopMetal1 plate (the rf node itself) the TopMetal2 covers
/// the plate with an array of TopVia2 straight onto it; the feed column's pads reach from the bottom of the
/// cap row (`y_bot`) to the rf track, with arrays of every via (the feed was 0.3 Ohm of the 0.65 Ohm from the
/// pin to the first coupling cap).
/// Returns the feed's extent (the caller grows the core by it), or None without rf caps.
fn rf_bus(
    sh: &mut Shapes,
    tabs: &[(String, i32, i32)],
    plates: &[Rect],
    tracks: &[String],
    x_left: i32,
    y_bot: i32,
    bus_top: i32,
    track_y: impl Fn(usize) -> i32,
    pin_x: impl Fn(i32) -> i32,
) -> Result<Option<Rect>, String> {
    let rf: Vec<(i32, i32)> = tabs.iter().filter(|t| t.0 == "rf").map(|t| (t.1, t.2)).collect();
    if rf.is_empty() {
        return Ok(None);
    }
    let y = rf[0].1;
    if rf.iter().any(|t| t.1 != y) {
        return Err("rf bus: the rf caps' tabs are not in one row".into());
    }
    let i = tracks.iter().position(|n| n == "rf").ok_or("rf bus: no rf track")?;
    if i != 0 {
        return Err("rf bus: the rf track must be the lowest (ports first)".into());
    }
    let fx = x_left - FEED_GAP - FEED / 2; // feed column centre (pads FEED wide)
    let pin_x = pin_x(fx - FEED / 2);
    let x1 = rf.iter().map(|t| t.0).max().unwrap();
    for &(tx, ty) in &rf {
        sh.rect(TOPVIA2, Rect::sq(tx, ty, TV2));
    }
    let bus_y0 = y - BUS_W / 2;
    let bus_y1 = bus_top.max(y + BUS_W / 2);
    sh.rect(TOPMETAL2, Rect::new(fx - FEED / 2, bus_y0, x1 + TV2 / 2 + 1000, bus_y1));
    // over each rf cap's TopMetal1 plate: TopMetal2 down over the plate, TopVia2 array (0.9 um, space
    // 1.06 um; 0.6 um enclosure, TV2.c / TV2.d 0.5)
    for p in plates {
        sh.rect(TOPMETAL2, Rect::new(p.x0, p.y0, p.x1, bus_y0.max(p.y1)));
        cut_grid(sh, TOPVIA2, *p, TV2, TV2 + 1060, 600);
    }
    // feed column: pads FEED wide from the cap row's bottom up to the rf track's upper edge on Metal3 ..
    // TopMetal2, with arrays of Via3 / Via4 (0.19 um, space 0.31 um, 0.65 um enclosure), TopVia1 (0.42 um,
    // space 0.42 um, 0.61 um enclosure) and TopVia2
    let ty = track_y(i);
    let pad = Rect::new(fx - FEED / 2, y_bot.min(bus_y0), fx + FEED / 2, ty + TRACK_W / 2);
    for l in [METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2] {
        sh.rect(l, pad);
    }
    cut_grid(sh, VIA3, pad, VIA, 500, 650);
    cut_grid(sh, VIA4, pad, VIA, 500, 650);
    cut_grid(sh, TOPVIA1, pad, 420, 840, 610);
    cut_grid(sh, TOPVIA2, pad, TV2, TV2 + 1060, 600);
    // a wide Metal3 piece from the pad out to the pin (left of the substrate ring)
    sh.rect(METAL3, Rect::new(pin_x, pad.y0, fx, ty + TRACK_W / 2));
    Ok(Some(Rect::new(fx - FEED / 2, pad.y0.min(y - FEED / 2), x_left, ty + TRACK_W / 2)))
}

/// Nets that carry the chain's RF and ripple currents: the pumped and storage nodes, the output and
/// the ground (their roles, stated by the netlister).
fn heavy(c: &Circuit, net: &str) -> bool {
    matches!(c.net_role(net), Some(NetRole::Pumped | NetRole::Storage | NetRole::Vout | NetRole::Vss))
}

/// N-well groups of a rectifier layout: every MOS tile has its own well and ring, so each pmos is a
/// group of its own (bulk net, [device]), in netlist order.
pub fn nwell_groups(c: &Circuit) -> Vec<(String, Vec<String>)> {
    c.elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos { name, kind: MosKind::Pmos, b, .. } => Some((b.clone(), vec![name.clone()])),
            _ => None,
        })
        .collect()
}

const STRAP_W: i32 = 1700; // TopMetal1 strap width (TM1.a 1.64 um; TV1.d: 0.42 um enclosure of the 0.42 um TopVia1)
const STRAP_P: i32 = 3400; // strap pitch (TM1.b 1.64 um space)
const M5V_W: i32 = 620; // narrowest Metal5 riser (TV1.c 0.1 um enclosure)
/// Metal5 pad of a riser under its strap: two TopVia1 side by side (0.42 um, space 0.42 um, TV1.c 0.1 um)
const TV1_PAD: i32 = 1500;
/// strap end beyond the outermost riser centre (TV1.d 0.42 um enclosure of the outer TopVia1)
const STRAP_END: i32 = 1100;

/// TopMetal1 straps over the routing channel for the heavy nets (issue 4, R+C extraction): a 0.5 um Metal3
/// track is 0.18 Ohm per um (88 mOhm/sq), and the chain's currents run along hundreds of um of it, which
/// the extraction showed as 35..65 Ohm between a coupling cap and its transistors. Each heavy net gets a
/// strap (18 mOhm/sq, 1.7 um wide: about 0.01 Ohm per um) above the channel, joined to its track at every
/// vertical by a riser as wide as the vertical over the channel (up to HW): a Metal4 vertical (from the cap
/// row) at its track crossing by a 2-row Via4 array, a Metal2 vertical (from a MOS tile) at its upper end just
/// above the channel by a Metal3 / Metal4 patch with 2-row Via2, Via3 and Via4 arrays (the strap then bypasses
/// the vertical's run through the channel and its track vias: the second-pass extraction showed 4-5 Ohm
/// there), and two TopVia1 on a Metal5 pad into the strap (the first straps had via pairs, a 0.62 um riser and
/// one TopVia1, about 11 Ohm per riser, more than the track they were to bypass). A vertical is skipped where
/// its riser would come too close to another net's Metal5 riser. Straps go in track order while they fit in
/// the channel.
fn straps(c: &Circuit, sh: &mut Shapes, tracks: &[String], verts: &[Vert], ch_bot: i32, ch_top: i32, track_y: &impl Fn(usize) -> i32) {
    let mut risers: Vec<(i32, i32, i32, i32)> = Vec::new(); // (x0, x1, y0, y1) of the Metal5 drawn
    // strap rows in track order (heavy nets with verticals, while they fit in the channel); risers are then
    // drawn for the pumped nodes a<k> first (they carry the coupling caps' RF current), then the others in
    // track order (the risers of Metal2 verticals run up through the rows above their strap)
    let mut rows: Vec<(usize, i32)> = Vec::new(); // (track, strap centre y)
    for (i, net) in tracks.iter().enumerate() {
        if !heavy(c, net) || !verts.iter().any(|v| &v.net == net) {
            continue;
        }
        let ys = ch_bot + 1000 + rows.len() as i32 * STRAP_P;
        if ys + STRAP_W / 2 > ch_top - 500 {
            break;
        }
        rows.push((i, ys));
    }
    let pumped = |n: &str| c.net_role(n) == Some(NetRole::Pumped);
    rows.sort_by_key(|&(i, _)| (!pumped(&tracks[i]), i));
    for (i, ys) in rows {
        let net = &tracks[i];
        let ty = track_y(i);
        let mut xs: Vec<&Vert> = verts.iter().filter(|v| &v.net == net).collect();
        xs.sort_by_key(|v| v.x);
        xs.dedup_by_key(|v| v.x);
        let mut joined: Vec<(i32, i32)> = Vec::new(); // (x, right edge of its Metal5)
        for v in xs {
            let x = v.x;
            // where the riser meets the vertical: a Metal4 vertical (from the cap row) at its track; a Metal2
            // vertical (from a MOS tile) at its upper end above the channel, so that the strap bypasses the
            // vertical's run through the channel and its track via too (Via2 + Via3 + Via4 arrays there)
            let yj = if v.layer == VLayer::M2 { ch_top + 700 } else { ty };
            let (lo, hi) = (yj.min(ys) - CROSS_H / 2, yj.max(ys) + CROSS_H / 2);
            // riser body as wide as the vertical over the channel (at least M5V_W), the TopVia1 pad around x
            let (bx0, bx1) = if v.el + v.er >= M5V_W { (x - v.el, x + v.er) } else { (x - M5V_W / 2, x + M5V_W / 2) };
            let (rx0, rx1) = (bx0.min(x - TV1_PAD / 2), bx1.max(x + TV1_PAD / 2));
            let (px0, px1) = (x - v.el.max(VW / 2), x + v.er.max(VW / 2)); // Metal4 patch
            let m5_clash = risers.iter().any(|&(a, b, y0, y1)| rx0 - 300 < b && rx1 + 300 > a && y0 < hi + 300 && y1 > lo - 300);
            if m5_clash || joined.last().is_some_and(|&(_, r)| rx0 - r < 300) {
                continue;
            }
            let patch = Rect::new(px0, yj - CROSS_H / 2, px1, yj + CROSS_H / 2);
            sh.rect(METAL4, patch);
            if v.layer == VLayer::M2 {
                sh.rect(METAL3, patch);
            }
            for cx in cut_cols(px0, px1) {
                for dy in [-VIA_PAIR / 2, VIA_PAIR / 2] {
                    if v.layer == VLayer::M2 {
                        sh.rect(VIA2, Rect::sq(cx, yj + dy, VIA));
                        sh.rect(VIA3, Rect::sq(cx, yj + dy, VIA));
                    }
                    sh.rect(VIA4, Rect::sq(cx, yj + dy, VIA));
                }
            }
            sh.rect(METAL5, Rect::new(bx0.min(px0), lo, bx1.max(px1), hi));
            sh.rect(METAL5, Rect::new(x - TV1_PAD / 2, ys - CROSS_H / 2, x + TV1_PAD / 2, ys + CROSS_H / 2));
            for dx in [-420, 420] {
                sh.rect(TOPVIA1, Rect::sq(x + dx, ys, 420));
            }
            let (rx0, rx1) = (rx0.min(px0), rx1.max(px1));
            risers.push((rx0, rx1, lo, hi));
            joined.push((x, rx1));
        }
        if let (Some(&(x0, _)), Some(&(x1, _))) = (joined.first(), joined.last()) {
            sh.rect(TOPMETAL1, Rect::new(x0 - STRAP_END, ys - STRAP_W / 2, x1 + STRAP_END, ys + STRAP_W / 2));
        }
    }
}

fn sref(name: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsStructRef(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

/// Fixed GDS dates (2001-01-01 00:00:00): same parameters, same bytes.
fn fixed_date() -> GdsDateTime {
    GdsDateTime { year: 101, month: 1, day: 1, hour: 0, minute: 0, second: 0 }
}

/// Lay out circuit `c` from its leaves. Top cell = `c.name`.
pub fn build(c: &Circuit, leaves: &Leaves) -> Result<GdsLibrary, String> {
    signable(c)?;
    let mut sh = Shapes::default();
    let mut refs: Vec<GdsElement> = Vec::new();
    let mut terms: Vec<Term> = Vec::new();
    let mut bbox: Option<Rect> = None;
    let grow_bb = |r: Rect, bb: &mut Option<Rect>| *bb = Some(bb.map_or(r, |b| b.union(&r)));

    // devices in netlist order
    let mut mos = Vec::new();
    let mut caps = Vec::new();
    let mut ress = Vec::new();
    for e in &c.elements {
        if let Some(spec) = leaf_of(e) {
            let spec = spec?;
            let li = leaves.info.get(&spec.name).ok_or(format!("leaf {} missing", spec.name))?;
            match e {
                Element::Mos { m, .. } => {
                    for _ in 0..*m {
                        mos.push((e, spec.name.clone(), li));
                    }
                }
                Element::Cap { m, .. } => {
                    for _ in 0..*m {
                        caps.push((e, spec.name.clone(), li));
                    }
                }
                Element::Res { m, .. } => {
                    for _ in 0..*m {
                        ress.push((e, spec.name.clone(), li));
                    }
                }
                _ => unreachable!(),
            }
        }
    }
    // cap row at y = 0
    let mut x = 0;
    let mut cap_top = 0;
    let mut tabs = Vec::new();
    let mut rf_plates: Vec<Rect> = Vec::new();
    for (e, name, li) in &caps {
        if let Element::Cap { plus, minus, .. } = e {
            let m5 = Rect::from_arr(li.metal5.ok_or("cmim leaf without Metal5")?);
            let ox = x - m5.x0;
            refs.push(sref(name, ox, 0));
            let t = cap_tile(&mut sh, li, plus, minus, ox, 0, &mut terms, &mut tabs)?;
            if plus == "rf" {
                rf_plates.push(Rect::from_arr(li.topmetal1.ok_or("cmim leaf without TopMetal1")?).shift(ox, 0));
            }
            grow_bb(t, &mut bbox);
            cap_top = cap_top.max(t.y1);
            x = t.x1 + TILE_GAP;
        }
    }
    // rhigh leaves at the end of the cap row, lying along x
    for (e, name, li) in &ress {
        if let Element::Res { a, b, .. } = e {
            let (r, t) = res_tile(&mut sh, name, li, [a, b], x, 0, &mut terms)?;
            refs.push(r);
            grow_bb(t, &mut bbox);
            cap_top = cap_top.max(t.y1);
            x = t.x1 + TILE_GAP;
        }
    }
    // nets and tracks (ports first, then first use)
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    let mut order: Vec<String> = c.ports.clone();
    let note = |n: &str, order: &mut Vec<String>, count: &mut BTreeMap<String, usize>| {
        *count.entry(n.to_string()).or_insert(0) += 1;
        if !order.iter().any(|o| o == n) {
            order.push(n.to_string());
        }
    };
    for (e, _, _) in &mos {
        if let Element::Mos { d, g, s, b, .. } = e {
            for n in [d, g, s, b] {
                note(n, &mut order, &mut count);
            }
        }
    }
    for t in &terms {
        note(&t.net, &mut order, &mut count);
    }
    let tracks: Vec<String> = order
        .into_iter()
        .filter(|n| c.ports.contains(n) || count.get(n).copied().unwrap_or(0) >= 2)
        .collect();
    let ch_bot = cap_top + 2000;
    let track_y = |i: usize| ch_bot + TRACK_P / 2 + i as i32 * TRACK_P;
    let ch_top = ch_bot + tracks.len() as i32 * TRACK_P;
    // MOS row above the channel
    let mut x = 0;
    for (e, name, li) in &mos {
        if let Element::Mos { kind, d, g, s, b, .. } = e {
            let act = Rect::from_arr(li.activ.ok_or("mos leaf without activ")?);
            // tile extents relative to the leaf origin (see mos_tile)
            let left = 1720 + RING_W + 700;
            let below = 2050 + RING_W + 700;
            let ox = x + left;
            let oy = ch_top + 2000 + below;
            refs.push(sref(name, ox, oy));
            let t = mos_tile(&mut sh, li, *kind, [d, g, s, b], ox, oy, &mut terms)?;
            grow_bb(t, &mut bbox);
            x = ox + act.x1 + 1800 + RING_W + 700 + TILE_GAP;
        }
    }
    // routing: verticals to tracks
    let mut span: BTreeMap<usize, (i32, i32)> = BTreeMap::new();
    let mut patches: BTreeMap<usize, Vec<(i32, i32)>> = BTreeMap::new();
    let mut verts: Vec<Vert> = Vec::new();
    let mut vterm: Vec<(usize, &Term)> = Vec::new(); // (track, terminal) of each vertical
    // crossing patches per (track, cut layer): overlapping patches (same-net verticals merged by `widen`)
    // get one set of cut columns across their union
    let mut cut_spans: BTreeMap<(usize, Layer), Vec<(i32, i32)>> = BTreeMap::new();
    for t in &terms {
        let Some(i) = tracks.iter().position(|n| *n == t.net) else {
            continue;
        };
        let ty = track_y(i);
        verts.push(Vert {
            net: t.net.clone(),
            layer: t.layer,
            x: t.x,
            y0: ty.min(t.y) - CROSS_H / 2,
            y1: ty.max(t.y) + CROSS_H / 2,
            el: VW / 2,
            er: VW / 2,
        });
        vterm.push((i, t));
    }
    widen(c, &mut verts);
    for (v, &(i, t)) in verts.iter().zip(&vterm) {
        let ty = track_y(i);
        let (wire, cut) = match t.layer {
            VLayer::M2 => (METAL2, VIA2),
            VLayer::M4 => (METAL4, VIA3),
        };
        // the vertical at VW from its terminal; widened (v.el, v.er) over the channel only: a Metal2 vertical
        // up to 1.5 um above the channel (the MOS tiles' own Metal2 starts 3.8 um above it), a Metal4 vertical
        // over its whole length (the cap tabs' Metal4 patches are HW wide)
        sh.rect(wire, Rect::new(t.x - VW / 2, ty.min(t.y) - VW / 2, t.x + VW / 2, ty.max(t.y) + VW / 2));
        let (wy0, wy1) = match t.layer {
            VLayer::M2 => (ty - CROSS_H / 2, (ch_top + 1500).min(t.y)),
            VLayer::M4 => (t.y, ty + CROSS_H / 2),
        };
        if wy1 > wy0 {
            sh.rect(wire, Rect::new(t.x - v.el, wy0, t.x + v.er, wy1));
        }
        // crossing: a patch of the track and of the vertical, 0.91 um tall (the gap to a patched neighbour
        // track stays 0.29 um, M3.b), as wide as the vertical; cuts in two rows (each Via2/Via3 cut is about
        // 9 Ohm), as many columns as the width takes
        let patch = Rect::new(t.x - v.el, ty - CROSS_H / 2, t.x + v.er, ty + CROSS_H / 2);
        sh.rect(METAL3, patch);
        sh.rect(wire, patch);
        patches.entry(i).or_default().push((patch.x0, patch.x1));
        cut_spans.entry((i, cut)).or_default().push((patch.x0, patch.x1));
        let e = span.entry(i).or_insert((t.x, t.x));
        e.0 = e.0.min(t.x);
        e.1 = e.1.max(t.x);
    }
    for (&(i, cut), xs) in cut_spans.iter_mut() {
        xs.sort();
        let ty = track_y(i);
        let mut merged: Vec<(i32, i32)> = Vec::new();
        for &(a, b) in xs.iter() {
            match merged.last_mut() {
                Some(m) if a <= m.1 => m.1 = m.1.max(b),
                _ => merged.push((a, b)),
            }
        }
        for (a, b) in merged {
            for cx in cut_cols(a, b) {
                for dy in [-VIA_PAIR / 2, VIA_PAIR / 2] {
                    sh.rect(cut, Rect::sq(cx, ty + dy, VIA));
                }
            }
        }
    }
    // Metal3 patches of one track closer than 0.8 um: fill the notch between them
    for (i, xs) in patches.iter_mut() {
        xs.sort();
        let ty = track_y(*i);
        for w in xs.windows(2) {
            if w[1].0 > w[0].1 && w[1].0 - w[0].1 < 2 * VW {
                sh.rect(METAL3, Rect::new(w[0].1 - 5, ty - CROSS_H / 2, w[1].0 + 5, ty + CROSS_H / 2));
            }
        }
    }
    straps(c, &mut sh, &tracks, &verts, ch_bot, ch_top, &track_y);
    let core = bbox.ok_or("empty circuit")?;
    let mut core = core.union(&Rect::new(core.x0, ch_bot, core.x1, ch_top));
    // the pin column lies left of the substrate ring around the core (see below)
    let pin_of = |core_x0: i32| core_x0 - 2500 - RING_W - 3000;
    if let Some(feed) = rf_bus(&mut sh, &tabs, &rf_plates, &tracks, core.x0, core.y0, ch_bot, track_y, pin_of)? {
        core = core.union(&feed);
    }
    // substrate guard ring, tied to vss at its left side
    let inner = core.grow(2500);
    ring(&mut sh, inner, true);
    let ring_x = inner.x0 - RING_W / 2;
    let pin_x = pin_of(core.x0);
    for (i, n) in tracks.iter().enumerate() {
        let ty = track_y(i);
        let (mut x0, x1) = span.get(&i).copied().unwrap_or((core.x0, core.x0));
        if c.ports.contains(n) {
            x0 = pin_x;
            sh.rect(pin(METAL3), Rect::new(pin_x, ty - TRACK_W / 2, pin_x + 1000, ty + TRACK_W / 2));
            sh.text(label(METAL3), pin_x + 500, ty, n);
        }
        let tw = if heavy(c, n) && !c.ports.contains(n) { TRACK_W_HEAVY } else { TRACK_W };
        sh.rect(METAL3, Rect::new(x0 - VW / 2, ty - tw / 2, x1 + VW / 2, ty + tw / 2));
        if n == "vss" {
            via_stack(&mut sh, ring_x, ty, METAL1, METAL3);
        }
    }
    // assemble
    let mut lib = GdsLibrary::new("stagerect");
    for (name, st) in &leaves.structs {
        if refs.iter().any(|r| matches!(r, GdsElement::GdsStructRef(s) if &s.name == name)) {
            lib.structs.push(st.clone());
        }
    }
    let mut top = GdsStruct::new(c.name.clone());
    top.elems = refs;
    top.elems.extend(sh.into_elems());
    lib.structs.push(top);
    lib.set_all_dates(fixed_date());
    Ok(lib)
}

/// Everything in `lib` that would land off the 5 nm grid once flattened:
/// boundary/path/box vertices and cell placements (origins off grid, angles
/// other than multiples of 90 degrees, magnification). Our pin labels
/// (x/25) are checked too; other texts (the kit's PCell annotations) are not
/// mask data and are skipped. With every vertex of every cell on grid, every
/// origin on grid and only 90-degree rotations/reflections, the flat layout is
/// on grid.
pub fn grid_errors(lib: &GdsLibrary) -> Vec<String> {
    let mut out = Vec::new();
    let pt = |p: &GdsPoint| geom::on_grid(p.x) && geom::on_grid(p.y);
    let strans_ok = |t: &Option<gds21::GdsStrans>| match t {
        None => true,
        Some(t) => {
            t.angle.map_or(true, |a| (a / 90.0).fract() == 0.0)
                && t.mag.map_or(true, |m| m == 1.0)
        }
    };
    for st in &lib.structs {
        for e in &st.elems {
            let bad = match e {
                GdsElement::GdsBoundary(b) => (!b.xy.iter().all(pt))
                    .then(|| format!("boundary {}/{} {:?}", b.layer, b.datatype, b.xy.first())),
                GdsElement::GdsPath(p) => (!p.xy.iter().all(pt)
                    || p.width.map_or(false, |w| !geom::on_grid(w)))
                .then(|| format!("path {}/{} {:?}", p.layer, p.datatype, p.xy.first())),
                GdsElement::GdsBox(b) => (!b.xy.iter().all(pt))
                    .then(|| format!("box {}/{}", b.layer, b.boxtype)),
                GdsElement::GdsStructRef(r) => (!pt(&r.xy) || !strans_ok(&r.strans))
                    .then(|| format!("placement of {} at ({}, {})", r.name, r.xy.x, r.xy.y)),
                GdsElement::GdsArrayRef(r) => (!r.xy.iter().all(pt) || !strans_ok(&r.strans))
                    .then(|| format!("array of {}", r.name)),
                GdsElement::GdsTextElem(t) => (t.texttype == 25 && !pt(&t.xy))
                    .then(|| format!("label {} at ({}, {})", t.string, t.xy.x, t.xy.y)),
                GdsElement::GdsNode(_) => None,
            };
            if let Some(b) = bad {
                out.push(format!("{}: {b}", st.name));
            }
        }
    }
    out
}

/// GDS bytes of `lib`; refuses a layout with anything off the 5 nm grid.
pub fn to_bytes(lib: &GdsLibrary) -> Result<Vec<u8>, String> {
    let errs = grid_errors(lib);
    if !errs.is_empty() {
        let n = errs.len();
        let head: Vec<String> = errs.into_iter().take(5).collect();
        return Err(format!(
            "{n} shape(s)/placement(s) off the {} nm grid, e.g.:\n  {}",
            geom::GRID,
            head.join("\n  ")
        ));
    }
    let mut v = Vec::new();
    lib.write(&mut v).map_err(|e| format!("gds write: {e:?}"))?;
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{Circuit, Element, MosKind, NetRole};

    /// Synthetic leaves shaped like the kit's (no KLayout needed).
    pub(super) fn fake_leaves(specs: &[LeafSpec]) -> Leaves {
        let mut info = BTreeMap::new();
        let mut structs = BTreeMap::new();
        for s in specs {
            let li = if s.kind == "rhigh" {
                LeafInfo {
                    kind: "rhigh".into(),
                    bbox: [-200, -660, 6820, 185255],
                    activ: None,
                    sd: vec![],
                    poly: vec![],
                    mim: None,
                    metal5: None,
                    topmetal1: None,
                    pins: vec![[20, -410, 480, -150], [6140, -460, 6600, -200]],
                }
            } else if s.kind == "cmim" && s.name.contains("_w5_") {
                LeafInfo {
                    kind: "cmim".into(),
                    bbox: [-600, -600, 5600, 5600],
                    activ: None,
                    sd: vec![],
                    poly: vec![],
                    mim: Some([0, 0, 5000, 5000]),
                    metal5: Some([-600, -600, 5600, 5600]),
                    topmetal1: Some([-20, -20, 5020, 5020]),
                    pins: vec![],
                }
            } else if s.kind == "cmim" {
                LeafInfo {
                    kind: "cmim".into(),
                    bbox: [-600, -600, 25600, 25600],
                    activ: None,
                    sd: vec![],
                    poly: vec![],
                    mim: Some([0, 0, 25000, 25000]),
                    metal5: Some([-600, -600, 25600, 25600]),
                    topmetal1: Some([530, 530, 24470, 24470]),
                    pins: vec![],
                }
            } else {
                LeafInfo {
                    kind: s.kind.into(),
                    bbox: [-620, -620, 1820, 4620],
                    activ: Some([0, 0, 1080, 4000]),
                    sd: vec![[70, 0, 230, 4000], [850, 0, 1010, 4000]],
                    poly: vec![[340, -180, 740, 4180]],
                    mim: None,
                    metal5: None,
                    topmetal1: None,
                    pins: vec![],
                }
            };
            info.insert(s.name.clone(), li);
            structs.insert(s.name.clone(), GdsStruct::new(s.name.clone()));
        }
        Leaves { info, structs }
    }

    pub(super) fn circuit() -> Circuit {
        let mos = |n: &str, d: &str, s: &str| Element::Mos {
            name: n.into(),
            kind: MosKind::Pmos,
            d: d.into(),
            g: format!("g{n}"),
            s: s.into(),
            b: d.into(),
            w_um: 4.0,
            l_um: 0.4,
            ng: 1,
            m: 1,
        };
        let cap = |n: &str, p: &str, m: &str| Element::Cap {
            name: n.into(),
            plus: p.into(),
            minus: m.into(),
            w_um: 25.0,
            l_um: 25.0,
            m: 1,
        };
        Circuit {
            name: "t_rect".into(),
            variant: "t".into(),
            ports: vec!["rf".into(), "vout".into(), "vss".into()],
            notes: vec![],
            roles: Default::default(),
            nets: ["a1", "vout", "vss"]
                .iter()
                .zip([NetRole::Pumped, NetRole::Vout, NetRole::Vss])
                .map(|(n, r)| (n.to_string(), crate::netlist::NetInfo::new(r)))
                .collect(),
            elements: vec![
                mos("M1", "a1", "vss"),
                mos("M2", "vout", "a1"),
                cap("CC1", "rf", "a1"),
                cap("CS1", "vout", "vss"),
            ],
        }
    }

    #[test]
    fn gds_bytes_are_deterministic() {
        let c = circuit();
        let specs = leaf_specs(&c).unwrap();
        assert_eq!(specs.len(), 2);
        let a = to_bytes(&build(&c, &fake_leaves(&specs)).unwrap()).unwrap();
        let b = to_bytes(&build(&c, &fake_leaves(&specs)).unwrap()).unwrap();
        assert!(a.len() > 1000);
        assert_eq!(a, b);
        // round trip through gds21 keeps the bytes
        let lib = GdsLibrary::from_bytes(&a).unwrap();
        assert_eq!(to_bytes(&lib).unwrap(), a);
        assert_eq!(lib.structs.last().unwrap().name, "t_rect");
    }

    /// The test resistor: rhigh 0.5u x 184u, 9 bends, rs -> vss.
    fn push_rhigh(c: &mut Circuit) {
        c.elements.push(Element::Res {
            name: "R1".into(),
            a: "rs".into(),
            b: "vss".into(),
            bulk: "vss".into(),
            w_um: 0.5,
            l_um: 184.0,
            bends: 9,
            m: 1,
        });
    }

    /// rhigh (rotated), a small cap and m > 1 copies are placed and routed.
    #[test]
    fn rhigh_small_cap_and_multiplier() {
        let mut c = circuit();
        push_rhigh(&mut c);
        c.elements.push(Element::Cap {
            name: "CG".into(),
            plus: "a1".into(),
            minus: "gM2".into(),
            w_um: 5.0,
            l_um: 5.0,
            m: 2,
        });
        let specs = leaf_specs(&c).unwrap();
        assert!(specs.iter().any(|s| s.name == "rhigh_w0p5_l184_b9"));
        let lib = build(&c, &fake_leaves(&specs)).unwrap();
        let top = lib.structs.last().unwrap();
        let refs: Vec<&GdsStructRef> = top
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r) } else { None })
            .collect();
        assert_eq!(refs.iter().filter(|r| r.name == "cmim_w5_l5").count(), 2);
        let r = refs.iter().find(|r| r.name.starts_with("rhigh")).unwrap();
        assert_eq!(r.strans.as_ref().unwrap().angle, Some(90.0));
        // the gate of M2 now has two terminals (MOS gate + cap): it gets a track
        let n_tracks_vias = top
            .elems
            .iter()
            .filter(|e| matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == VIA3))
            .count();
        assert!(n_tracks_vias >= 6);
    }

    /// Every shape and placement on the 5 nm grid for many leaf sizes (all
    /// leaf coordinates on grid, as the kit's PCells draw them): tile widths
    /// that make odd half-spans (the cause of `cont_drw_Offgrid` on the
    /// substrate ring) must not push anything off grid.
    #[test]
    fn every_shape_on_grid_for_any_leaf_size() {
        let mut c = circuit();
        push_rhigh(&mut c);
        let specs = leaf_specs(&c).unwrap();
        for k in 0..40 {
            let mut lv = fake_leaves(&specs);
            let d = 5 * k; // grid steps
            for (name, li) in lv.info.iter_mut() {
                if li.kind == "pmos" {
                    let xr = 1080 + d * 7;
                    li.activ = Some([0, 0, xr, 4000 + d * 3]);
                    li.sd = vec![[70, 0, 230, 4000 + d * 3], [xr - 230, 0, xr - 70, 4000 + d * 3]];
                    li.poly = vec![[340, -180, xr - 340, 4180 + d * 3]];
                    li.bbox = [-620, -620, xr + 620 + d, 4620 + d * 3];
                } else if li.kind == "cmim" {
                    let w = 25000 + d * 11;
                    li.mim = Some([0, 0, w, w]);
                    li.metal5 = Some([-600, -600, w + 600, w + 600]);
                    li.topmetal1 = Some([530, 530, w - 530, w - 530]);
                    li.bbox = [-600, -600, w + 600, w + 600];
                } else {
                    li.bbox = [-200, -660, 6820 + d, 185255 + d * 13];
                }
                let _ = name;
            }
            let lib = build(&c, &lv).unwrap();
            let errs = grid_errors(&lib);
            assert!(errs.is_empty(), "step {k}: {errs:?}");
        }
    }

    #[test]
    fn cut_rows_and_centres_snap_to_grid() {
        let mut sh = Shapes::default();
        for (x0, x1) in [(-6200, 747115), (3, 1004), (0, 2487), (-1, 999)] {
            let r = Rect::new(snap_down(x0), -3935, snap_up(x1), -3435);
            sh.cut_row(CONT, r, CNT, 500, 170);
            sh.cut_row(CONT, Rect::new(0, snap_down(x0), 505, snap_up(x1)), CNT, 500, 200);
            assert!(geom::on_grid(r.cx()) && geom::on_grid(r.cy()));
        }
        assert!(sh.rects.len() > 1000);
        assert!(sh.off_grid().is_empty(), "{:?}", &sh.off_grid()[..3]);
    }

    #[test]
    fn off_grid_layout_is_refused() {
        let c = circuit();
        let specs = leaf_specs(&c).unwrap();
        let mut lib = build(&c, &fake_leaves(&specs)).unwrap();
        assert!(grid_errors(&lib).is_empty());
        let top = lib.structs.last_mut().unwrap();
        if let Some(GdsElement::GdsStructRef(r)) = top.elems.first_mut() {
            r.xy.x += 2;
        }
        let err = to_bytes(&lib).unwrap_err();
        assert!(err.contains("off the 5 nm grid") && err.contains("placement"), "{err}");
    }

    #[test]
    fn device_sizes_between_grid_points_are_refused() {
        let mut c = circuit();
        if let Element::Mos { w_um, ng, .. } = &mut c.elements[0] {
            *w_um = 317.0;
            *ng = 7;
        }
        let err = leaf_specs(&c).unwrap_err();
        assert!(err.contains("M1") && err.contains("45.285"), "{err}");
        let mut c = circuit();
        if let Element::Cap { w_um, .. } = &mut c.elements[2] {
            *w_um = 24.333;
        }
        assert!(leaf_specs(&c).is_err());
    }

    #[test]
    fn leaf_names_and_spec_json() {
        let specs = leaf_specs(&circuit()).unwrap();
        assert_eq!(specs[0].name, "pmos_w4_l0p4_ng1");
        assert_eq!(specs[1].name, "cmim_w25_l25");
        assert_eq!(
            specs[0].json(),
            r#"{"name": "pmos_w4_l0p4_ng1", "kind": "pmos", "w": "4u", "l": "0.4u", "ng": "1"}"#
        );
    }
}
