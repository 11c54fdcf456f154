//! Rail monitor netlist: device counts, bulk ties, rhigh body terminal,
//! SPICE and CDL agree, and `stagerect netlist` emits `<name>_mon`.

mod common;
use common::*;
use stagerect::netlist::{self, Circuit, Element, MosKind};
use stagerect::params::variant_from_str;
use std::collections::BTreeSet;
use std::process::Command;

fn mon() -> Circuit {
    let v = variant_from_str(TAG, &[]).unwrap();
    netlist::monitor(&v).expect("tag has [monitor]")
}

#[test]
fn no_table_no_monitor() {
    let mut t = stagerect::params::parse_table(TAG).unwrap();
    t.remove("monitor");
    let v = stagerect::params::from_table(t).unwrap();
    assert!(netlist::monitor(&v).is_none());
}

#[test]
fn device_counts_and_ports() {
    let c = mon();
    assert_eq!(c.name, "tag_mon");
    assert_eq!(c.ports, ["vdd", "pg", "vss"]);
    let count = |f: &dyn Fn(&Element) -> bool| c.elements.iter().filter(|e| f(e)).count();
    let pm = count(&|e| {
        matches!(
            e,
            Element::Mos {
                kind: MosKind::Pmos,
                ..
            }
        )
    });
    let nm = count(&|e| {
        matches!(
            e,
            Element::Mos {
                kind: MosKind::Nmos,
                ..
            }
        )
    });
    let r = count(&|e| matches!(e, Element::Res { .. }));
    let cap = count(&|e| matches!(e, Element::Cap { .. }));
    assert_eq!((pm, nm, r, cap), (12, 17, 5, 1));
    assert!(!c.has_ideal());
    let names: BTreeSet<_> = c
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos { name, .. } | Element::Res { name, .. } | Element::Cap { name, .. } => {
                Some(name.clone())
            }
            _ => None,
        })
        .collect();
    assert_eq!(names.len(), 35, "element names must be unique");
}

#[test]
fn bulk_ties_and_rhigh_body() {
    let v = variant_from_str(TAG, &[]).unwrap();
    let m = v.monitor.as_ref().unwrap();
    for e in &mon().elements {
        match e {
            Element::Mos { name, kind, b, .. } => match kind {
                MosKind::Pmos => assert_eq!(b, "vdd", "{name}: pmos bulk"),
                MosKind::Nmos => assert_eq!(b, "vss", "{name}: nmos bulk"),
            },
            Element::Res {
                name,
                bulk,
                w_um,
                l_um,
                bends,
                ..
            } => {
                assert_eq!(bulk, "vss", "{name}: rhigh body");
                assert_eq!(*w_um, m.res_w_um);
                assert_eq!(*bends, m.res_bends);
                let total = match name.as_str() {
                    "R1" => m.r1_l_um,
                    "R2" => m.r2_l_um,
                    "RT" => m.rt_l_um,
                    "RA" => m.ra_l_um,
                    "RS" => m.rs_l_um,
                    _ => panic!("unexpected resistor {name}"),
                };
                assert_eq!(*l_um, total / (m.res_bends + 1) as f64, "{name}");
            }
            Element::Cap { minus, .. } => assert_eq!(minus, "vss"),
            _ => {}
        }
    }
}

#[test]
fn divider_and_reference_topology() {
    let c = mon();
    let res = |n: &str| {
        c.elements
            .iter()
            .find_map(|e| match e {
                Element::Res { name, a, b, .. } if name == n => Some((a.clone(), b.clone())),
                _ => None,
            })
            .unwrap()
    };
    assert_eq!(res("RT"), ("vdd".into(), "tap".into()));
    assert_eq!(res("RA"), ("tap".into(), "h".into()));
    assert_eq!(res("RS"), ("h".into(), "vss".into()));
    assert_eq!(res("R2"), ("vr".into(), "vr2".into()));
    // comparator pair: vr vs tap
    let gate = |n: &str| {
        c.elements
            .iter()
            .find_map(|e| match e {
                Element::Mos { name, g, .. } if name == n => Some(g.clone()),
                _ => None,
            })
            .unwrap()
    };
    assert_eq!(
        (gate("MN4"), gate("MN5"), gate("MH")),
        ("vr".into(), "tap".into(), "pgb".into())
    );
}

fn check_same(sp: &str, cd: &str, sub: &str, ports: &[&str]) {
    let (sn, sports, sdev, svs) = parse(sp, false);
    let (cn, cports, cdev, cvs) = parse(cd, true);
    assert_eq!((sn.as_str(), cn.as_str()), (sub, sub));
    assert_eq!(sports, ports);
    assert_eq!(cports, sports);
    assert_eq!(sdev, cdev);
    assert!(svs.is_empty() == cvs.is_empty());
}

#[test]
fn spice_and_cdl_agree() {
    let c = mon();
    let sp = netlist::spice(&c, "variants/tag.toml");
    let cd = netlist::cdl(&c, "variants/tag.toml").unwrap();
    check_same(&sp, &cd, "tag_mon", &["vdd", "pg", "vss"]);
    let (_, _, devs, _) = parse(&cd, true);
    assert_eq!(devs.len(), 35);
    for d in devs.iter().filter(|d| d.model == "rhigh") {
        assert_eq!(d.nodes.len(), 3, "{}: a b body", d.name);
        assert_eq!(d.nodes[2], "vss");
        assert_eq!(
            d.params.keys().cloned().collect::<Vec<_>>(),
            ["b", "l", "m", "w"]
        );
    }
    assert!(!cd.contains("WARNING"));
}

/// Split a multi-subckt file at the blank line between blocks.
fn blocks(text: &str) -> Vec<&str> {
    text.split("\n\n")
        .filter(|b| !b.trim().is_empty())
        .collect()
}

#[test]
fn cli_emits_monitor_in_both_files() {
    let out = fresh_dir("mon");
    let r = Command::new(env!("CARGO_BIN_EXE_stagerect"))
        .current_dir(repo_root())
        .args(["netlist", "variants/tag.toml", "-o"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let sp = std::fs::read_to_string(out.join("tag.spice")).unwrap();
    let cd = std::fs::read_to_string(out.join("tag.cdl")).unwrap();
    for t in [&sp, &cd] {
        assert!(t.contains(".subckt tag_rect rf vout vss\n"));
        assert!(t.contains(".subckt tag_mon vdd pg vss\n"));
    }
    let (sb, cb) = (blocks(&sp), blocks(&cd));
    assert_eq!((sb.len(), cb.len()), (2, 2));
    check_same(sb[1], cb[1], "tag_mon", &["vdd", "pg", "vss"]);
    assert_eq!(
        sb[1].trim_end(),
        netlist::spice(&mon(), "variants/tag.toml").trim_end()
    );

    // without the table: the rectifier only
    let out2 = fresh_dir("nomon");
    let stripped = TAG.split("\n[monitor]").next().unwrap().to_string();
    std::fs::create_dir_all(&out2).unwrap();
    let vf = out2.join("nomon.toml");
    std::fs::write(&vf, stripped).unwrap();
    let r = Command::new(env!("CARGO_BIN_EXE_stagerect"))
        .args(["netlist"])
        .arg(&vf)
        .arg("-o")
        .arg(&out2)
        .output()
        .unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let sp = std::fs::read_to_string(out2.join("tag.spice")).unwrap();
    assert!(!sp.contains("_mon"));
}

#[test]
fn cli_monitor_error_names_file_and_field() {
    let r = Command::new(env!("CARGO_BIN_EXE_stagerect"))
        .current_dir(repo_root())
        .args([
            "check",
            "variants/tag.toml",
            "--set",
            "monitor.res_w_um=0.3",
        ])
        .output()
        .unwrap();
    assert!(!r.status.success());
    let e = String::from_utf8_lossy(&r.stderr);
    assert!(
        e.contains("variants/tag.toml: field `monitor.res_w_um`: 0.3 um is below the kit minimum 0.50 um for rhigh (rule Rhi.a)"),
        "{e}"
    );
}
