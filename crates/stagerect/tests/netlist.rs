//! Netlist structure: topology invariants, device counts, and that both
//! writers read back to the same kit devices.

mod common;
use common::*;
use stagerect::netlist::{self, Circuit, Element, MosKind};
use stagerect::params::variant_from_str;
use std::collections::BTreeSet;

/// Ideal-Vx chain (the hand-analysis variant, with the milestone-0 sizes the exact-line
/// assertions below were written for).
fn build(stages: i64, first: &str) -> Circuit {
    let v = variant_from_str(
        TAG_IDEAL,
        &[
            format!("stages={stages}"),
            format!("first.device=\"{first}\""),
            "name=\"tag\"".into(),
            "main.w_um=16".into(),
            "main.ng=4".into(),
            "compensation.vx_v=0.35".into(),
        ],
    )
    .unwrap();
    netlist::rectifier(&v)
}

fn na(k: i64) -> String {
    format!("a{k}")
}
fn nb(k: i64, n: i64) -> String {
    if k == n {
        "vout".into()
    } else {
        format!("b{k}")
    }
}

const STAGES: [i64; 4] = [1, 3, 5, 8];

#[test]
fn bulk_ties() {
    for n in STAGES {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            let mut seen_nmos = 0;
            for e in &c.elements {
                if let Element::Mos {
                    name,
                    kind,
                    d,
                    s,
                    b,
                    ..
                } = e
                {
                    match kind {
                        MosKind::Pmos => assert_eq!(b, d, "{name}: pmos bulk must equal drain"),
                        MosKind::Nmos => {
                            seen_nmos += 1;
                            assert_eq!(name, "M1");
                            assert_eq!((d.as_str(), b.as_str(), s.as_str()), ("vss", "vss", "a1"));
                        }
                    }
                }
            }
            assert_eq!(seen_nmos, (first == "nmos") as i32);
        }
    }
}

#[test]
fn device_counts() {
    for n in STAGES {
        let c = build(n, "nmos");
        let mos = c
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Mos { .. }))
            .count() as i64;
        let cc = c
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Cap { name, .. } if name.starts_with("CC")))
            .count() as i64;
        let cs = c
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Cap { name, .. } if name.starts_with("CS")))
            .count() as i64;
        let vx = c
            .elements
            .iter()
            .filter(|e| matches!(e, Element::IdealV { .. }))
            .count() as i64;
        let stage_marks = c
            .elements
            .iter()
            .filter(|e| matches!(e, Element::Comment(t) if t.starts_with("--- stage")))
            .count() as i64;
        assert_eq!(
            (mos, cc, cs, vx, stage_marks),
            (2 * n, n, n - 1, 2 * n, n),
            "stages={n}"
        );
    }
}

#[test]
fn node_names_and_chain() {
    for n in STAGES {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            assert_eq!(c.ports, ["rf", "vout", "vss"]);
            let mut nodes = BTreeSet::new();
            for e in &c.elements {
                match e {
                    Element::Mos {
                        name, d, g, s, b, ..
                    } => {
                        let i: i64 = name[1..].parse().unwrap();
                        assert_eq!(g, &format!("g{i}"));
                        // channel endpoints of M_i along the chain
                        let ends: BTreeSet<String> = if i == 1 {
                            ["vss".to_string(), na(1)].into()
                        } else if i % 2 == 0 {
                            [na(i / 2), nb(i / 2, n)].into()
                        } else {
                            [nb(i / 2, n), na(i / 2 + 1)].into()
                        };
                        assert_eq!(BTreeSet::from([d.clone(), s.clone()]), ends, "{name}");
                        // conduction towards vout: drain is the later chain node
                        if i >= 2 {
                            let later = if i % 2 == 0 {
                                nb(i / 2, n)
                            } else {
                                na(i / 2 + 1)
                            };
                            assert_eq!(d, &later, "{name}");
                        }
                        nodes.extend([d.clone(), g.clone(), s.clone(), b.clone()]);
                    }
                    Element::Cap {
                        name, plus, minus, ..
                    } => {
                        let k: i64 = name[2..].parse().unwrap();
                        if name.starts_with("CC") {
                            assert_eq!((plus.as_str(), minus.clone()), ("rf", na(k)));
                        } else {
                            assert!(k < n);
                            assert_eq!((plus.clone(), minus.as_str()), (nb(k, n), "vss"));
                        }
                        nodes.extend([plus.clone(), minus.clone()]);
                    }
                    _ => {}
                }
            }
            let mut want: BTreeSet<String> = ["rf", "vout", "vss"].map(String::from).into();
            want.extend((1..=n).map(na));
            want.extend((1..n).map(|k| format!("b{k}")));
            want.extend((1..=2 * n).map(|i| format!("g{i}")));
            assert_eq!(nodes, want, "stages={n} first={first}");
        }
    }
}

#[test]
fn vx_sources_bias_gate_from_drain() {
    for first in ["nmos", "pmos"] {
        let c = build(4, first);
        for e in &c.elements {
            if let Element::IdealV {
                name,
                pos,
                neg,
                volts,
                ..
            } = e
            {
                assert_eq!(*volts, 0.35);
                let i = &name[2..];
                let g = format!("g{i}");
                let m = c.elements.iter().find_map(|e| match e {
                    Element::Mos {
                        name, kind, d, g, ..
                    } if name[1..] == *i => Some((*kind, d.clone(), g.clone())),
                    _ => None,
                });
                let (kind, d, mg) = m.unwrap();
                assert_eq!(mg, g);
                match kind {
                    // pmos: gate = drain - Vx
                    MosKind::Pmos => assert_eq!((pos, neg), (&d, &g), "{name}"),
                    // nmos: gate = drain + Vx
                    MosKind::Nmos => assert_eq!((pos, neg), (&g, &d), "{name}"),
                }
            }
        }
    }
}

#[test]
fn spice_and_cdl_read_back_to_same_devices() {
    for n in STAGES {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            let sp = netlist::spice(&c, "variants/tag.toml");
            // the ideal-Vx circuit has no CDL: the writer refuses it, naming every source
            let err = netlist::cdl(&c, "variants/tag.toml").unwrap_err();
            let (sn, sports, sdev, svs) = parse(&sp, false);
            assert_eq!(svs.len() as i64, 2 * n);
            for v in &svs {
                assert!(err.contains(&format!("{} (ideal V source", v.name)), "{err}");
            }
            // the writers agree on the kit devices: CDL of the same element list without the sources
            let mut kit = c.clone();
            kit.elements.retain(|e| !matches!(e, Element::IdealV { .. }));
            let cd = netlist::cdl(&kit, "variants/tag.toml").unwrap();
            let (cn, cports, cdev, cvs) = parse(&cd, true);
            assert_eq!((sn.as_str(), cn.as_str()), ("tag_rect", "tag_rect"));
            assert_eq!(sports, ["rf", "vout", "vss"]);
            assert_eq!(cports, sports);
            assert_eq!(sdev, cdev, "stages={n} first={first}");
            assert_eq!(sdev.len() as i64, 2 * n + n + n - 1);
            assert!(cvs.is_empty());
            // and the devices match the model exactly
            for d in &sdev {
                let e = c.elements.iter().find(|e| match e {
                    Element::Mos { name, .. } | Element::Cap { name, .. } => *name == d.name,
                    _ => false,
                });
                match e.unwrap() {
                    Element::Mos {
                        kind,
                        d: dd,
                        g,
                        s,
                        b,
                        w_um,
                        l_um,
                        ng,
                        m,
                        ..
                    } => {
                        assert_eq!(d.model, kind.model());
                        assert_eq!(d.nodes, [dd.clone(), g.clone(), s.clone(), b.clone()]);
                        assert_eq!(d.params["w"], format!("{w_um}u"));
                        assert_eq!(d.params["l"], format!("{l_um}u"));
                        assert_eq!(d.params["ng"], ng.to_string());
                        assert_eq!(d.params["m"], m.to_string());
                        if d.model == "sg13_hv_pmos" {
                            assert_eq!(d.nodes[3], d.nodes[0], "{}: bulk != drain", d.name);
                        }
                    }
                    Element::Cap { plus, minus, .. } => {
                        assert_eq!(d.model, "cap_cmim");
                        assert_eq!(d.nodes, [plus.clone(), minus.clone()]);
                        assert_eq!(d.params.len(), 3);
                    }
                    _ => unreachable!(),
                }
            }
        }
    }
}

#[test]
fn tag_exact_lines() {
    let c = build(5, "nmos");
    let sp = netlist::spice(&c, "variants/tag.toml");
    let err = netlist::cdl(&c, "variants/tag.toml").unwrap_err();
    assert!(err.contains("VX2 (ideal V source b1 g2 0.35 V)"), "{err}");
    let mut kit = c.clone();
    kit.elements.retain(|e| !matches!(e, Element::IdealV { .. }));
    let cd = netlist::cdl(&kit, "variants/tag.toml").unwrap();
    for l in [
        "XM1 vss g1 a1 vss sg13_hv_nmos w=8u l=0.45u ng=2 m=1",
        "VX1 g1 vss 0.35",
        "XM2 b1 g2 a1 b1 sg13_hv_pmos w=16u l=0.4u ng=4 m=1",
        "VX2 b1 g2 0.35",
        "XCC1 rf a1 cap_cmim w=25u l=25u m=1",
        "XCS1 b1 vss cap_cmim w=25u l=25u m=1",
        "XM10 vout g10 a5 vout sg13_hv_pmos w=16u l=0.4u ng=4 m=1",
        "* --- stage 5 ---",
        "* compensation: ideal Vx = 0.35 V (hand-analysis variant, not for sign-off)",
        ".ends tag_rect",
    ] {
        assert!(sp.lines().any(|x| x == l), "missing in spice: {l}\n{sp}");
    }
    assert!(!sp.contains("XCS5"));
    for l in [
        "MM2 b1 g2 a1 b1 sg13_hv_pmos w=16u l=0.4u ng=4 m=1",
        "CCC1 rf a1 cap_cmim w=25u l=25u m=1",
    ] {
        assert!(cd.lines().any(|x| x == l), "missing in cdl: {l}\n{cd}");
    }
}

#[test]
fn writers_are_deterministic() {
    let v1 = variant_from_str(TAG, &[]).unwrap();
    let v2 = variant_from_str(TAG, &[]).unwrap();
    let (c1, c2) = (netlist::rectifier(&v1), netlist::rectifier(&v2));
    assert_eq!(netlist::spice(&c1, "x.toml"), netlist::spice(&c2, "x.toml"));
    assert_eq!(netlist::cdl(&c1, "x.toml").unwrap(), netlist::cdl(&c2, "x.toml").unwrap());
}

#[test]
fn no_float_noise() {
    let v = variant_from_str(
        TAG_IDEAL,
        &[
            "main.w_um=44.665".into(),
            "main.l_um=0.4".into(),
            "caps.storage_w_um=1.14".into(),
        ],
    )
    .unwrap();
    let sp = netlist::spice(&netlist::rectifier(&v), "x");
    assert!(sp.contains("w=44.665u l=0.4u"), "{sp}");
    assert!(sp.contains("w=1.14u"));
    assert!(!sp.contains("9999"), "{sp}");
    assert!(!sp.contains("0001u"), "{sp}");
}
