//! Compact block layout for circuits with long rhigh bodies (the rail monitor
//! `<name>_mon`), and the top cell `<name>` joining rectifier and monitor.
//!
//! Block (`build_block`), bottom to top:
//! - resistor shelves: rhigh leaves lying along x (as in the rectifier), packed
//!   widest first into shelves no wider than the block; the farthest shelf is
//!   filled first and nearer shelves keep clear of the Metal4 verticals that
//!   rise from farther shelves;
//! - the routing channel (one Metal3 track per net with >= 2 terminals or a port);
//! - one row of MOS groups, then the cap_cmim leaves (mirrored: their tabs face
//!   the channel). A group is every MOS of one kind and bulk net, in netlist
//!   order, inside one tap ring: an n-tap ring in one NWell + ThickGateOx for
//!   PMOS (all monitor PMOS have bulk = vdd), a p-tap ring in ThickGateOx for
//!   NMOS. Device tiles (gate bar, S/D bars) are the rectifier's.
//! - a p+ substrate ring around everything, tied to vss; port pins on Metal3
//!   at the left edge.
//!
//! Top (`build_top`): rectifier and block side by side, bottoms aligned; each
//! child pin gets a Metal3 stub to a Metal4 column outside the children, down to
//! one Metal3 lane per top net under both cells; top pins at the lanes' left ends.

use super::*;

/// Leaf x1 (Activ right edge) to the next leaf origin inside a group.
const GROUP_STEP: i32 = 3320;
/// Keep-out either side of a vertical rising through a nearer shelf.
const KEEP: i32 = 1500;
const SHELF_GAP: i32 = 2000;
/// Metal3 track pitch of the block's channel (0.5 um tracks, 0.3 um apart; Metal3 space 0.21).
const BLOCK_TRACK_P: i32 = 800;

/// Round up / down to the 10 nm grid (contacts and leaf origins stay on grid).
fn up10(v: i32) -> i32 {
    (v + 9).div_euclid(10) * 10
}
fn dn10(v: i32) -> i32 {
    v.div_euclid(10) * 10
}

fn shift_all(sh: &Shapes, dx: i32, dy: i32, out: &mut Shapes) {
    for (l, r) in &sh.rects {
        out.rect(*l, r.shift(dx, dy));
    }
    for (l, x, y, s) in &sh.texts {
        out.text(*l, x + dx, y + dy, s);
    }
}

fn shift_ref(e: &mut GdsElement, dx: i32, dy: i32) {
    if let GdsElement::GdsStructRef(r) = e {
        r.xy = GdsPoint::new(r.xy.x + dx, r.xy.y + dy);
    }
}

type Dev<'a> = (&'a Element, String, &'a LeafInfo);

/// One ring of MOS of the same kind and bulk, bottom edge at y = 0, left edge at x.
fn mos_group(
    sh: &mut Shapes,
    refs: &mut Vec<GdsElement>,
    devs: &[Dev],
    kind: MosKind,
    bulk: &str,
    x: i32,
    terms: &mut Vec<Term>,
) -> Result<Rect, String> {
    let ext = if kind == MosKind::Pmos { 700 } else { 500 };
    let wmax = devs
        .iter()
        .map(|(_, _, li)| li.activ.map(|a| a[3]).ok_or("mos leaf without activ"))
        .collect::<Result<Vec<i32>, _>>()?
        .into_iter()
        .max()
        .ok_or("empty MOS group")?;
    let oy = 2050 + RING_W + ext;
    let mut ox = x + 1720 + RING_W + ext;
    let first_ox = ox;
    let mut last_x1 = ox;
    for (e, name, li) in devs {
        let Element::Mos { d, g, s, .. } = e else { unreachable!() };
        let mut loc = Shapes::default();
        let (s0, xr, wf) = mos_core(&mut loc, li)?;
        shift_all(&loc, ox, oy, sh);
        refs.push(sref(name, ox, oy));
        for (net, tx, ty) in [(g, -920, -380), (s, s0, -1250), (d, xr + 1000, wf + 1250)] {
            terms.push(Term { net: net.to_string(), x: tx + ox, y: ty + oy, layer: VLayer::M2 });
        }
        last_x1 = ox + xr;
        ox += xr + GROUP_STEP;
    }
    let inner = Rect::new(first_ox - 1720, oy - 2050, last_x1 + 1800, oy + wmax + 2050);
    let pt = kind == MosKind::Nmos;
    ring(sh, inner, pt);
    let outer = inner.grow(RING_W);
    // bulk: Via1 on the ring's bottom-left corner
    let (bx, by) = (outer.x0 + RING_W / 2, outer.y0 + RING_W / 2);
    sh.rect(VIA1, Rect::sq(bx, by, VIA));
    sh.rect(METAL2, Rect::sq(bx, by, VW));
    terms.push(Term { net: bulk.to_string(), x: bx, y: by, layer: VLayer::M2 });
    if !pt {
        sh.rect(NWELL, outer.grow(ext));
    }
    sh.rect(THICKGATEOX, outer.grow(ext));
    Ok(outer.grow(ext))
}

/// Cap tile mirrored about the x axis (tabs below the plate), bottom at y = 0.
fn cap_tile_down(
    sh: &mut Shapes,
    refs: &mut Vec<GdsElement>,
    name: &str,
    li: &LeafInfo,
    plus: &str,
    minus: &str,
    x: i32,
    terms: &mut Vec<Term>,
) -> Result<Rect, String> {
    let m5 = Rect::from_arr(li.metal5.ok_or("cmim leaf without Metal5")?);
    let mut loc = Shapes::default();
    let mut t = Vec::new();
    let tb = cap_tile(&mut loc, li, plus, minus, 0, 0, &mut t, &mut Vec::new())?;
    // mirror y -> -y, then shift so that the tile's bottom sits at 0 and left at x
    let dx = x - tb.x0;
    let dy = tb.y1;
    for (l, r) in loc.rects {
        sh.rect(l, Rect::new(r.x0 + dx, -r.y1 + dy, r.x1 + dx, -r.y0 + dy));
    }
    for tm in t {
        terms.push(Term { net: tm.net, x: tm.x + dx, y: -tm.y + dy, layer: tm.layer });
    }
    let _ = m5;
    refs.push(GdsElement::GdsStructRef(GdsStructRef {
        name: name.to_string(),
        xy: GdsPoint::new(dx, dy),
        strans: Some(gds21::GdsStrans { reflected: true, ..Default::default() }),
        ..Default::default()
    }));
    Ok(Rect::new(tb.x0 + dx, -tb.y1 + dy, tb.x1 + dx, -tb.y0 + dy))
}

/// N-well groups of a block layout: every pmos of one bulk net in one group (one tap ring, one NWell),
/// groups in first-use order, devices in netlist order.
pub fn nwell_groups(c: &Circuit) -> Vec<(String, Vec<String>)> {
    let mut g: Vec<(String, Vec<String>)> = Vec::new();
    for e in &c.elements {
        if let Element::Mos { name, kind: MosKind::Pmos, b, .. } = e {
            match g.iter_mut().find(|(n, _)| n == b) {
                Some((_, v)) => v.push(name.clone()),
                None => g.push((b.clone(), vec![name.clone()])),
            }
        }
    }
    g
}

/// Compact block layout of circuit `c` (top cell `c.name`).
pub fn build_block(c: &Circuit, leaves: &Leaves) -> Result<GdsLibrary, String> {
    super::signable(c)?;
    let mut groups: Vec<((MosKind, String), Vec<Dev>)> = Vec::new();
    let mut caps: Vec<Dev> = Vec::new();
    let mut ress: Vec<Dev> = Vec::new();
    for e in &c.elements {
        let Some(spec) = leaf_of(e) else { continue };
        let spec = spec?;
        let li = leaves.info.get(&spec.name).ok_or(format!("leaf {} missing", spec.name))?;
        match e {
            Element::Mos { kind, b, m, .. } => {
                let key = (*kind, b.clone());
                let gi = match groups.iter().position(|(k, _)| *k == key) {
                    Some(i) => i,
                    None => {
                        groups.push((key, Vec::new()));
                        groups.len() - 1
                    }
                };
                for _ in 0..*m {
                    groups[gi].1.push((e, spec.name.clone(), li));
                }
            }
            Element::Cap { m, .. } => (0..*m).for_each(|_| caps.push((e, spec.name.clone(), li))),
            Element::Res { m, .. } => (0..*m).for_each(|_| ress.push((e, spec.name.clone(), li))),
            _ => unreachable!(),
        }
    }
    // upper row (MOS groups, caps) drawn with its bottom at y = 0, shifted later
    let mut up = Shapes::default();
    let mut up_refs = Vec::new();
    let mut up_terms = Vec::new();
    let mut x = 0;
    let mut up_bb: Option<Rect> = None;
    let grow_bb = |r: Rect, bb: &mut Option<Rect>| *bb = Some(bb.map_or(r, |b| b.union(&r)));
    for ((kind, bulk), devs) in &groups {
        let t = mos_group(&mut up, &mut up_refs, devs, *kind, bulk, x, &mut up_terms)?;
        grow_bb(t, &mut up_bb);
        x = t.x1 + TILE_GAP;
    }
    for (e, name, li) in &caps {
        let Element::Cap { plus, minus, .. } = e else { unreachable!() };
        let t = cap_tile_down(&mut up, &mut up_refs, name, li, plus, minus, x, &mut up_terms)?;
        grow_bb(t, &mut up_bb);
        x = t.x1 + TILE_GAP;
    }
    // resistor shelves: measure each tile, pack widest first
    let mut sizes = Vec::new();
    for (i, (e, name, li)) in ress.iter().enumerate() {
        let Element::Res { a, b, .. } = e else { unreachable!() };
        let (mut s, mut t) = (Shapes::default(), Vec::new());
        let (_, tb) = res_tile(&mut s, name, li, [a, b], 0, 0, &mut t)?;
        // terminal x offsets relative to the tile's left edge
        let tx: Vec<i32> = t.iter().map(|t| t.x - tb.x0).collect();
        sizes.push((i, tb, tx));
    }
    let width = up_bb.map_or(0, |b| b.x1).max(sizes.iter().map(|(_, t, _)| t.w()).max().unwrap_or(0));
    let mut order: Vec<usize> = (0..sizes.len()).collect(); // widest first
    order.sort_by_key(|&i| (-sizes[i].1.w(), i));
    // resistors that fit beside the MOS groups and caps go into the upper row
    // (widest first); their verticals drop straight to the channel
    let mut rest = Vec::new();
    for &i in &order {
        let tb = sizes[i].1;
        let px = up10(x);
        if px + tb.w() > width {
            rest.push(i);
            continue;
        }
        let (e, name, li) = &ress[i];
        let Element::Res { a, b, .. } = e else { unreachable!() };
        let (r, t) = res_tile(&mut up, name, li, [a, b], up10(px - tb.x0), up10(-tb.y0), &mut up_terms)?;
        up_refs.push(r);
        grow_bb(t, &mut up_bb);
        x = t.x1 + TILE_GAP;
    }
    let mut order = rest;
    let shelves = !order.is_empty();
    let mut sh = Shapes::default();
    let mut refs: Vec<GdsElement> = Vec::new();
    let mut terms: Vec<Term> = Vec::new();
    let mut keep: Vec<(i32, i32)> = Vec::new();
    let mut y = 0;
    let mut bbox: Option<Rect> = None;
    while !order.is_empty() {
        let mut cursor = 0;
        let mut placed: Vec<(usize, i32)> = Vec::new();
        let mut rest = Vec::new();
        for &i in &order {
            let (_, tb, tx) = &sizes[i];
            // earliest x >= cursor clear of all keep-outs
            let mut px = up10(cursor);
            loop {
                let hit = keep.iter().find(|(k0, k1)| px < *k1 && px + tb.w() > *k0);
                match hit {
                    Some((_, k1)) => px = up10(*k1),
                    None => break,
                }
            }
            if px + tb.w() <= width {
                placed.push((i, px));
                cursor = px + tb.w() + TILE_GAP;
                let _ = tx;
            } else {
                rest.push(i);
            }
        }
        if placed.is_empty() {
            // nothing fits beside the verticals of farther shelves: widen the
            // block, the first (widest) tile goes right of every keep-out
            let i = rest.remove(0);
            let px = up10(keep.iter().map(|k| k.1).max().unwrap_or(0));
            placed.push((i, px));
        }
        let mut top = y;
        for &(i, px) in &placed {
            let (e, name, li) = &ress[i];
            let Element::Res { a, b, .. } = e else { unreachable!() };
            let tb = sizes[i].1;
            let (r, t) = res_tile(&mut sh, name, li, [a, b], up10(px - tb.x0), up10(y - tb.y0), &mut terms)?;
            refs.push(r);
            grow_bb(t, &mut bbox);
            top = top.max(t.y1);
        }
        for &(i, px) in &placed {
            for &tx in &sizes[i].2 {
                keep.push((px + tx - VW / 2 - KEEP, px + tx + VW / 2 + KEEP));
            }
        }
        y = up10(top + SHELF_GAP);
        order = rest;
    }
    let shelf_top = if shelves { y - SHELF_GAP } else { 0 };
    // tracks: ports first (the supplies vdd, vss first, then the other ports, so that an output
    // such as pg runs beside vss, not beside the rail: over a 3 mm channel the pg/vdd coupling
    // (157 fF against 285 fF to vss) held an undriven pg at 0.47 of a slowly rising rail in the
    // extracted start-up bench), then first use
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    let is_supply = |n: &String| n == "vdd" || n == "vss";
    let mut names: Vec<String> = c.ports.iter().filter(|n| is_supply(n)).cloned().collect();
    names.extend(c.ports.iter().filter(|n| !is_supply(n)).cloned());
    for t in terms.iter().chain(up_terms.iter()) {
        *count.entry(t.net.clone()).or_insert(0) += 1;
        if !names.contains(&t.net) {
            names.push(t.net.clone());
        }
    }
    let tracks: Vec<String> =
        names.into_iter().filter(|n| c.ports.contains(n) || count.get(n).copied().unwrap_or(0) >= 2).collect();
    let ch_bot = if shelves { up10(shelf_top + 2000) } else { 0 };
    let track_y = |i: usize| ch_bot + BLOCK_TRACK_P / 2 + i as i32 * BLOCK_TRACK_P;
    let ch_top = ch_bot + tracks.len() as i32 * BLOCK_TRACK_P;
    let dy = up10(ch_top + 2000);
    shift_all(&up, 0, dy, &mut sh);
    for mut r in up_refs {
        shift_ref(&mut r, 0, dy);
        refs.push(r);
    }
    for t in up_terms {
        terms.push(Term { y: t.y + dy, ..t });
    }
    if let Some(b) = up_bb {
        grow_bb(b.shift(0, dy), &mut bbox);
    }
    // verticals
    let mut span: BTreeMap<usize, (i32, i32)> = BTreeMap::new();
    for t in &terms {
        let Some(i) = tracks.iter().position(|n| *n == t.net) else { continue };
        let ty = track_y(i);
        let r = Rect::new(t.x - VW / 2, ty.min(t.y) - VW / 2, t.x + VW / 2, ty.max(t.y) + VW / 2);
        match t.layer {
            VLayer::M2 => {
                sh.rect(METAL2, r);
                sh.rect(VIA2, Rect::sq(t.x, ty, VIA));
            }
            VLayer::M4 => {
                sh.rect(METAL4, r);
                sh.rect(VIA3, Rect::sq(t.x, ty, VIA));
            }
        }
        let e = span.entry(i).or_insert((t.x, t.x));
        e.0 = e.0.min(t.x);
        e.1 = e.1.max(t.x);
    }
    let core = bbox.ok_or("empty circuit")?;
    let core = core.union(&Rect::new(core.x0, ch_bot, core.x1, ch_top));
    let core = Rect::new(dn10(core.x0), dn10(core.y0), up10(core.x1), up10(core.y1));
    let inner = core.grow(2500);
    ring(&mut sh, inner, true);
    let ring_x = inner.x0 - RING_W / 2;
    let pin_x = inner.x0 - RING_W - 3000;
    for (i, n) in tracks.iter().enumerate() {
        let ty = track_y(i);
        let (mut x0, x1) = span.get(&i).copied().unwrap_or((core.x0, core.x0));
        if c.ports.contains(n) {
            x0 = pin_x;
            sh.rect(pin(METAL3), Rect::new(pin_x, ty - TRACK_W / 2, pin_x + 1000, ty + TRACK_W / 2));
            sh.text(label(METAL3), pin_x + 500, ty, n);
        }
        sh.rect(METAL3, Rect::new(x0 - VW / 2, ty - TRACK_W / 2, x1 + VW / 2, ty + TRACK_W / 2));
        if n == "vss" {
            via_stack(&mut sh, ring_x, ty, METAL1, METAL3);
        }
    }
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

/// Pins of a cell: (net, pin rectangle) from x/2 shapes with an x/25 label inside.
fn cell_pins(st: &GdsStruct) -> Vec<(String, Rect)> {
    let mut rects = Vec::new();
    let mut labels = Vec::new();
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) if b.datatype == 2 && b.layer == METAL3.0 => {
                let xs = b.xy.iter().map(|p| p.x);
                let ys = b.xy.iter().map(|p| p.y);
                rects.push(Rect::new(
                    xs.clone().min().unwrap(),
                    ys.clone().min().unwrap(),
                    xs.max().unwrap(),
                    ys.max().unwrap(),
                ));
            }
            GdsElement::GdsTextElem(t) if t.texttype == 25 && t.layer == METAL3.0 => {
                labels.push((t.xy.x, t.xy.y, t.string.clone()))
            }
            _ => {}
        }
    }
    let mut out = Vec::new();
    for r in rects {
        if let Some((_, _, s)) = labels.iter().find(|(x, y, _)| *x >= r.x0 && *x <= r.x1 && *y >= r.y0 && *y <= r.y1) {
            out.push((s.clone(), r));
        }
    }
    out
}

/// Bounding box of a struct in `lib` (references resolved; leaves here use
/// angle 0/90 and reflection only).
fn struct_bbox(lib: &GdsLibrary, name: &str) -> Result<Rect, String> {
    struct_bbox_opt(lib, name)?.ok_or(format!("empty cell {name}"))
}

fn struct_bbox_opt(lib: &GdsLibrary, name: &str) -> Result<Option<Rect>, String> {
    let st = lib.structs.iter().find(|s| s.name == name).ok_or(format!("no cell {name}"))?;
    let mut bb: Option<Rect> = None;
    let mut add = |r: Rect| bb = Some(bb.map_or(r, |b: Rect| b.union(&r)));
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                let xs = b.xy.iter().map(|p| p.x);
                let ys = b.xy.iter().map(|p| p.y);
                add(Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap()));
            }
            GdsElement::GdsStructRef(r) => {
                let Some(b) = struct_bbox_opt(lib, &r.name)? else { continue };
                let st = r.strans.clone().unwrap_or_default();
                let b = if st.reflected { Rect::new(b.x0, -b.y1, b.x1, -b.y0) } else { b };
                let b = match st.angle.map(|a| a.round() as i32).unwrap_or(0).rem_euclid(360) {
                    0 => b,
                    90 => Rect::new(-b.y1, b.x0, -b.y0, b.x1),
                    180 => Rect::new(-b.x1, -b.y1, -b.x0, -b.y0),
                    _ => Rect::new(b.y0, -b.x1, b.y1, -b.x0),
                };
                add(b.shift(r.xy.x, r.xy.y));
            }
            _ => {}
        }
    }
    Ok(bb)
}

/// Top cell `name` with ports `ports`: `left` (cell `left_top` of library
/// `left`) and `right` side by side. `conn` maps (child 0/1, child pin) to a
/// top net; every top net gets a lane and a top pin.
pub fn build_top(
    name: &str,
    ports: &[String],
    left: &GdsLibrary,
    left_top: &str,
    right: &GdsLibrary,
    right_top: &str,
    conn: &[(usize, &str, &str)],
) -> Result<GdsLibrary, String> {
    const GAP: i32 = 12000; // between the children's boxes (room for 3 columns)
    const COL_P: i32 = 1200;
    const LANE_P: i32 = 1500;
    let lb = struct_bbox(left, left_top)?;
    let rb = struct_bbox(right, right_top)?;
    let offs = [(0, 0), (lb.x1 + GAP - rb.x0, lb.y0 - rb.y0)];
    let cells = [(left, left_top), (right, right_top)];
    let mut sh = Shapes::default();
    let mut refs = Vec::new();
    for (k, (lib, top)) in cells.iter().enumerate() {
        let _ = lib;
        refs.push(sref(top, offs[k].0, offs[k].1));
    }
    let bottom = lb.y0.min(rb.y0 + offs[1].1);
    let lane_y = |i: usize| bottom - 3000 - i as i32 * LANE_P;
    let mut lane_x0 = lb.x0;
    let mut lane_span: BTreeMap<usize, (i32, i32)> = BTreeMap::new();
    for (k, (lib, top)) in cells.iter().enumerate() {
        let st = lib.structs.iter().find(|s| s.name == *top).ok_or(format!("no cell {top}"))?;
        let mut pins = cell_pins(st);
        pins.sort_by_key(|(_, r)| (r.y0, r.x0));
        let mut col = 0;
        for (pn, r) in pins {
            let Some(&(_, _, net)) = conn.iter().find(|(c, p, _)| *c == k && *p == pn) else { continue };
            let li = ports.iter().position(|p| p == net).ok_or(format!("top: net {net} is not a port"))?;
            let r = r.shift(offs[k].0, offs[k].1);
            let cx = r.x0 - 1500 - col * COL_P;
            col += 1;
            let (cy, ly) = (r.cy(), lane_y(li));
            sh.rect(METAL3, Rect::new(cx - VW / 2, cy - TRACK_W / 2, r.x0 + 500, cy + TRACK_W / 2));
            sh.rect(VIA3, Rect::sq(cx, cy, VIA));
            sh.rect(METAL4, Rect::new(cx - VW / 2, ly - VW / 2, cx + VW / 2, cy + VW / 2));
            sh.rect(VIA3, Rect::sq(cx, ly, VIA));
            let e = lane_span.entry(li).or_insert((cx, cx));
            e.0 = e.0.min(cx);
            e.1 = e.1.max(cx);
            lane_x0 = lane_x0.min(cx);
        }
    }
    let pin_x = lane_x0 - 3000;
    for (i, n) in ports.iter().enumerate() {
        let ly = lane_y(i);
        let x1 = lane_span.get(&i).map_or(pin_x + 1000, |s| s.1);
        sh.rect(METAL3, Rect::new(pin_x, ly - TRACK_W / 2, x1 + VW / 2, ly + TRACK_W / 2));
        sh.rect(pin(METAL3), Rect::new(pin_x, ly - TRACK_W / 2, pin_x + 1000, ly + TRACK_W / 2));
        sh.text(label(METAL3), pin_x + 500, ly, n);
    }
    let mut lib = GdsLibrary::new("stagerect");
    let mut have: Vec<String> = Vec::new();
    for l in [left, right] {
        for st in &l.structs {
            if !have.contains(&st.name) {
                have.push(st.name.clone());
                lib.structs.push(st.clone());
            } else {
                let prev = lib.structs.iter().find(|s| s.name == st.name).unwrap();
                // same leaf from two KLayout runs: same shapes, maybe in another order
                let key = |x: &GdsStruct| {
                    let mut v: Vec<String> = x.elems.iter().map(|e| format!("{e:?}")).collect();
                    v.sort();
                    v
                };
                if key(prev) != key(st) {
                    return Err(format!("top: cell {} differs between the two libraries", st.name));
                }
            }
        }
    }
    let mut top = GdsStruct::new(name.to_string());
    top.elems = refs;
    top.elems.extend(sh.into_elems());
    lib.structs.push(top);
    lib.set_all_dates(fixed_date());
    Ok(lib)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::tests::fake_leaves;

    fn mos(n: &str, kind: MosKind, d: &str, g: &str, s: &str, m: i64) -> Element {
        let b = if kind == MosKind::Pmos { "vdd" } else { "vss" };
        crate::netlist::mos(n.into(), kind, d, g, s, b, 4.0, 0.4, 1, m)
    }

    fn res(n: &str, a: &str, b: &str) -> Element {
        Element::Res {
            name: n.into(),
            a: a.into(),
            b: b.into(),
            bulk: "vss".into(),
            w_um: 0.5,
            l_um: 184.0,
            bends: 9,
            m: 1,
        }
    }

    fn mon() -> Circuit {
        Circuit {
            name: "t_mon".into(),
            variant: "t".into(),
            ports: vec!["vdd".into(), "pg".into(), "vss".into()],
            notes: vec![],
            roles: Default::default(),
            nets: Default::default(),
            elements: vec![
                mos("MP1", MosKind::Pmos, "pg", "x", "vdd", 1),
                mos("MN1", MosKind::Nmos, "pg", "x", "vss", 2),
                mos("MP2", MosKind::Pmos, "x", "x", "vdd", 1),
                res("R1", "vdd", "x"),
                res("R2", "x", "vss"),
                Element::Cap {
                    name: "C1".into(),
                    plus: "x".into(),
                    minus: "vss".into(),
                    w_um: 25.0,
                    l_um: 25.0,
                    m: 1,
                },
            ],
        }
    }

    fn count(st: &GdsStruct, l: Layer) -> usize {
        st.elems
            .iter()
            .filter(|e| matches!(e, GdsElement::GdsBoundary(b) if (b.layer, b.datatype) == l))
            .count()
    }

    /// All vdd-bulk PMOS share one NWell; same parameters, same bytes.
    #[test]
    fn block_groups_wells_and_is_deterministic() {
        let c = mon();
        let specs = leaf_specs(&c).unwrap();
        let a = to_bytes(&build_block(&c, &fake_leaves(&specs)).unwrap()).unwrap();
        let b = to_bytes(&build_block(&c, &fake_leaves(&specs)).unwrap()).unwrap();
        assert_eq!(a, b);
        let lib = GdsLibrary::from_bytes(&a).unwrap();
        let top = lib.structs.last().unwrap();
        assert_eq!(top.name, "t_mon");
        assert_eq!(count(top, NWELL), 1);
        assert_eq!(count(top, pin(METAL3)), 3);
        // the cap is mirrored, the resistors rotated
        let refs: Vec<&GdsStructRef> = top
            .elems
            .iter()
            .filter_map(|e| if let GdsElement::GdsStructRef(r) = e { Some(r) } else { None })
            .collect();
        assert_eq!(refs.len(), 2 + 2 + 2 + 1);
        assert!(refs.iter().any(|r| r.strans.as_ref().is_some_and(|s| s.reflected)));
    }

    /// Top cell: both children, four pins, same bytes for the same parameters.
    #[test]
    fn top_cell_bytes_are_deterministic() {
        let rect = crate::layout::tests::circuit();
        let m = mon();
        let conn = crate::netlist::top_connections(&rect, &m);
        let top = crate::netlist::top_circuit("t", &rect, &m);
        assert_eq!(top.ports, ["rf", "vout", "vss", "pg"]);
        let mk = || {
            let rl = crate::layout::build(&rect, &fake_leaves(&leaf_specs(&rect).unwrap())).unwrap();
            let ml = build_block(&m, &fake_leaves(&leaf_specs(&m).unwrap())).unwrap();
            to_bytes(&build_top(&top.name, &top.ports, &rl, "t_rect", &ml, "t_mon", &conn).unwrap()).unwrap()
        };
        let (a, b) = (mk(), mk());
        assert_eq!(a, b);
        let lib = GdsLibrary::from_bytes(&a).unwrap();
        let t = lib.structs.last().unwrap();
        assert_eq!(t.name, "t");
        assert_eq!(count(t, pin(METAL3)), 4);
        assert_eq!(t.elems.iter().filter(|e| matches!(e, GdsElement::GdsStructRef(_))).count(), 2);
        let cdl = crate::netlist::top_cdl("t", &rect, &m, "x.toml").unwrap();
        assert!(cdl.contains(".subckt t rf vout vss pg\nXRECT rf vout vss t_rect\nXMON vout pg vss t_mon\n"), "{cdl}");
    }
}
