//! The manifest `<name>.manifest.json`: what the generator built, from the same circuit model as the
//! netlists. Every device with its kit model, sizes, terminals, role (stated by the builder), the gate
//! net that compensates it, its bulk and the rule that allows that bulk; every net with its role and
//! stage; the n-well groups of the layout; the variant's parameters as validated. The gates, benches,
//! fault tests and the extraction's mapping read it instead of guessing the topology from names.
//!
//! Deterministic: netlist order for devices, name order for nets (BTreeMap), no time stamp.

use super::{Circuit, DevInfo, DevRole, Element, MosKind, NetInfo, CAP_MODEL, RES_MODEL};
use crate::params::Variant;
use serde::Serialize;
use std::collections::BTreeMap;

pub const SCHEMA: &str = "stagerect-manifest/1";

/// What kind of block a cell is.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum CellKind {
    Rectifier,
    Monitor,
}

#[derive(Serialize)]
struct Bulk<'a> {
    net: &'a str,
    /// "drain", "source", "substrate" (an nmos on the p-substrate, vss) or "tied" (another net)
    rule: &'static str,
    #[serde(skip_serializing_if = "Option::is_none")]
    reason: Option<&'a str>,
}

#[derive(Serialize)]
struct Dev<'a> {
    name: &'a str,
    /// element name in the simulation netlist (`X<name>` for a kit device)
    spice: String,
    /// element name in the CDL (absent for an ideal element, which no CDL holds)
    #[serde(skip_serializing_if = "Option::is_none")]
    cdl: Option<String>,
    /// nmos, pmos, cap, res, vsource
    kind: &'static str,
    #[serde(skip_serializing_if = "Option::is_none")]
    model: Option<&'static str>,
    ideal: bool,
    terminals: BTreeMap<&'static str, &'a str>,
    #[serde(skip_serializing_if = "Option::is_none")]
    w_um: Option<f64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    l_um: Option<f64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    ng: Option<i64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    m: Option<i64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    bends: Option<i64>,
    #[serde(skip_serializing_if = "Option::is_none")]
    volts: Option<f64>,
    #[serde(flatten)]
    info: &'a DevInfo,
    compensated: bool,
    #[serde(skip_serializing_if = "Option::is_none")]
    bulk: Option<Bulk<'a>>,
}

#[derive(Serialize)]
struct Net<'a> {
    name: &'a str,
    #[serde(flatten)]
    info: &'a NetInfo,
}

#[derive(Serialize)]
struct Well {
    /// the n-well's net (the bulk of its pmos)
    net: String,
    devices: Vec<String>,
}

#[derive(Serialize)]
struct Cell<'a> {
    name: &'a str,
    kind: CellKind,
    ports: &'a [String],
    #[serde(skip_serializing_if = "Option::is_none")]
    stages: Option<i64>,
    devices: Vec<Dev<'a>>,
    nets: Vec<Net<'a>>,
    nwells: Vec<Well>,
}

#[derive(Serialize)]
struct Manifest<'a> {
    schema: &'static str,
    generator: String,
    variant: &'a str,
    params: &'a Variant,
    cells: Vec<Cell<'a>>,
}

/// The bulk rule of a MOS; Err for a pmos whose bulk is not its drain without a stated reason, or an
/// nmos whose bulk is not vss.
fn bulk<'a>(name: &str, kind: MosKind, d: &'a str, s: &'a str, b: &'a str, info: &'a DevInfo) -> Result<Bulk<'a>, String> {
    let rule = if b == d {
        "drain"
    } else if b == s {
        "source"
    } else if kind == MosKind::Nmos && b == "vss" {
        "substrate"
    } else {
        "tied"
    };
    match kind {
        MosKind::Nmos if b != "vss" => return Err(format!("{name}: sg13_hv_nmos with bulk {b}: the p-substrate is vss")),
        MosKind::Pmos if rule != "drain" && info.bulk_reason.is_none() => {
            return Err(format!("{name}: sg13_hv_pmos with bulk = {rule} ({b}) and no reason stated"))
        }
        _ => {}
    }
    Ok(Bulk { net: b, rule, reason: if kind == MosKind::Pmos { info.bulk_reason.as_deref() } else { None } })
}

fn cell<'a>(c: &'a Circuit, kind: CellKind, stages: Option<i64>, wells: Vec<(String, Vec<String>)>) -> Result<Cell<'a>, String> {
    c.check_roles()?;
    let mut devices = Vec::new();
    for e in &c.elements {
        let Some(name) = e.name() else { continue };
        let info = &c.roles[name];
        let compensated = info.compensated_by.is_some() && matches!(info.role, DevRole::Chain | DevRole::First);
        let mut d = Dev {
            name,
            spice: format!("X{name}"),
            cdl: None,
            kind: "",
            model: None,
            ideal: e.ideal().is_some(),
            terminals: BTreeMap::new(),
            w_um: None,
            l_um: None,
            ng: None,
            m: None,
            bends: None,
            volts: None,
            info,
            compensated,
            bulk: None,
        };
        match e {
            Element::Mos { kind, d: dn, g, s, b, w_um, l_um, ng, m, .. } => {
                d.kind = match kind {
                    MosKind::Pmos => "pmos",
                    MosKind::Nmos => "nmos",
                };
                d.model = Some(kind.model());
                d.cdl = Some(format!("M{name}"));
                d.terminals = BTreeMap::from([("d", dn.as_str()), ("g", g.as_str()), ("s", s.as_str()), ("b", b.as_str())]);
                (d.w_um, d.l_um, d.ng, d.m) = (Some(*w_um), Some(*l_um), Some(*ng), Some(*m));
                d.bulk = Some(bulk(name, *kind, dn, s, b, info)?);
            }
            Element::Cap { plus, minus, w_um, l_um, m, .. } => {
                d.kind = "cap";
                d.model = Some(CAP_MODEL);
                d.cdl = Some(format!("C{name}"));
                d.terminals = BTreeMap::from([("plus", plus.as_str()), ("minus", minus.as_str())]);
                (d.w_um, d.l_um, d.m) = (Some(*w_um), Some(*l_um), Some(*m));
            }
            Element::Res { a, b, bulk, w_um, l_um, bends, m, .. } => {
                d.kind = "res";
                d.model = Some(RES_MODEL);
                d.cdl = Some(format!("R{name}"));
                d.terminals = BTreeMap::from([("a", a.as_str()), ("b", b.as_str()), ("bulk", bulk.as_str())]);
                (d.w_um, d.l_um, d.m, d.bends) = (Some(*w_um), Some(*l_um), Some(*m), Some(*bends));
            }
            Element::IdealV { pos, neg, volts, .. } => {
                d.kind = "vsource";
                d.spice = name.to_string();
                d.terminals = BTreeMap::from([("pos", pos.as_str()), ("neg", neg.as_str())]);
                d.volts = Some(*volts);
            }
            Element::Comment(_) => unreachable!(),
        }
        devices.push(d);
    }
    Ok(Cell {
        name: &c.name,
        kind,
        ports: &c.ports,
        stages,
        devices,
        nets: c.nets.iter().map(|(name, info)| Net { name, info }).collect(),
        nwells: wells.into_iter().map(|(net, devices)| Well { net, devices }).collect(),
    })
}

/// The manifest of a variant's rectifier `rect` and, when it has one, its monitor `mon`, as JSON text.
pub fn to_json(v: &Variant, rect: &Circuit, mon: Option<&Circuit>) -> Result<String, String> {
    let mut cells = vec![cell(rect, CellKind::Rectifier, Some(v.stages), crate::layout::nwell_groups(rect))?];
    if let Some(m) = mon {
        cells.push(cell(m, CellKind::Monitor, None, crate::layout::mon::nwell_groups(m))?);
    }
    let m = Manifest {
        schema: SCHEMA,
        generator: format!("stagerect {}", env!("CARGO_PKG_VERSION")),
        variant: &v.name,
        params: v,
        cells,
    };
    write(&m).map_err(|e| format!("manifest: {e}"))
}

/// JSON text with one device, net or well per line (small, and a diff shows the device that changed);
/// fields in declaration order.
fn write(m: &Manifest) -> Result<String, serde_json::Error> {
    use serde_json::to_string as js;
    let indent = |t: String, pad: &str| t.replace('\n', &format!("\n{pad}"));
    let list = |items: Vec<String>, pad: &str| {
        if items.is_empty() {
            "[]".to_string()
        } else {
            format!("[\n{pad}  {}\n{pad}]", items.join(&format!(",\n{pad}  ")))
        }
    };
    let mut cells = Vec::new();
    for c in &m.cells {
        let p = "      ";
        let mut f = vec![
            format!("\"name\": {}", js(c.name)?),
            format!("\"kind\": {}", js(&c.kind)?),
            format!("\"ports\": {}", js(c.ports)?),
        ];
        if let Some(n) = c.stages {
            f.push(format!("\"stages\": {n}"));
        }
        f.push(format!("\"devices\": {}", list(c.devices.iter().map(js).collect::<Result<_, _>>()?, p)));
        f.push(format!("\"nets\": {}", list(c.nets.iter().map(js).collect::<Result<_, _>>()?, p)));
        f.push(format!("\"nwells\": {}", list(c.nwells.iter().map(js).collect::<Result<_, _>>()?, p)));
        cells.push(format!("{{\n{p}{}\n    }}", f.join(&format!(",\n{p}"))));
    }
    Ok(format!(
        "{{\n  \"schema\": {},\n  \"generator\": {},\n  \"variant\": {},\n  \"params\": {},\n  \"cells\": [\n    {}\n  ]\n}}\n",
        js(m.schema)?,
        js(&m.generator)?,
        js(m.variant)?,
        indent(serde_json::to_string_pretty(m.params)?, "  "),
        cells.join(",\n    ")
    ))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::{mos, Builder, NetRole};

    fn one(kind: MosKind, d: &str, s: &str, b: &str, info: DevInfo) -> Circuit {
        let mut bl = Builder::default();
        bl.push(mos("M1".into(), kind, d, "g", s, b, 1.0, 0.4, 1, 1), info);
        for n in ["g", d, s, b, "rf", "vout", "vss"] {
            bl.net(n, NetInfo::new(NetRole::Internal));
        }
        Circuit {
            name: "t_rect".into(),
            variant: "t".into(),
            ports: vec!["rf".into(), "vout".into(), "vss".into()],
            notes: vec![],
            elements: bl.el,
            roles: bl.roles,
            nets: bl.nets,
        }
    }

    #[test]
    fn pmos_bulk_not_drain_needs_a_reason() {
        let c = one(MosKind::Pmos, "vss", "vout", "vout", DevInfo::new(DevRole::Reference));
        let e = cell(&c, CellKind::Rectifier, None, vec![]).err().unwrap();
        assert!(e.contains("bulk = source (vout) and no reason"), "{e}");
        let c = one(MosKind::Pmos, "vss", "vout", "vout", DevInfo::new(DevRole::Reference).bulk_reason("why"));
        assert!(cell(&c, CellKind::Rectifier, None, vec![]).is_ok());
        let c = one(MosKind::Pmos, "vss", "vout", "vss", DevInfo::new(DevRole::Chain));
        assert!(cell(&c, CellKind::Rectifier, None, vec![]).is_ok());
    }

    #[test]
    fn nmos_bulk_must_be_vss() {
        let c = one(MosKind::Nmos, "vss", "vout", "rf", DevInfo::new(DevRole::Limiter));
        assert!(cell(&c, CellKind::Rectifier, None, vec![]).err().unwrap().contains("p-substrate"));
    }

    #[test]
    fn a_device_without_a_role_is_refused() {
        let mut c = one(MosKind::Nmos, "vss", "vout", "vss", DevInfo::new(DevRole::Limiter));
        c.roles.clear();
        assert!(cell(&c, CellKind::Rectifier, None, vec![]).err().unwrap().contains("M1 has no role"));
        let mut c = one(MosKind::Nmos, "vss", "vout", "vss", DevInfo::new(DevRole::Limiter));
        c.nets.remove("g");
        assert!(cell(&c, CellKind::Rectifier, None, vec![]).err().unwrap().contains("net g has no role"));
    }
}
