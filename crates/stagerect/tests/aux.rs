//! `compensation.mode = "aux"`: the generated Vx network, reference and limiter.

mod common;
use common::*;
use stagerect::netlist::{self, Circuit, Element, MosKind};
use stagerect::params::{variant_from_str, DiodeBulk, FirstGate};

fn build(stages: i64, first: &str) -> Circuit {
    let v = variant_from_str(
        TAG,
        &[
            format!("stages={stages}"),
            format!("first.device=\"{first}\""),
        ],
    )
    .unwrap();
    netlist::rectifier(&v)
}

/// The pmos mirrors from pb (beta multiplier MRP1/MRP2, first-gate source MPG1): the only pmos not
/// tied bulk = drain (bulk = source = vout; a non-diode pmos whose drain sits volts below its source).
const MIRROR: [&str; 3] = ["MRP1", "MRP2", "MPG1"];

fn mos(c: &Circuit) -> Vec<(String, MosKind, String, String, String, String)> {
    c.elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos {
                name,
                kind,
                d,
                g,
                s,
                b,
                ..
            } => Some((
                name.clone(),
                *kind,
                d.clone(),
                g.clone(),
                s.clone(),
                b.clone(),
            )),
            _ => None,
        })
        .collect()
}

#[test]
fn aux_pmos_bulk_is_drain() {
    let a = variant_from_str(TAG, &[]).unwrap().aux.unwrap();
    for n in [1, 3, 5, 8] {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            for (name, kind, d, _g, s, b) in mos(&c) {
                match kind {
                    MosKind::Pmos if MIRROR.contains(&name.as_str()) => {
                        assert_eq!((s.as_str(), b.as_str()), ("vout", "vout"), "{name}")
                    }
                    // documented exceptions, chosen per variant: aux / limiter diodes with bulk = source
                    MosKind::Pmos if name.starts_with("PA") && a.diode_bulk == DiodeBulk::Source => {
                        assert_eq!(b, s, "{name}: aux diode bulk = source (aux.diode_bulk)")
                    }
                    MosKind::Pmos if name.starts_with("PL") && a.lim_diode_bulk == DiodeBulk::Source => {
                        assert_eq!(b, s, "{name}: limiter diode bulk = source (aux.lim_diode_bulk)")
                    }
                    MosKind::Pmos => assert_eq!(b, d, "{name}: pmos bulk must equal drain"),
                    MosKind::Nmos => assert_eq!(b, "vss", "{name}: nmos bulk must be vss"),
                }
            }
        }
    }
}

#[test]
fn no_ideal_element_in_aux_mode() {
    for n in [1, 5] {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            assert!(!c.has_ideal());
            assert!(c.ideal_elements().is_empty());
            // the CDL writer accepts it (it refuses a circuit with an ideal element)
            let (_, _, cdev, _) = parse(&netlist::cdl(&c, "variants/tag.toml").unwrap(), true);
            assert!(!cdev.is_empty());
            let (_, _, _, vs) = parse(&netlist::spice(&c, "variants/tag.toml"), false);
            assert!(vs.is_empty());
        }
    }
}

#[test]
fn aux_counts_and_stacks() {
    let v = variant_from_str(TAG, &[]).unwrap();
    let a = v.aux.clone().unwrap();
    for n in [1, 3, 5, 8] {
        for first in ["nmos", "pmos"] {
            let c = build(n, first);
            let m = mos(&c);
            // first nmos with first_gate = "diode": its gate has one diode (PA1_1) and CG1, no sink
            let fg = (first == "nmos" && a.first_gate == FirstGate::Diode) as i64;
            let comp = 2 * n - 1 + (first == "pmos") as i64; // compensated by a diode stack
            let count = |p: &str| m.iter().filter(|x| x.0.starts_with(p)).count() as i64;
            assert_eq!(count("PA"), comp * a.diodes + fg, "n={n} {first}");
            assert_eq!(count("NS"), comp + 1); // + NSL
            assert_eq!(count("PL"), a.lim_diodes);
            assert_eq!(count("M"), 2 * n + 4 + 3 + 1 + fg); // chain + MRN1/2, MRP1/2 + MSU/MSD/MS1 + ML (+ MPG1)
            assert_eq!(count("MS"), 3); // MSU, MSD, MS1
            let caps = |p: &str| {
                c.elements
                    .iter()
                    .filter(|e| matches!(e, Element::Cap { name, .. } if name.starts_with(p)))
                    .count() as i64
            };
            assert_eq!(
                (caps("CC"), caps("CS"), caps("CG"), caps("CBN")),
                (n, n - 1, comp + fg, 1)
            );
            let res = c
                .elements
                .iter()
                .filter(|e| matches!(e, Element::Res { .. }))
                .count();
            assert_eq!(res, 1);
            // every compensated gate: stack from the main drain down to the gate, sink on the gate
            for (name, kind, d, g, ..) in m.iter().filter(|x| {
                x.0.len() > 1 && x.0[1..].parse::<i64>().is_ok() && x.0.starts_with('M')
            }) {
                let i = &name[1..];
                if *kind == MosKind::Nmos {
                    if fg == 1 {
                        // g1 = one aux diode above vss, fed by MPG1 from pb, held by CG1
                        assert_eq!(g, "g1");
                        let dio = m.iter().find(|x| x.0 == "PA1_1").unwrap();
                        assert_eq!((dio.2.as_str(), dio.3.as_str(), dio.4.as_str(), dio.5.as_str()),
                                   ("vss", "vss", "g1", "vss"));
                        let src = m.iter().find(|x| x.0 == "MPG1").unwrap();
                        assert_eq!((src.2.as_str(), src.3.as_str(), src.4.as_str()), ("g1", "pb", "vout"));
                    } else {
                        assert_eq!(g, "vbn", "{name}: first nmos gate on the reference diode");
                    }
                    continue;
                }
                assert_eq!(g, &format!("g{i}"));
                let mut top = d.clone();
                for j in 1..=a.diodes {
                    let dio = m.iter().find(|x| x.0 == format!("PA{i}_{j}")).unwrap();
                    assert_eq!(dio.4, top, "{name} diode {j} source");
                    assert_eq!(dio.2, dio.3, "diode-connected");
                    top = dio.2.clone();
                }
                assert_eq!(&top, g, "{name}: stack ends on the gate");
                let sink = m.iter().find(|x| x.0 == format!("NS{i}")).unwrap();
                assert_eq!(
                    (sink.2.as_str(), sink.3.as_str(), sink.4.as_str()),
                    (g.as_str(), "vbn", "vss")
                );
                assert!(c.elements.iter().any(|e| matches!(e,
                    Element::Cap { name: cn, plus, minus, .. } if *cn == format!("CG{i}") && plus == d && minus == g)));
            }
        }
    }
}

#[test]
fn limiter_and_reference_topology() {
    let c = build(5, "nmos");
    let m = mos(&c);
    let f = |n: &str| m.iter().find(|x| x.0 == n).unwrap().clone();
    let ml = f("ML");
    assert_eq!(
        (ml.2.as_str(), ml.3.as_str(), ml.4.as_str()),
        ("vout", "lg", "vss")
    );
    assert_eq!(f("PL1").4, "vout");
    let rn1 = f("MRN1");
    assert_eq!((rn1.2.as_str(), rn1.3.as_str()), ("vbn", "vbn"));
    let rp2 = f("MRP2");
    assert_eq!((rp2.2.as_str(), rp2.3.as_str()), ("vbn", "pb"));
    assert!(c.elements.iter().any(|e| matches!(e,
        Element::Res { name, a, b, bulk, .. } if name == "RREF" && a == "rs" && b == "vss" && bulk == "vss")));
}

#[test]
fn aux_spice_and_cdl_agree() {
    for first in ["nmos", "pmos"] {
        let c = build(5, first);
        let sp = netlist::spice(&c, "variants/tag.toml");
        let cd = netlist::cdl(&c, "variants/tag.toml").unwrap();
        let (sn, sp_ports, sdev, svs) = parse(&sp, false);
        let (cn, cd_ports, cdev, cvs) = parse(&cd, true);
        assert_eq!(sn, cn);
        assert_eq!(sp_ports, cd_ports);
        assert_eq!(sdev, cdev);
        assert!(svs.is_empty() && cvs.is_empty());
        let kit = c
            .elements
            .iter()
            .filter(|e| !matches!(e, Element::Comment(_)))
            .count();
        assert_eq!(sdev.len(), kit);
    }
}

/// aux.diode_bulk / aux.lim_diode_bulk: "drain" ties every aux / limiter diode bulk = drain (low
/// side), "source" ties it to the high side (the main drain node D for a one-diode stack).
#[test]
fn diode_bulk_options() {
    for (opt, want_src) in [("drain", false), ("source", true)] {
        let v = variant_from_str(
            TAG,
            &[
                format!("aux.diode_bulk=\"{opt}\""),
                format!("aux.lim_diode_bulk=\"{opt}\""),
            ],
        )
        .unwrap();
        let c = netlist::rectifier(&v);
        let m = mos(&c);
        let mut seen = (0, 0);
        for (name, _, d, _, s, b) in &m {
            // PA1_1 (first-gate diode of an nmos M1): drain = bulk = vss whatever the option
            if (name.starts_with("PA") && name != "PA1_1") || name.starts_with("PL") {
                let want = if want_src { s } else { d };
                assert_eq!(b, want, "{name} with bulk option {opt}");
                if name.starts_with("PA") { seen.0 += 1 } else { seen.1 += 1 }
            }
        }
        assert!(seen.0 > 0 && seen.1 > 0);
        if want_src && v.aux.as_ref().unwrap().diodes == 1 {
            // one-diode stack: the diode's n-well is the main device's drain = its own bulk net
            let m2 = m.iter().find(|x| x.0 == "M2").unwrap();
            let pa = m.iter().find(|x| x.0 == "PA2_1").unwrap();
            assert_eq!((pa.4.as_str(), pa.5.as_str()), (m2.2.as_str(), m2.5.as_str()));
        }
    }
    let e = variant_from_str(TAG, &["aux.diode_bulk=\"well\"".into()]).unwrap_err();
    assert_eq!(e.field, "aux.diode_bulk");
    assert!(e.msg.contains("drain") && e.msg.contains("source"), "{}", e.msg);
    let e = variant_from_str(TAG, &["aux.lim_diode_bulk=1".into()]).unwrap_err();
    assert_eq!(e.field, "aux.lim_diode_bulk");
}

/// aux.first_gate: "vbn" puts M1's gate on the reference diode (no PA1_1/MPG1/CG1), "diode" on g1.
#[test]
fn first_gate_options() {
    for (opt, want) in [("vbn", "vbn"), ("diode", "g1")] {
        let v = variant_from_str(TAG, &[format!("aux.first_gate=\"{opt}\"")]).unwrap();
        let c = netlist::rectifier(&v);
        let m = mos(&c);
        assert_eq!(m.iter().find(|x| x.0 == "M1").unwrap().3, want);
        assert_eq!(m.iter().any(|x| x.0 == "MPG1"), opt == "diode");
        assert_eq!(m.iter().any(|x| x.0 == "PA1_1"), opt == "diode");
    }
    let e = variant_from_str(TAG, &["aux.first_gate=\"x\"".into()]).unwrap_err();
    assert_eq!(e.field, "aux.first_gate");
    // MPG1 carries the sink current: W/L scaled from MRP1 by the sink-to-MRN1 ratio
    let a = variant_from_str(TAG, &[]).unwrap().aux.unwrap();
    let (w, l) = a.first_gate_source();
    let want = (a.ref_p_w_um / a.ref_p_l_um) * (a.sink_w_um / a.sink_l_um) / (a.ref_n_w_um / a.ref_n_l_um);
    assert!((w / l - want).abs() < 1e-3 * want, "{w}/{l} vs {want}");
}
