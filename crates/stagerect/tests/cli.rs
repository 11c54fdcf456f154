//! Runs the `stagerect` binary: bad cases fail cleanly, good case writes files.

mod common;
use common::*;
use std::process::Command;

fn bin() -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_stagerect"));
    c.current_dir(repo_root());
    c
}

/// (case file, field that the error must name)
const BAD: [(&str, &str); 15] = [
    ("bad_zero_stages.toml", "stages"),
    ("bad_l_below_min.toml", "main.l_um"),
    ("bad_negative_w.toml", "main.w_um"),
    ("bad_nonnumeric_w.toml", "main.w_um"),
    ("bad_unknown_key.toml", "main.foo"),
    ("bad_missing_field.toml", "load.r_ohm"),
    ("bad_w_per_finger.toml", "main.w_um"),
    ("bad_cap_too_big.toml", "caps.coupling_w_um"),
    ("bad_mode_aux.toml", "aux"),
    ("bad_aux_diode_l.toml", "aux.diode_l_um"),
    ("bad_aux_res_segment.toml", "aux.ref_res_l_um"),
    ("bad_aux_vx_given.toml", "compensation.vx_v"),
    ("bad_aux_unknown_key.toml", "aux.diode_m"),
    ("bad_aux_ratio.toml", "aux.ref_ratio"),
    ("bad_shunt_mode_aux.toml", "shunt"),
];

fn assert_one_line_error(stderr: &[u8], file: &str, field: &str) {
    let err = String::from_utf8_lossy(stderr);
    let lines: Vec<&str> = err.lines().collect();
    assert_eq!(lines.len(), 1, "expected one stderr line, got: {err}");
    let l = lines[0];
    assert!(l.starts_with("stagerect: error: "), "{l}");
    assert!(l.contains(file), "file name missing: {l}");
    assert!(
        l.contains(&format!("field `{field}`")),
        "field `{field}` missing: {l}"
    );
}

#[test]
fn bad_cases_fail_without_output() {
    for (case, field) in BAD {
        let path = format!("tests/cases/{case}");
        let out = fresh_dir(&format!("bad-{case}"));
        let r = bin()
            .args(["netlist", &path, "-o"])
            .arg(&out)
            .output()
            .unwrap();
        assert!(!r.status.success(), "{case} should fail");
        assert_one_line_error(&r.stderr, case, field);
        assert!(r.stdout.is_empty(), "{case}: stdout not empty");
        assert!(!out.exists(), "{case}: output dir was created");

        let r = bin().args(["check", &path]).output().unwrap();
        assert!(!r.status.success(), "{case} check should fail");
        assert_one_line_error(&r.stderr, case, field);
    }
}

#[test]
fn bad_rule_names_appear() {
    for (case, rule) in [
        ("bad_l_below_min.toml", "rule Gat.a4"),
        ("bad_cap_too_big.toml", "rule MIM.g"),
        ("bad_mode_aux.toml", "[aux] is required"),
        ("bad_aux_diode_l.toml", "rule Gat.a4"),
        ("bad_aux_res_segment.toml", "rule Rhi.f"),
        ("bad_unknown_key.toml", "unknown key"),
        (
            "bad_shunt_mode_aux.toml",
            "only for compensation.mode = \"ideal\"",
        ),
    ] {
        let r = bin()
            .args(["check", &format!("tests/cases/{case}")])
            .output()
            .unwrap();
        let err = String::from_utf8_lossy(&r.stderr);
        assert!(err.contains(rule), "{case}: {err}");
    }
}

#[test]
fn good_case_writes_both_netlists() {
    let out = fresh_dir("good");
    let r = bin()
        .args(["netlist", "variants/tag.toml", "-o"])
        .arg(&out)
        .output()
        .unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    assert!(r.stderr.is_empty());
    let spice = std::fs::read_to_string(out.join("tag.spice")).unwrap();
    let cdl = std::fs::read_to_string(out.join("tag.cdl")).unwrap();
    assert!(spice.contains(".subckt tag_rect rf vout vss\n"));
    assert!(spice.contains("* generated from variants/tag.toml, do not edit\n"));
    // tag.toml is mode = "aux": no ideal element, so the CDL is written (every element line
    // a kit device: tests/ideal.rs, which also covers the hand-analysis variant)
    assert!(cdl.contains(".subckt tag_rect rf vout vss\n"), "{cdl}");
    assert!(!spice.lines().any(|l| l.starts_with('V')));

    let r = bin().args(["check", "variants/tag.toml"]).output().unwrap();
    assert!(r.status.success());
    assert_eq!(
        String::from_utf8_lossy(&r.stdout),
        "ok: variants/tag.toml\n"
    );
}

#[test]
fn cli_output_is_deterministic() {
    let (a, b) = (fresh_dir("det-a"), fresh_dir("det-b"));
    for d in [&a, &b] {
        let r = bin()
            .args(["netlist", "variants/tag.toml", "-o"])
            .arg(d)
            .output()
            .unwrap();
        assert!(r.status.success());
    }
    for f in ["tag.spice", "tag.cdl"] {
        assert_eq!(
            std::fs::read(a.join(f)).unwrap(),
            std::fs::read(b.join(f)).unwrap(),
            "{f}"
        );
    }
}

#[test]
fn set_override_applies_and_is_validated() {
    let out = fresh_dir("set");
    let r = bin()
        .args([
            "netlist",
            "variants/tag.toml",
            "--set",
            "main.w_um=3.2",
            "--set",
            "stages=3",
            "--name",
            "tag_w1p6",
            "-o",
        ])
        .arg(&out)
        .output()
        .unwrap();
    assert!(r.status.success(), "{}", String::from_utf8_lossy(&r.stderr));
    let spice = std::fs::read_to_string(out.join("tag_w1p6.spice")).unwrap();
    assert!(spice.contains(".subckt tag_w1p6_rect rf vout vss\n"));
    assert!(
        spice.contains("XM2 b1 g2 a1 b1 sg13_hv_pmos w=3.2u l=0.4u ng=8 m=1\n"),
        "{spice}"
    );
    assert!(
        spice.contains("XM6 vout g6 a3 vout sg13_hv_pmos"),
        "{spice}"
    );
    assert!(!out.join("tag.spice").exists());

    // An override that breaks a rule is rejected like a file value.
    let out = fresh_dir("set-bad");
    let r = bin()
        .args([
            "netlist",
            "variants/tag.toml",
            "--set",
            "main.l_um=0.2",
            "-o",
        ])
        .arg(&out)
        .output()
        .unwrap();
    assert!(!r.status.success());
    assert_one_line_error(&r.stderr, "variants/tag.toml", "main.l_um");
    assert!(!out.exists());

    // Unknown key through --set.
    let r = bin()
        .args(["check", "variants/tag.toml", "--set", "main.wx=3"])
        .output()
        .unwrap();
    assert!(!r.status.success());
    assert_one_line_error(&r.stderr, "variants/tag.toml", "main.wx");
}

#[test]
fn version_and_usage_errors() {
    let r = bin().arg("--version").output().unwrap();
    assert!(r.status.success());
    assert_eq!(
        String::from_utf8_lossy(&r.stdout),
        format!("stagerect {}\n", env!("CARGO_PKG_VERSION"))
    );
    let r = bin()
        .args(["netlist", "variants/tag.toml"])
        .output()
        .unwrap();
    assert!(!r.status.success(), "netlist without -o must fail");
    let r = bin().args(["gds", "variants/tag.toml"]).output().unwrap();
    assert!(!r.status.success());
}
