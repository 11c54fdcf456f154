//! Helpers shared by the integration tests (included with `mod common`).
#![allow(dead_code)]

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

pub const TAG: &str = include_str!("../../../../variants/tag.toml");
/// Hand-analysis variant (ideal Vx sources).
pub const TAG_IDEAL: &str = include_str!("../../../../variants/tag_ideal.toml");

pub fn repo_root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A fresh, not yet existing directory path under cargo's test tmpdir.
pub fn fresh_dir(tag: &str) -> PathBuf {
    let d = Path::new(env!("CARGO_TARGET_TMPDIR"))
        .join(format!("stagerect-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    d
}

/// A kit device or ideal source read back from a netlist.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Dev {
    /// Base name (writer prefix removed), e.g. `M2`, `CC1`.
    pub name: String,
    pub model: String,
    pub nodes: Vec<String>,
    pub params: BTreeMap<String, String>,
}

pub const MODELS: [&str; 4] = ["sg13_hv_pmos", "sg13_hv_nmos", "cap_cmim", "rhigh"];

/// Tiny SPICE/CDL reader: returns (subckt name, ports, kit devices, ideal V sources).
/// `prefix` is what the writer puts before the base name (`X`, or the element letter).
pub fn parse(text: &str, cdl: bool) -> (String, Vec<String>, Vec<Dev>, Vec<Dev>) {
    let mut sub = None;
    let mut devs = Vec::new();
    let mut vs = Vec::new();
    let mut ended = false;
    for line in text.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let tok: Vec<&str> = line.split_whitespace().collect();
        let head = tok[0].to_ascii_lowercase();
        if head == ".subckt" {
            assert!(sub.is_none(), "nested subckt");
            sub = Some((
                tok[1].to_string(),
                tok[2..].iter().map(|s| s.to_string()).collect::<Vec<_>>(),
            ));
            continue;
        }
        if head == ".ends" {
            assert_eq!(tok.get(1).copied(), sub.as_ref().map(|s| s.0.as_str()));
            ended = true;
            continue;
        }
        assert!(sub.is_some() && !ended, "element outside subckt: {line}");
        let first = tok[0].chars().next().unwrap().to_ascii_uppercase();
        if first == 'V' {
            assert!(!cdl, "ideal source in CDL: {line}");
            assert_eq!(tok.len(), 4, "{line}");
            vs.push(Dev {
                name: tok[0].to_string(),
                model: "V".into(),
                nodes: vec![tok[1].into(), tok[2].into()],
                params: [("v".to_string(), tok[3].to_string())].into(),
            });
            continue;
        }
        let mi = tok
            .iter()
            .position(|t| MODELS.contains(t))
            .unwrap_or_else(|| panic!("no kit model: {line}"));
        let model = tok[mi].to_string();
        let expect_letter = if !cdl {
            'X'
        } else {
            match model.as_str() {
                "cap_cmim" => 'C',
                "rhigh" => 'R',
                _ => 'M',
            }
        };
        assert_eq!(first, expect_letter, "wrong element letter: {line}");
        let params = tok[mi + 1..]
            .iter()
            .map(|p| {
                let (k, v) = p.split_once('=').unwrap_or_else(|| panic!("bad param {p}"));
                (k.to_string(), v.to_string())
            })
            .collect();
        let mut params: BTreeMap<String, String> = params;
        if cdl && model == "rhigh" && params.contains_key("ps") {
            // undo the LVS view's extractor length offset (see netlist::RHIGH_LVS_OFFSETS)
            assert_eq!(params.remove("ps").as_deref(), Some("0.18u"), "{line}");
            let um = |v: &str| v.trim_end_matches('u').parse::<f64>().unwrap();
            let w = um(&params["w"]);
            let b: i64 = params["b"].parse().unwrap();
            let off = stagerect::netlist::rhigh_lvs_offset_um(w, b).expect("offset");
            let l = ((um(&params["l"]) - off) * 1e6).round() / 1e6;
            params.insert("l".into(), format!("{}u", l));
        }
        devs.push(Dev {
            name: tok[0][1..].to_string(),
            model,
            nodes: tok[1..mi].iter().map(|s| s.to_string()).collect(),
            params,
        });
    }
    assert!(ended, "no .ends");
    let (n, p) = sub.expect("no .subckt");
    devs.sort();
    vs.sort();
    (n, p, devs, vs)
}
