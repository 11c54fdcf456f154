//! Dickson rectifier builder.
//!
//! Ports `rf vout vss`. Pumped nodes a1..aN (coupling cap CCk from rf),
//! storage nodes b1..b(N-1) (storage cap CSk to vss), bN is `vout`.
//! Stage k holds M(2k-1) (b(k-1) or vss -> a_k), M(2k) (a_k -> b_k), CCk, CSk.
//! Every main-chain sg13_hv_pmos has bulk = drain; a first nmos has bulk = drain = vss.
//!
//! Optional shunt limiter of a hand-analysis variant (`[shunt]`, mode "ideal" only): `diodes`
//! diode-connected sg13_hv_pmos ML1..MLk from vout down to vss through lim1..lim(k-1); ML{j} has
//! drain = gate = its lower node, source = bulk = its upper node (each diode in its own n-well).

use super::{aux, mos, Builder, Circuit, DevInfo, DevRole, Element, MosKind, NetInfo, NetRole};
use crate::params::{FirstGate, FirstKind, Shunt, Variant};

fn a(k: i64) -> String {
    format!("a{k}")
}

fn b(k: i64, n: i64) -> String {
    if k == n {
        "vout".into()
    } else {
        format!("b{k}")
    }
}

fn pmos(idx: i64, d: String, s: String, v: &Variant) -> Element {
    Element::Mos {
        name: format!("M{idx}"),
        kind: MosKind::Pmos,
        g: format!("g{idx}"),
        b: d.clone(),
        d,
        s,
        w_um: v.main.w_um,
        l_um: v.main.l_um,
        ng: v.main.ng,
        m: 1,
    }
}

fn vx(idx: i64, pos: String, neg: String, volts: f64, comment: &str) -> Element {
    Element::IdealV {
        name: format!("VX{idx}"),
        pos,
        neg,
        volts,
        comment: comment.into(),
    }
}

/// State the gate net of main device `idx` (stage `k`, drain `d`): its Vx follows the drain.
fn gate_net(bl: &mut Builder, idx: i64, k: i64, g: &str, d: &str) {
    bl.net(g, NetInfo::new(NetRole::Gate).stage(k).device(&format!("M{idx}")).follows(d));
}

/// Why the shunt diodes have bulk = source.
const SHUNT_BULK: &str = "shunt limiter diode: each diode in its own n-well at its high side (bulk = source), \
     so no diode's source junction is forward-biased by the stack below it";

/// Shunt limiter at vout (`[shunt]`): a stack of diode-connected sg13_hv_pmos from vout to vss.
fn shunt(bl: &mut Builder, sh: &Shunt) {
    let k = sh.diodes;
    bl.comment(&format!("--- shunt limiter: {k} diode-connected sg13_hv_pmos, bulk = source ---"));
    let mut top = "vout".to_string();
    for j in 1..=k {
        let bot = if j == k { "vss".to_string() } else { format!("lim{j}") };
        if j < k {
            bl.net(&bot, NetInfo::new(NetRole::Limiter));
        }
        bl.push(
            mos(format!("ML{j}"), MosKind::Pmos, &bot, &bot, &top, &top, sh.w_um, sh.l_um, sh.ng, 1),
            DevInfo::new(DevRole::Limiter).bulk_reason(SHUNT_BULK),
        );
        top = bot;
    }
}

pub fn rectifier(v: &Variant) -> Circuit {
    let n = v.stages;
    let vxv = v.ideal_vx();
    let ax = match v.compensation.mode {
        crate::params::CompMode::Aux => v.aux.as_ref(),
        crate::params::CompMode::Ideal => None,
    };
    let mut bl = Builder::default();
    bl.net("rf", NetInfo::new(NetRole::Rf));
    bl.net("vout", NetInfo::new(NetRole::Vout).stage(n));
    bl.net("vss", NetInfo::new(NetRole::Vss));
    for k in 1..=n {
        bl.comment(&format!("--- stage {k} ---"));
        bl.net(&a(k), NetInfo::new(NetRole::Pumped).stage(k));
        if k < n {
            bl.net(&b(k, n), NetInfo::new(NetRole::Storage).stage(k));
        }
        // M(2k-1): into a_k
        let idx = 2 * k - 1;
        if k == 1 {
            let f = &v.first;
            match f.device {
                FirstKind::Nmos => {
                    let g = match ax {
                        Some(x) if x.first_gate == FirstGate::Vbn => "vbn".to_string(),
                        _ => "g1".to_string(),
                    };
                    bl.push(
                        Element::Mos {
                            name: "M1".into(),
                            kind: MosKind::Nmos,
                            d: "vss".into(),
                            g: g.clone(),
                            s: a(1),
                            b: "vss".into(),
                            w_um: f.w_um,
                            l_um: f.l_um,
                            ng: f.ng,
                            m: 1,
                        },
                        DevInfo::new(DevRole::First).stage(1).compensated_by(&g),
                    );
                    if g == "g1" {
                        gate_net(&mut bl, 1, 1, "g1", "vss");
                    }
                    if let Some(x) = vxv {
                        bl.push(vx(1, "g1".into(), "vss".into(), x, ""), DevInfo::new(DevRole::VxSource).stage(1).serves("M1"));
                    }
                    if let Some(x) = ax {
                        if x.first_gate == FirstGate::Diode {
                            aux::first_gate_bias(&mut bl, x);
                        }
                    }
                }
                FirstKind::Pmos => {
                    bl.push(
                        Element::Mos {
                            name: "M1".into(),
                            kind: MosKind::Pmos,
                            d: a(1),
                            g: "g1".into(),
                            s: "vss".into(),
                            b: a(1),
                            w_um: f.w_um,
                            l_um: f.l_um,
                            ng: f.ng,
                            m: 1,
                        },
                        DevInfo::new(DevRole::First).stage(1).compensated_by("g1"),
                    );
                    gate_net(&mut bl, 1, 1, "g1", &a(1));
                    if let Some(x) = vxv {
                        bl.push(vx(1, a(1), "g1".into(), x, ""), DevInfo::new(DevRole::VxSource).stage(1).serves("M1"));
                    }
                    if let Some(ax) = ax {
                        aux::gate_bias(&mut bl, ax, 1, 1, &a(1), "g1");
                    }
                }
            }
        } else {
            let g = format!("g{idx}");
            bl.push(pmos(idx, a(k), b(k - 1, n), v), DevInfo::new(DevRole::Chain).stage(k).compensated_by(&g));
            gate_net(&mut bl, idx, k, &g, &a(k));
            if let Some(x) = vxv {
                bl.push(vx(idx, a(k), g.clone(), x, ""), DevInfo::new(DevRole::VxSource).stage(k).serves(&format!("M{idx}")));
            }
            if let Some(ax) = ax {
                aux::gate_bias(&mut bl, ax, idx, k, &a(k), &g);
            }
        }
        // M(2k): a_k -> b_k
        let idx = 2 * k;
        let g = format!("g{idx}");
        bl.push(pmos(idx, b(k, n), a(k), v), DevInfo::new(DevRole::Chain).stage(k).compensated_by(&g));
        gate_net(&mut bl, idx, k, &g, &b(k, n));
        if let Some(x) = vxv {
            bl.push(vx(idx, b(k, n), g.clone(), x, ""), DevInfo::new(DevRole::VxSource).stage(k).serves(&format!("M{idx}")));
        }
        if let Some(ax) = ax {
            aux::gate_bias(&mut bl, ax, idx, k, &b(k, n), &g);
        }
        bl.push(
            Element::Cap {
                name: format!("CC{k}"),
                plus: "rf".into(),
                minus: a(k),
                w_um: v.caps.coupling_w_um,
                l_um: v.caps.coupling_l_um,
                m: 1,
            },
            DevInfo::new(DevRole::CouplingCap).stage(k),
        );
        if k < n {
            bl.push(
                Element::Cap {
                    name: format!("CS{k}"),
                    plus: b(k, n),
                    minus: "vss".into(),
                    w_um: v.caps.storage_w_um,
                    l_um: v.caps.storage_l_um,
                    m: 1,
                },
                DevInfo::new(DevRole::StorageCap).stage(k),
            );
        }
    }
    if let Some(ax) = ax {
        aux::bias_and_limiter(&mut bl, ax);
    }
    if let Some(sh) = &v.shunt {
        shunt(&mut bl, sh);
    }
    let mut notes = vec![format!(
        "{} ({} stages, {} Hz)",
        v.description, n, v.freq_hz
    )];
    if let Some(x) = vxv {
        notes.push(format!(
            "compensation: ideal Vx = {} V (hand-analysis variant, not for sign-off)",
            x
        ));
    }
    if ax.is_some() {
        notes.push("compensation: auxiliary Vx network (diode stacks, beta-multiplier reference, shunt limiter); kit devices only".into());
    }
    if let Some(sh) = &v.shunt {
        notes.push(format!(
            "shunt limiter: {} diode-connected sg13_hv_pmos from vout to vss (w={} l={} ng={}), bulk = source",
            sh.diodes,
            super::um(sh.w_um),
            super::um(sh.l_um),
            sh.ng
        ));
    }
    notes.push("output capacitor and load are added by the bench, not in this block".into());
    Circuit {
        name: format!("{}_rect", v.name),
        variant: v.name.clone(),
        ports: vec!["rf".into(), "vout".into(), "vss".into()],
        notes,
        elements: bl.el,
        roles: bl.roles,
        nets: bl.nets,
    }
}
