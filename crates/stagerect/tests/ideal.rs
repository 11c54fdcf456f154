//! No ideal element can be signed off: `gds`, `lef` and the CDL writer refuse a
//! circuit that holds an ideal element (variants/tag_ideal.toml: ideal Vx
//! sources), decided from the circuit's element list; `netlist` still writes
//! the simulation netlist of such a variant, without a CDL.

mod common;
use common::*;
use stagerect::netlist::{self, Element};
use stagerect::params::variant_from_str;
use std::path::Path;
use std::process::{Command, Output};

const RULE: &str = "no ideal element stays in a signed-off block";

fn run(args: &[&str], out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_stagerect"))
        .current_dir(repo_root())
        // a leaf generator that does not exist: should the refusal ever be bypassed,
        // no KLayout run starts (and the checks below fail on the message)
        .env("STAGERECT_LEAVES", "tests/cases/no_such_leaves.py")
        .args(args)
        .arg("-o")
        .arg(out)
        .output()
        .unwrap()
}

fn files_in(d: &Path) -> Vec<String> {
    let mut v: Vec<String> = std::fs::read_dir(d)
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    v.sort();
    v
}

fn assert_refused(r: &Output, what: &str, case: &str) {
    assert!(!r.status.success(), "{case}: must exit non-zero");
    assert!(r.stdout.is_empty(), "{case}: stdout not empty");
    let err = String::from_utf8_lossy(&r.stderr);
    let lines: Vec<&str> = err.lines().collect();
    assert_eq!(lines.len(), 1, "{case}: expected one stderr line, got: {err}");
    let l = lines[0];
    assert!(
        l.starts_with(&format!(
            "stagerect: error: variants/tag_ideal.toml: refusing to write {what} of "
        )),
        "{case}: {l}"
    );
    assert!(l.contains("_rect: it holds 10 ideal element(s): "), "{case}: {l}");
    for k in 1..=10 {
        assert!(l.contains(&format!("VX{k} (ideal V source ")), "{case}: VX{k} missing: {l}");
    }
    assert!(l.contains("VX1 (ideal V source g1 vss 0.44 V)"), "{case}: {l}");
    assert!(l.contains(&format!("rule: {RULE}")), "{case}: {l}");
}

#[test]
fn gds_and_lef_refuse_the_ideal_variant_and_write_nothing() {
    for (cmd, what) in [("gds", "the GDS"), ("lef", "the LEF")] {
        for cell in ["rect", "top"] {
            let case = format!("{cmd} --cell {cell}");
            // output directory absent: not created
            let out = fresh_dir(&format!("ideal-{cmd}-{cell}"));
            let r = run(&[cmd, "variants/tag_ideal.toml", "--cell", cell], &out);
            assert_refused(&r, what, &case);
            assert!(!out.exists(), "{case}: output dir was created");
            // output directory present: left empty (no leaves, no spec.json, no .gds/.lef)
            std::fs::create_dir_all(&out).unwrap();
            let r = run(&[cmd, "variants/tag_ideal.toml", "--cell", cell], &out);
            assert_refused(&r, what, &case);
            assert!(files_in(&out).is_empty(), "{case}: wrote {:?}", files_in(&out));
        }
    }
}

#[test]
fn refusal_is_decided_by_the_elements_not_the_name() {
    // the same ideal circuit under a name without "ideal" is refused all the same
    let out = fresh_dir("ideal-renamed");
    let r = run(&["gds", "variants/tag_ideal.toml", "--name", "plain"], &out);
    assert!(!r.status.success());
    let err = String::from_utf8_lossy(&r.stderr);
    assert!(err.contains("refusing to write the GDS of plain_rect"), "{err}");
    assert!(err.contains(RULE), "{err}");
    assert!(!out.exists());

    // an ideal element added to the kit-only (aux) circuit is caught by the CDL writer and the layout
    let v = variant_from_str(TAG, &[]).unwrap();
    let mut c = netlist::rectifier(&v);
    assert!(netlist::cdl(&c, "variants/tag.toml").is_ok());
    assert!(stagerect::layout::leaf_specs(&c).is_ok());
    c.elements.push(Element::IdealV {
        name: "VTEST".into(),
        pos: "vout".into(),
        neg: "vss".into(),
        volts: 1.0,
        comment: String::new(),
    });
    let e = netlist::cdl(&c, "variants/tag.toml").unwrap_err();
    assert!(e.contains("1 ideal element(s): VTEST (ideal V source vout vss 1 V)"), "{e}");
    let e = stagerect::layout::leaf_specs(&c).unwrap_err();
    assert!(e.contains("VTEST") && e.contains(RULE), "{e}");
}

#[test]
fn netlist_of_the_ideal_variant_writes_the_spice_but_no_cdl() {
    let out = fresh_dir("ideal-netlist");
    // a CDL left by an earlier run must not stay beside the new .spice
    std::fs::create_dir_all(&out).unwrap();
    std::fs::write(out.join("tag_ideal.cdl"), "* stale\n").unwrap();
    let r = run(&["netlist", "variants/tag_ideal.toml"], &out);
    let err = String::from_utf8_lossy(&r.stderr);
    assert!(r.status.success(), "{err}");
    assert_eq!(files_in(&out), ["tag_ideal.manifest.json", "tag_ideal.spice"]);
    let spice = std::fs::read_to_string(out.join("tag_ideal.spice")).unwrap();
    assert!(spice.contains(".subckt tag_ideal_rect rf vout vss\n"), "{spice}");
    assert!(spice.lines().any(|l| l == "VX1 g1 vss 0.44"), "{spice}");
    assert!(spice.contains(".subckt tag_ideal_mon vdd pg vss\n"), "{spice}");
    let lines: Vec<&str> = err.lines().collect();
    assert_eq!(lines.len(), 1, "{err}");
    assert!(lines[0].starts_with("stagerect: note: "), "{err}");
    assert!(err.contains("tag_ideal.cdl not written: the circuit holds ideal elements"), "{err}");
    assert!(err.contains("removed stale"), "{err}");
    assert!(err.contains(RULE), "{err}");

    // again, nothing stale: the same note without the removal
    let r = run(&["netlist", "variants/tag_ideal.toml"], &out);
    let err = String::from_utf8_lossy(&r.stderr);
    assert!(r.status.success(), "{err}");
    assert!(err.contains("tag_ideal.cdl not written") && !err.contains("stale"), "{err}");
    assert_eq!(files_in(&out), ["tag_ideal.manifest.json", "tag_ideal.spice"]);
}

/// Every element line of a CDL is a kit device: M (hv MOS), C (cap_cmim),
/// R (rhigh), or (top cell) X of a subckt defined in the same file.
fn assert_kit_only(cdl: &str, file: &str) -> usize {
    let subckts: Vec<&str> = cdl
        .lines()
        .filter_map(|l| l.strip_prefix(".subckt "))
        .map(|l| l.split_whitespace().next().unwrap())
        .collect();
    let mut n = 0;
    for l in cdl.lines().map(str::trim) {
        if l.is_empty() || l.starts_with('*') || l.starts_with('.') {
            continue;
        }
        assert!(!l.starts_with('+'), "{file}: continuation line: {l}");
        let tok: Vec<&str> = l.split_whitespace().collect();
        let ok = match tok[0].chars().next().unwrap().to_ascii_uppercase() {
            'M' => tok.len() > 5 && ["sg13_hv_pmos", "sg13_hv_nmos"].contains(&tok[5]),
            'C' => tok.len() > 3 && tok[3] == "cap_cmim",
            'R' => tok.len() > 4 && tok[4] == "rhigh",
            'X' => subckts.contains(tok.last().unwrap()),
            _ => false,
        };
        assert!(ok, "{file}: not a kit device: {l}");
        n += 1;
    }
    n
}

#[test]
fn tag_still_gets_its_cdl_of_kit_devices_only() {
    let out = fresh_dir("ideal-tag");
    let r = run(&["netlist", "variants/tag.toml"], &out);
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    assert!(r.stderr.is_empty(), "{}", String::from_utf8_lossy(&r.stderr));
    assert_eq!(files_in(&out), ["tag.cdl", "tag.manifest.json", "tag.spice", "tag_top.cdl"]);
    let cdl = std::fs::read_to_string(out.join("tag.cdl")).unwrap();
    assert!(cdl.contains(".subckt tag_rect rf vout vss\n"));
    assert!(cdl.contains(".subckt tag_mon vdd pg vss\n"));
    let v = variant_from_str(TAG, &[]).unwrap();
    let (rect, mon) = (netlist::rectifier(&v), netlist::monitor(&v).unwrap());
    assert!(rect.ideal_elements().is_empty() && mon.ideal_elements().is_empty());
    let devices = |c: &netlist::Circuit| c.elements.iter().filter(|e| !matches!(e, Element::Comment(_))).count();
    assert_eq!(assert_kit_only(&cdl, "tag.cdl"), devices(&rect) + devices(&mon));
    let top = std::fs::read_to_string(out.join("tag_top.cdl")).unwrap();
    assert_eq!(assert_kit_only(&top, "tag_top.cdl"), devices(&rect) + devices(&mon) + 2);
}
