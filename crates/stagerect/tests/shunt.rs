//! `[shunt]`: the shunt limiter of a hand-analysis variant (compensation.mode = "ideal"), netlisted
//! by the generator: k diode-connected sg13_hv_pmos ML1..MLk from vout down to vss, gate = drain =
//! the lower node, source = bulk = the upper node. Refused in mode "aux".

mod common;
use common::*;
use stagerect::netlist;
use stagerect::params::variant_from_str;
use std::process::Command;

fn shunt_sets(k: i64) -> Vec<String> {
    vec![
        format!("shunt.diodes={k}"),
        "shunt.w_um=40".into(),
        "shunt.l_um=0.4".into(),
        "shunt.ng=10".into(),
    ]
}

#[test]
fn shunt_lines_in_the_simulation_netlist() {
    let v = variant_from_str(TAG_IDEAL, &shunt_sets(3)).unwrap();
    let c = netlist::rectifier(&v);
    c.check_roles().unwrap();
    let sp = netlist::spice(&c, "variants/tag_ideal.toml");
    let ml: Vec<&str> = sp.lines().filter(|l| l.starts_with("XML")).collect();
    assert_eq!(
        ml,
        [
            "XML1 lim1 lim1 vout vout sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
            "XML2 lim2 lim2 lim1 lim1 sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
            "XML3 vss vss lim2 lim2 sg13_hv_pmos w=40u l=0.4u ng=10 m=1",
        ],
        "{sp}"
    );
    // after the stages, before .ends, behind its comment
    let i = sp
        .find("* --- shunt limiter: 3 diode-connected sg13_hv_pmos, bulk = source ---\nXML1 ")
        .expect("comment before XML1");
    assert!(i > sp.find("* --- stage 5 ---").unwrap());
    assert!(
        sp[i..].contains(
            "XML3 vss vss lim2 lim2 sg13_hv_pmos w=40u l=0.4u ng=10 m=1\n.ends tag_ideal_rect\n"
        ),
        "{sp}"
    );
    // the rest of the netlist is that of the variant without [shunt]
    let plain = netlist::spice(
        &netlist::rectifier(&variant_from_str(TAG_IDEAL, &[]).unwrap()),
        "variants/tag_ideal.toml",
    );
    let (_, _, d0, v0) = parse(&plain, false);
    let (_, _, d1, v1) = parse(&sp, false);
    assert_eq!(v0, v1);
    let extra: Vec<_> = d1
        .iter()
        .filter(|d| !d0.contains(d))
        .map(|d| d.name.as_str())
        .collect();
    assert_eq!(extra, ["ML1", "ML2", "ML3"]);
    assert_eq!(d1.len(), d0.len() + 3);

    // one diode: vout -> vss directly, no inner node
    let c = netlist::rectifier(&variant_from_str(TAG_IDEAL, &shunt_sets(1)).unwrap());
    c.check_roles().unwrap();
    let sp = netlist::spice(&c, "x");
    let ml: Vec<&str> = sp.lines().filter(|l| l.starts_with("XML")).collect();
    assert_eq!(
        ml,
        ["XML1 vss vss vout vout sg13_hv_pmos w=40u l=0.4u ng=10 m=1"]
    );
    assert!(!sp.contains("lim1"));
}

#[test]
fn shunt_in_the_manifest() {
    let v = variant_from_str(TAG_IDEAL, &shunt_sets(3)).unwrap();
    let c = netlist::rectifier(&v);
    let j: serde_json::Value =
        serde_json::from_str(&netlist::manifest::to_json(&v, &c, None).unwrap()).unwrap();
    let cell = &j["cells"][0];
    let lim: Vec<&serde_json::Value> = cell["devices"]
        .as_array()
        .unwrap()
        .iter()
        .filter(|d| d["role"] == "limiter")
        .collect();
    assert_eq!(lim.len(), 3);
    for (k, d) in lim.iter().enumerate() {
        assert_eq!(d["name"], format!("ML{}", k + 1));
        assert_eq!(d["bulk"]["rule"], "source", "{d}");
        assert!(
            d["bulk"]["reason"].as_str().unwrap().contains("own n-well"),
            "{d}"
        );
        assert_eq!(d["terminals"]["d"], d["terminals"]["g"]);
        assert_eq!(d["terminals"]["s"], d["terminals"]["b"]);
    }
    let nets: Vec<&str> = cell["nets"]
        .as_array()
        .unwrap()
        .iter()
        .filter(|n| n["role"] == "limiter")
        .map(|n| n["name"].as_str().unwrap())
        .collect();
    assert_eq!(nets, ["lim1", "lim2"]);
    assert_eq!(j["params"]["shunt"]["diodes"], 3);
}

#[test]
fn shunt_refused_in_mode_aux() {
    let e = variant_from_str(TAG, &shunt_sets(4)).unwrap_err();
    assert_eq!(e.field, "shunt");
    assert!(
        e.msg.contains("only for compensation.mode = \"ideal\""),
        "{e}"
    );
    // the same through the binary's --set: one line, nothing written
    let out = fresh_dir("shunt-aux");
    let mut args: Vec<String> = vec!["netlist".into(), "variants/tag.toml".into(), "-o".into()];
    args.push(out.display().to_string());
    for s in shunt_sets(4) {
        args.push("--set".into());
        args.push(s);
    }
    let r = Command::new(env!("CARGO_BIN_EXE_stagerect"))
        .current_dir(repo_root())
        .args(&args)
        .output()
        .unwrap();
    assert!(!r.status.success());
    let err = String::from_utf8_lossy(&r.stderr);
    assert_eq!(err.lines().count(), 1, "{err}");
    assert!(
        err.starts_with("stagerect: error: variants/tag.toml: field `shunt`: "),
        "{err}"
    );
    assert!(!out.exists());
}
