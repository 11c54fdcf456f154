//! `stagerect` command line.

use stagerect::{layout, lef, netlist, params};
use std::path::{Path, PathBuf};
use std::process::ExitCode;

const USAGE: &str = "\
usage:
  stagerect netlist <variant.toml> -o <outdir> [--set key=value ...] [--name NEW]
      write <outdir>/<name>.spice (simulation) and <outdir>/<name>.cdl (LVS):
      <name>_rect, and <name>_mon when the variant has a [monitor] table;
      no .cdl when the circuit holds an ideal element (hand-analysis variant);
      and <outdir>/<name>.manifest.json: every device with its model, sizes,
      terminals, role and bulk rule, every net with its role and stage, the
      n-well groups and the validated parameters (same circuit model)
  stagerect gds <variant.toml> -o <outdir> [--set ...] [--name NEW]
      write <outdir>/<name>.gds (top cell <name>_rect): device leaves from the
      kit PCells via pdk/leaves.py (klayout -zz -r, needs PDK_ROOT; leaves in
      <outdir>/leaves/), wells, rings, routing and pins drawn here
  stagerect lef <variant.toml> -o <outdir> [--set ...] [--name NEW]
      write <outdir>/<name>.lef: abstract of the same layout (pins rf, vout,
      vss on their metal, one OBS per metal layer)
  gds, lef and the CDL refuse a circuit with an ideal element (ideal source,
  R/C/L that is not a kit device): no ideal element in a signed-off block
  --cell rect|mon|top   (gds, lef) which cell: rect (default, <name>_rect in
                    <name>.gds), mon (<name>_mon in <name>_mon.gds, leaves in
                    <outdir>/leaves_mon/) or top (<name>: rect + mon side by
                    side in <name>_top.gds; netlist writes <name>_top.cdl)
  stagerect check <variant.toml> [--set key=value ...] [--name NEW]
      validate only, print `ok: <path>`
  stagerect --version
  stagerect --help

  --set key=value   override a dotted key before validation (value parsed as
                    TOML; a bare word is taken as a string), e.g. --set main.w_um=1.6
  --name NEW        same as --set name=NEW";

struct Args {
    cmd: String,
    variant: PathBuf,
    out: Option<PathBuf>,
    sets: Vec<String>,
    cell: String,
}

fn fail(msg: &str) -> ExitCode {
    eprintln!("stagerect: error: {msg}");
    ExitCode::from(1)
}

fn parse_args(argv: &[String]) -> Result<Args, String> {
    let cmd = argv
        .first()
        .ok_or("missing subcommand (try --help)")?
        .clone();
    let mut variant = None;
    let mut out = None;
    let mut sets = Vec::new();
    let mut cell = "rect".to_string();
    let mut it = argv[1..].iter();
    while let Some(a) = it.next() {
        let mut val = |flag: &str| it.next().cloned().ok_or(format!("{flag} needs a value"));
        match a.as_str() {
            "-o" | "--out" => out = Some(PathBuf::from(val(a)?)),
            "--set" => sets.push(val(a)?),
            "--cell" => cell = val(a)?,
            "--name" => sets.push(format!("name={}", toml::Value::String(val(a)?))),
            s if s.starts_with("--set=") => sets.push(s["--set=".len()..].to_string()),
            s if s.starts_with('-') && s.len() > 1 => return Err(format!("unknown option `{s}`")),
            s => {
                if variant.is_some() {
                    return Err(format!("unexpected argument `{s}`"));
                }
                variant = Some(PathBuf::from(s));
            }
        }
    }
    let variant = variant.ok_or("missing <variant.toml>")?;
    Ok(Args {
        cmd,
        variant,
        out,
        sets,
        cell,
    })
}

fn write_netlists(v: &params::Variant, src: &Path, out: &Path) -> Result<(), String> {
    let c = netlist::rectifier(v);
    let mon = netlist::monitor(v);
    let shown = src.display().to_string();
    let mut spice = netlist::spice(&c, &shown);
    if let Some(m) = &mon {
        spice += "\n";
        spice += &netlist::spice(m, &shown);
    }
    // The CDL (LVS netlist) only for a circuit of kit devices: the CDL writer
    // refuses an ideal element (hand-analysis variants); the simulation netlist
    // is still written for the hand-analysis benches.
    let cdl = netlist::cdl(&c, &shown).and_then(|mut cdl| {
        let mut files = Vec::new();
        if let Some(m) = &mon {
            cdl += "\n";
            cdl += &netlist::cdl(m, &shown)?;
            // top cell <name> (rectifier + monitor) for LVS, in its own file
            let top = cdl.clone() + "\n" + &netlist::top_cdl(&v.name, &c, m, &shown)?;
            files.push((format!("{}.cdl", v.name), cdl));
            files.push((format!("{}_top.cdl", v.name), top));
        } else {
            files.push((format!("{}.cdl", v.name), cdl));
        }
        Ok(files)
    });
    let manifest = netlist::manifest::to_json(v, &c, mon.as_ref())?;
    std::fs::create_dir_all(out).map_err(|e| format!("{}: cannot create: {e}", out.display()))?;
    let mut files = vec![(format!("{}.spice", v.name), spice), (format!("{}.manifest.json", v.name), manifest)];
    match cdl {
        Ok(f) => files.extend(f),
        Err(why) => {
            // a CDL left from an earlier run would no longer match the .spice beside it
            let mut stale = Vec::new();
            for f in [format!("{}.cdl", v.name), format!("{}_top.cdl", v.name)] {
                let p = out.join(f);
                if p.exists() {
                    std::fs::remove_file(&p).map_err(|e| format!("{}: cannot remove: {e}", p.display()))?;
                    stale.push(p.display().to_string());
                }
            }
            eprintln!(
                "stagerect: note: {}.cdl not written: the circuit holds ideal elements (simulation \
                 netlist only){} [{why}]",
                out.join(&v.name).display(),
                if stale.is_empty() { String::new() } else { format!("; removed stale {}", stale.join(", ")) }
            );
        }
    }
    for (f, text) in files {
        let p = out.join(f);
        std::fs::write(&p, text).map_err(|e| format!("{}: cannot write: {e}", p.display()))?;
    }
    Ok(())
}

/// Build the layout of `cell`. Every circuit of the cell is checked for ideal
/// elements first (`what`: GDS or LEF), before anything is written.
fn build_layout(
    v: &params::Variant,
    src: &Path,
    out: &Path,
    cell: &str,
    what: &str,
) -> Result<(netlist::Circuit, gds21::GdsLibrary), String> {
    let shown = src.display().to_string();
    let signable = |c: netlist::Circuit| netlist::check_signable(&c, &shown, what).map(|_| c);
    match cell {
        "rect" => build_cell(signable(netlist::rectifier(v))?, out, "leaves", false),
        "mon" => build_cell(signable(monitor_of(v)?)?, out, "leaves_mon", true),
        "top" => {
            let (rect, mon) = (signable(netlist::rectifier(v))?, signable(monitor_of(v)?)?);
            let (rc, rl) = build_cell(rect, out, "leaves", false)?;
            let (mc, ml) = build_cell(mon, out, "leaves_mon", true)?;
            let top = netlist::top_circuit(&v.name, &rc, &mc);
            let conn: Vec<(usize, &str, &str)> = netlist::top_connections(&rc, &mc);
            let lib = layout::mon::build_top(&top.name, &top.ports, &rl, &rc.name, &ml, &mc.name, &conn)?;
            Ok((top, lib))
        }
        _ => Err(format!("--cell {cell}: expected rect, mon or top")),
    }
}

fn monitor_of(v: &params::Variant) -> Result<netlist::Circuit, String> {
    netlist::monitor(v).ok_or(format!("variant {} has no [monitor] table", v.name))
}

fn build_cell(
    c: netlist::Circuit,
    out: &Path,
    leaves_dir: &str,
    block: bool,
) -> Result<(netlist::Circuit, gds21::GdsLibrary), String> {
    let specs = layout::leaf_specs(&c)?;
    let dir = out.join(leaves_dir);
    std::fs::create_dir_all(&dir).map_err(|e| format!("{}: cannot create: {e}", dir.display()))?;
    let spec = dir.join("spec.json");
    std::fs::write(&spec, layout::leaf_specs_json(&specs))
        .map_err(|e| format!("{}: cannot write: {e}", spec.display()))?;
    let script = std::env::var("STAGERECT_LEAVES").unwrap_or_else(|_| "pdk/leaves.py".into());
    layout::run_leaves(Path::new(&script), &spec, &dir)?;
    let leaves = layout::read_leaves(&dir, &specs)?;
    let lib = if block { layout::mon::build_block(&c, &leaves)? } else { layout::build(&c, &leaves)? };
    Ok((c, lib))
}

fn file_stem(v: &params::Variant, cell: &str) -> String {
    match cell {
        "rect" => v.name.clone(),
        _ => format!("{}_{cell}", v.name),
    }
}

fn write_gds(v: &params::Variant, src: &Path, out: &Path, cell: &str) -> Result<(), String> {
    let (_, lib) = build_layout(v, src, out, cell, "the GDS")?;
    let p = out.join(format!("{}.gds", file_stem(v, cell)));
    std::fs::write(&p, layout::to_bytes(&lib)?).map_err(|e| format!("{}: cannot write: {e}", p.display()))
}

fn main() -> ExitCode {
    let argv: Vec<String> = std::env::args().skip(1).collect();
    match argv.first().map(String::as_str) {
        Some("--version" | "-V") => {
            println!("stagerect {}", stagerect::VERSION);
            return ExitCode::SUCCESS;
        }
        Some("--help" | "-h") | None => {
            println!("{USAGE}");
            return if argv.is_empty() {
                ExitCode::from(2)
            } else {
                ExitCode::SUCCESS
            };
        }
        _ => {}
    }
    let args = match parse_args(&argv) {
        Ok(a) => a,
        Err(e) => return fail(&e),
    };
    if !["netlist", "check", "gds", "lef"].contains(&args.cmd.as_str()) {
        return fail(&format!("unknown subcommand `{}` (try --help)", args.cmd));
    }
    if args.cmd != "check" && args.out.is_none() {
        return fail(&format!("{} needs -o <outdir>", args.cmd));
    }
    // Validate everything before touching the output directory.
    let v = match params::load(&args.variant, &args.sets) {
        Ok(v) => v,
        Err(e) => return fail(&e.to_string()),
    };
    if args.cmd == "check" {
        println!("ok: {}", args.variant.display());
        return ExitCode::SUCCESS;
    }
    if args.cmd == "lef" {
        let out = args.out.as_deref().unwrap();
        let r = build_layout(&v, &args.variant, out, &args.cell, "the LEF").and_then(|(c, lib)| {
            let text = lef::to_string(&lef::abstract_of(&lib, &c.name, &c.ports)?)?;
            let p = out.join(format!("{}.lef", file_stem(&v, &args.cell)));
            std::fs::write(&p, text).map_err(|e| format!("{}: cannot write: {e}", p.display()))
        });
        return match r {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => fail(&e),
        };
    }
    if args.cmd == "gds" {
        return match write_gds(&v, &args.variant, args.out.as_deref().unwrap(), &args.cell) {
            Ok(()) => ExitCode::SUCCESS,
            Err(e) => fail(&e),
        };
    }
    match write_netlists(&v, &args.variant, args.out.as_deref().unwrap()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => fail(&e),
    }
}
