//! Dickson rectifier builder.
//!
//! Ports `rf vout vss`. Pumped nodes a1..aN (coupling cap CCk from rf),
//! storage nodes b1..b(N-1) (storage cap CSk to vss), bN is `vout`.
//! Stage k holds M(2k-1) (b(k-1) or vss -> a_k), M(2k) (a_k -> b_k), CCk, CSk.
//! Every sg13_hv_pmos has bulk = drain; a first nmos has bulk = drain = vss.

use super::{aux, Circuit, Element, MosKind};
use crate::params::{FirstGate, FirstKind, Variant};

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

pub fn rectifier(v: &Variant) -> Circuit {
    let n = v.stages;
    let vxv = v.ideal_vx();
    let ax = match v.compensation.mode {
        crate::params::CompMode::Aux => v.aux.as_ref(),
        crate::params::CompMode::Ideal => None,
    };
    let mut el = Vec::new();
    for k in 1..=n {
        el.push(Element::Comment(format!("--- stage {k} ---")));
        // M(2k-1): into a_k
        let idx = 2 * k - 1;
        if k == 1 {
            let f = &v.first;
            match f.device {
                FirstKind::Nmos => {
                    el.push(Element::Mos {
                        name: "M1".into(),
                        kind: MosKind::Nmos,
                        d: "vss".into(),
                        g: match ax {
                            Some(x) if x.first_gate == FirstGate::Vbn => "vbn".into(),
                            _ => "g1".into(),
                        },
                        s: a(1),
                        b: "vss".into(),
                        w_um: f.w_um,
                        l_um: f.l_um,
                        ng: f.ng,
                        m: 1,
                    });
                    if let Some(x) = vxv {
                        el.push(vx(1, "g1".into(), "vss".into(), x, ""));
                    }
                    if let Some(x) = ax {
                        if x.first_gate == FirstGate::Diode {
                            el.extend(aux::first_gate_bias(x));
                        }
                    }
                }
                FirstKind::Pmos => {
                    el.push(Element::Mos {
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
                    });
                    if let Some(x) = vxv {
                        el.push(vx(1, a(1), "g1".into(), x, ""));
                    }
                    if let Some(ax) = ax {
                        el.extend(aux::gate_bias(ax, 1, &a(1), "g1"));
                    }
                }
            }
        } else {
            el.push(pmos(idx, a(k), b(k - 1, n), v));
            if let Some(x) = vxv {
                el.push(vx(idx, a(k), format!("g{idx}"), x, ""));
            }
            if let Some(ax) = ax {
                el.extend(aux::gate_bias(ax, idx, &a(k), &format!("g{idx}")));
            }
        }
        // M(2k): a_k -> b_k
        let idx = 2 * k;
        el.push(pmos(idx, b(k, n), a(k), v));
        if let Some(x) = vxv {
            el.push(vx(idx, b(k, n), format!("g{idx}"), x, ""));
        }
        if let Some(ax) = ax {
            el.extend(aux::gate_bias(ax, idx, &b(k, n), &format!("g{idx}")));
        }
        el.push(Element::Cap {
            name: format!("CC{k}"),
            plus: "rf".into(),
            minus: a(k),
            w_um: v.caps.coupling_w_um,
            l_um: v.caps.coupling_l_um,
            m: 1,
        });
        if k < n {
            el.push(Element::Cap {
                name: format!("CS{k}"),
                plus: b(k, n),
                minus: "vss".into(),
                w_um: v.caps.storage_w_um,
                l_um: v.caps.storage_l_um,
                m: 1,
            });
        }
    }
    if let Some(ax) = ax {
        el.extend(aux::bias_and_limiter(ax));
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
    notes.push("output capacitor and load are added by the bench, not in this block".into());
    Circuit {
        name: format!("{}_rect", v.name),
        variant: v.name.clone(),
        ports: vec!["rf".into(), "vout".into(), "vss".into()],
        notes,
        elements: el,
    }
}
