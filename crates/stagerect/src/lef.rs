//! LEF abstract (lef21) of a generated layout.
//!
//! Derived from the GDS library that [`crate::layout::build`] returns: the top
//! cell's pin shapes (x/2 with an x/25 label inside) become PINs on their metal
//! layer; every metal layer drawn anywhere in the block (leaves included, their
//! references resolved with translation and 90-degree rotations) becomes one
//! OBS rectangle, its layer's bounding box, cut back on a pin layer so that it
//! stays clear of the pins by `PIN_CLEAR`. The macro is shifted so that its
//! lower-left corner is at 0,0; FOREIGN gives the GDS cell origin.

use gds21::{GdsElement, GdsLibrary, GdsStruct};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeMap;

use crate::layout::geom::Rect;

/// GDS metal layer number -> LEF layer name (IHP SG13G2 tech LEF).
pub const METALS: [(i16, &str); 6] = [
    (8, "Metal1"),
    (10, "Metal2"),
    (30, "Metal3"),
    (50, "Metal4"),
    (67, "Metal5"),
    (126, "TopMetal1"),
];

/// Clearance of a pin-layer OBS from the pins (nm).
const PIN_CLEAR: i32 = 1000;

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3)
}

fn rect_of(xy: &[gds21::GdsPoint]) -> Rect {
    let xs = xy.iter().map(|p| p.x);
    let ys = xy.iter().map(|p| p.y);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

/// Per-layer bounding boxes (datatype 0) of a struct, references resolved.
fn layer_boxes(lib: &GdsLibrary, st: &GdsStruct, out: &mut BTreeMap<i16, Rect>, depth: usize) -> Result<(), String> {
    if depth > 16 {
        return Err("lef: hierarchy too deep".into());
    }
    let mut add = |l: i16, r: Rect| {
        out.entry(l).and_modify(|b| *b = b.union(&r)).or_insert(r);
    };
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) if b.datatype == 0 => add(b.layer, rect_of(&b.xy)),
            GdsElement::GdsPath(p) if p.datatype == 0 => {
                let hw = p.width.unwrap_or(0) / 2;
                add(p.layer, rect_of(&p.xy).grow(hw))
            }
            GdsElement::GdsStructRef(r) => {
                let sub = lib
                    .structs
                    .iter()
                    .find(|s| s.name == r.name)
                    .ok_or(format!("lef: missing cell {}", r.name))?;
                let mut inner = BTreeMap::new();
                layer_boxes(lib, sub, &mut inner, depth + 1)?;
                let (refl, ang) = r
                    .strans
                    .as_ref()
                    .map(|s| (s.reflected, s.angle.unwrap_or(0.0)))
                    .unwrap_or((false, 0.0));
                let q = ((ang / 90.0).round() as i64).rem_euclid(4);
                if (ang / 90.0 - (ang / 90.0).round()).abs() > 1e-9 {
                    return Err(format!("lef: reference to {} at {ang} degrees", r.name));
                }
                for (l, b) in inner {
                    let b = if refl { Rect::new(b.x0, -b.y1, b.x1, -b.y0) } else { b };
                    let b = match q {
                        0 => b,
                        1 => Rect::new(-b.y1, b.x0, -b.y0, b.x1),
                        2 => Rect::new(-b.x1, -b.y1, -b.x0, -b.y0),
                        _ => Rect::new(b.y0, -b.x1, b.y1, -b.x0),
                    };
                    add(l, b.shift(r.xy.x, r.xy.y));
                }
            }
            GdsElement::GdsArrayRef(a) => return Err(format!("lef: array reference {} not supported", a.name)),
            _ => {}
        }
    }
    Ok(())
}

fn rect_geom(r: Rect, dx: i32, dy: i32) -> LefGeometry {
    let r = r.shift(dx, dy);
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

/// LEF abstract of cell `top` in `lib` with the given port order.
pub fn abstract_of(lib: &GdsLibrary, top: &str, ports: &[String]) -> Result<LefLibrary, String> {
    let st = lib.structs.iter().find(|s| s.name == top).ok_or(format!("lef: no cell {top}"))?;
    let mut boxes = BTreeMap::new();
    layer_boxes(lib, st, &mut boxes, 0)?;
    let all = boxes.values().copied().reduce(|a, b| a.union(&b)).ok_or("lef: empty cell")?;
    // pins: (layer, rect) on x/2 with a label on x/25 inside
    let mut pin_shapes: Vec<(i16, Rect)> = Vec::new();
    let mut labels: Vec<(i16, i32, i32, String)> = Vec::new();
    for e in &st.elems {
        match e {
            GdsElement::GdsBoundary(b) if b.datatype == 2 => pin_shapes.push((b.layer, rect_of(&b.xy))),
            GdsElement::GdsTextElem(t) if t.texttype == 25 => {
                labels.push((t.layer, t.xy.x, t.xy.y, t.string.clone()))
            }
            _ => {}
        }
    }
    let lname = |l: i16| METALS.iter().find(|(n, _)| *n == l).map(|(_, s)| s.to_string());
    let (dx, dy) = (-all.x0, -all.y0);
    let mut mac = LefMacro::new(top);
    mac.class = Some(LefMacroClass::Block { tp: None });
    mac.foreign = Some(LefForeign { cell_name: top.to_string(), pt: Some(LefPoint::new(um(dx), um(dy))), orient: None });
    mac.origin = Some(LefPoint::new(um(0), um(0)));
    mac.size = Some((um(all.w()), um(all.h())));
    let mut pin_boxes: BTreeMap<i16, Vec<Rect>> = BTreeMap::new();
    for p in ports {
        let shapes: Vec<(i16, Rect)> = pin_shapes
            .iter()
            .filter(|(l, r)| {
                labels.iter().any(|(ll, x, y, s)| s == p && ll == l && *x >= r.x0 && *x <= r.x1 && *y >= r.y0 && *y <= r.y1)
            })
            .copied()
            .collect();
        if shapes.is_empty() {
            return Err(format!("lef: port {p} has no pin shape with a label in {top}"));
        }
        let mut layers: Vec<LefLayerGeometries> = Vec::new();
        for (l, r) in &shapes {
            let name = lname(*l).ok_or(format!("lef: pin {p} on non-metal layer {l}"))?;
            pin_boxes.entry(*l).or_default().push(*r);
            layers.push(LefLayerGeometries { layer_name: name, geometries: vec![rect_geom(*r, dx, dy)], ..Default::default() });
        }
        let (direction, use_) = match p.as_str() {
            "rf" => (LefPinDirection::Input, LefPinUse::Signal),
            "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
            "vout" => (LefPinDirection::Output { tristate: false }, LefPinUse::Power),
            "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
            "pg" => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            _ => (LefPinDirection::Inout, LefPinUse::Signal),
        };
        mac.pins.push(LefPin {
            name: p.clone(),
            ports: vec![LefPort { class: None, layers }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }
    for (l, name) in METALS {
        let Some(b) = boxes.get(&l).copied() else { continue };
        let mut b = b;
        if let Some(pins) = pin_boxes.get(&l) {
            // pins sit outside the core on one side: cut the OBS back from them
            let px1 = pins.iter().map(|r| r.x1).max().unwrap();
            let px0 = pins.iter().map(|r| r.x0).min().unwrap();
            if px1 + PIN_CLEAR < b.x1 && px0 - b.x0 <= PIN_CLEAR {
                b = Rect::new(px1 + PIN_CLEAR, b.y0, b.x1, b.y1);
            } else {
                return Err(format!("lef: pins on {name} not on the left edge; OBS cut-back not implemented"));
            }
        }
        mac.obs.push(LefLayerGeometries { layer_name: name.to_string(), geometries: vec![rect_geom(b, dx, dy)], ..Default::default() });
    }
    let mut lef = LefLibrary::new();
    lef.version = Some(LefDecimal::new(58, 1));
    lef.macros.push(mac);
    Ok(lef)
}

/// LEF text. lef21 3.0.0-pre.2 writes `MACRO name ;`, which LEF does not
/// allow (and lef21's own reader rejects): the `;` is dropped here.
pub fn to_string(lef: &LefLibrary) -> Result<String, String> {
    let s = lef.to_string().map_err(|e| format!("lef write: {e:?}"))?;
    Ok(s
        .lines()
        .map(|l| {
            let t = l.trim_end();
            if t.starts_with("MACRO ") && t.ends_with(';') {
                t.trim_end_matches(';').trim_end().to_string()
            } else {
                l.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsBoundary, GdsPoint, GdsStructRef, GdsTextElem};

    fn bnd(l: i16, dt: i16, r: Rect) -> GdsElement {
        GdsElement::GdsBoundary(GdsBoundary {
            layer: l,
            datatype: dt,
            xy: GdsPoint::vec(&[(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]),
            ..Default::default()
        })
    }

    #[test]
    fn pins_on_metal_and_obs() {
        let mut leaf = GdsStruct::new("leaf");
        leaf.elems.push(bnd(126, 0, Rect::new(0, 0, 10000, 10000)));
        let mut top = GdsStruct::new("t_rect");
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "leaf".into(),
            xy: GdsPoint::new(5000, 0),
            strans: Some(gds21::GdsStrans { angle: Some(90.0), ..Default::default() }),
            ..Default::default()
        }));
        top.elems.push(bnd(8, 0, Rect::new(-8000, -2000, 6000, 12000)));
        top.elems.push(bnd(30, 0, Rect::new(-12000, 900, 6000, 1400)));
        for (i, n) in ["rf", "vout", "vss"].iter().enumerate() {
            let y = 1000 + 2000 * i as i32;
            top.elems.push(bnd(30, 2, Rect::new(-12000, y - 250, -11000, y + 250)));
            top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: n.to_string(),
                layer: 30,
                texttype: 25,
                xy: GdsPoint::new(-11500, y),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new("x");
        lib.structs.push(leaf);
        lib.structs.push(top);
        let ports: Vec<String> = ["rf", "vout", "vss"].iter().map(|s| s.to_string()).collect();
        let lef = abstract_of(&lib, "t_rect", &ports).unwrap();
        let s = to_string(&lef).unwrap();
        let m = &lef.macros[0];
        assert_eq!(m.pins.len(), 3);
        for p in &m.pins {
            assert_eq!(p.ports[0].layers[0].layer_name, "Metal3");
        }
        // rotated leaf spans x -5000..5000 -> TopMetal1 OBS after shifting by 12000
        let tm = m.obs.iter().find(|o| o.layer_name == "TopMetal1").unwrap();
        assert_eq!(tm.geometries[0], rect_geom(Rect::new(-5000, 0, 5000, 10000), 12000, 2000));
        // Metal3 OBS is cut back clear of the pins
        let m3 = m.obs.iter().find(|o| o.layer_name == "Metal3").unwrap();
        assert_eq!(m3.geometries[0], rect_geom(Rect::new(-10000, 900, 6000, 1400), 12000, 2000));
        assert_eq!(m.size, Some((um(18000), um(14000))));
        assert!(s.contains("PIN vout") && s.contains("OBS") && s.contains("FOREIGN t_rect"), "{s}");
        // parses back
        let tmp = std::env::temp_dir().join(format!("stagerect_lef_{}.lef", std::process::id()));
        std::fs::write(&tmp, &s).unwrap();
        let back = LefLibrary::open(&tmp).unwrap();
        let _ = std::fs::remove_file(&tmp);
        assert_eq!(back.macros[0].pins.len(), 3);
    }
}
