//! One internal circuit model and two writers:
//! [`spice`] (simulation, kit devices as `X` subckt calls, ideal sources kept)
//! and [`cdl`] (LVS for KLayout, `M`/`C`/`R` elements). The CDL writer and the
//! layout refuse a circuit that holds an ideal element ([`check_signable`]).
//!
//! Element naming: the model stores base names (`M2`, `CC1`, `CS1`, `VX2`).
//! The simulation writer prefixes `X` (`XM2`, `XCC1`); the CDL writer prefixes
//! the SPICE element letter (`MM2`, `CCC1`, `CCS1`, `R<name>`).

pub mod aux;
pub mod manifest;
pub mod monitor;
pub mod rectifier;

use serde::Serialize;
use std::collections::BTreeMap;

pub use monitor::monitor;
pub use rectifier::rectifier;

pub const PMOS_MODEL: &str = "sg13_hv_pmos";
pub const NMOS_MODEL: &str = "sg13_hv_nmos";
pub const CAP_MODEL: &str = "cap_cmim";
pub const RES_MODEL: &str = "rhigh";

/// The kit devices a signed-off block may hold. Anything else in a circuit
/// (an ideal V/I source, an R/C/L that is not one of these) is ideal.
pub const KIT_MODELS: [&str; 4] = [PMOS_MODEL, NMOS_MODEL, CAP_MODEL, RES_MODEL];

/// The project rule that [`check_signable`] enforces.
pub const NO_IDEAL_RULE: &str = "no ideal element stays in a signed-off block \
     (ideal sources, R or C only in hand-analysis variants and bench stimulus/load)";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum MosKind {
    Nmos,
    Pmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nmos => NMOS_MODEL,
            MosKind::Pmos => PMOS_MODEL,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Element {
    /// Kit hv MOS (sg13_hv_nmos / sg13_hv_pmos).
    Mos {
        name: String,
        kind: MosKind,
        d: String,
        g: String,
        s: String,
        b: String,
        w_um: f64,
        l_um: f64,
        ng: i64,
        m: i64,
    },
    /// Kit MIM capacitor cap_cmim.
    Cap {
        name: String,
        plus: String,
        minus: String,
        w_um: f64,
        l_um: f64,
        m: i64,
    },
    /// Kit rhigh resistor (monitor; not used by the rectifier).
    Res {
        name: String,
        a: String,
        b: String,
        bulk: String,
        w_um: f64,
        l_um: f64,
        bends: i64,
        m: i64,
    },
    /// Ideal DC voltage source (hand analysis only; not in LVS).
    IdealV {
        name: String,
        pos: String,
        neg: String,
        volts: f64,
        comment: String,
    },
    /// A comment line, e.g. a stage boundary.
    Comment(String),
}

/// What a device is for (the manifest's `role`). The builders state it when they make the device;
/// every consumer (layout, gates, benches, fault tests) reads it instead of guessing from names.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum DevRole {
    /// main-chain sg13_hv_pmos M2..M2N (bulk = drain), compensated by its gate net
    Chain,
    /// first device of the chain M1 (vss -> a1)
    First,
    /// diode of a Vx stack (drain -> gate of a main device), or of the first gate's bias
    AuxDiode,
    /// cap_cmim from a main device's drain to its gate (or the first gate to vss)
    GateCap,
    /// sg13_hv_nmos current sink of a main gate (gate vbn)
    GateSink,
    /// pmos mirror feeding the first gate's diode
    FirstGateSource,
    /// beta-multiplier reference (nmos, pmos mirror, rhigh)
    Reference,
    /// cap_cmim on the reference's vbn
    BiasCap,
    /// start-up of the reference
    Startup,
    /// shunt limiter at vout
    Limiter,
    /// coupling cap CCk (rf -> a_k)
    CouplingCap,
    /// storage cap CSk (b_k -> vss)
    StorageCap,
    /// ideal Vx source (hand-analysis variants only)
    VxSource,
    /// a device of the rail monitor (its `section` says which part)
    Monitor,
}

/// Per-device facts stated by the builder (the circuit model's half of the manifest).
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct DevInfo {
    pub role: DevRole,
    /// Dickson stage (1..=N) of a chain device, its caps and its Vx network
    #[serde(skip_serializing_if = "Option::is_none")]
    pub stage: Option<i64>,
    /// the gate net whose Vx compensates this device (main chain and first device)
    #[serde(skip_serializing_if = "Option::is_none")]
    pub compensated_by: Option<String>,
    /// the main device this element belongs to (aux diode, gate cap, gate sink, Vx source, first gate source)
    #[serde(skip_serializing_if = "Option::is_none")]
    pub serves: Option<String>,
    /// monitor part (bias, startup, reference, divider, comparator, lock, output)
    #[serde(skip_serializing_if = "Option::is_none")]
    pub section: Option<&'static str>,
    /// why a pmos bulk is not its drain (bulk = source, or another net); None for bulk = drain
    /// (the manifest writes it under the device's `bulk`)
    #[serde(skip)]
    pub bulk_reason: Option<String>,
}

impl DevInfo {
    pub fn new(role: DevRole) -> Self {
        DevInfo { role, stage: None, compensated_by: None, serves: None, section: None, bulk_reason: None }
    }
    pub fn stage(mut self, k: i64) -> Self {
        self.stage = Some(k);
        self
    }
    pub fn compensated_by(mut self, g: &str) -> Self {
        self.compensated_by = Some(g.into());
        self
    }
    pub fn serves(mut self, dev: &str) -> Self {
        self.serves = Some(dev.into());
        self
    }
    pub fn bulk_reason(mut self, why: &str) -> Self {
        self.bulk_reason = Some(why.into());
        self
    }
}

/// What a net is (the manifest's net `role`).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize)]
#[serde(rename_all = "snake_case")]
pub enum NetRole {
    /// RF input port
    Rf,
    /// pumped node a_k (coupling cap from rf)
    Pumped,
    /// storage node b_k (storage cap to vss)
    Storage,
    /// output (b_N)
    Vout,
    /// ground
    Vss,
    /// gate net of a main device (its Vx is drain - gate)
    Gate,
    /// inner node of a Vx diode stack
    AuxStack,
    /// reference bias net
    Bias,
    /// start-up net
    Startup,
    /// node of the shunt limiter
    Limiter,
    /// supply port of a block supplied from outside (the monitor's vdd)
    Supply,
    /// logic output port (the monitor's pg)
    Output,
    /// inner node of the monitor
    Internal,
}

/// Per-net facts stated by the builder.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct NetInfo {
    pub role: NetRole,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub stage: Option<i64>,
    /// the main device of a gate net or a Vx stack node
    #[serde(skip_serializing_if = "Option::is_none")]
    pub device: Option<String>,
    /// quasi-static anchor of a node of the rectifier when its output moves: "vss" (held), "vout"
    /// (moves with the output), a drain net (a gate moves with its drain, Vx kept); absent: the node
    /// scales with the output
    #[serde(skip_serializing_if = "Option::is_none")]
    pub follows: Option<String>,
}

impl NetInfo {
    pub fn new(role: NetRole) -> Self {
        NetInfo { role, stage: None, device: None, follows: None }
    }
    pub fn stage(mut self, k: i64) -> Self {
        self.stage = Some(k);
        self
    }
    pub fn device(mut self, d: &str) -> Self {
        self.device = Some(d.into());
        self
    }
    pub fn follows(mut self, n: &str) -> Self {
        self.follows = Some(n.into());
        self
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Circuit {
    /// Subckt name.
    pub name: String,
    /// Variant name the circuit was built from.
    pub variant: String,
    pub ports: Vec<String>,
    /// Extra header comment lines (without the leading `* `).
    pub notes: Vec<String>,
    pub elements: Vec<Element>,
    /// Role of every device, by element base name (stated by the builder)
    pub roles: BTreeMap<String, DevInfo>,
    /// Role of every net (stated by the builder)
    pub nets: BTreeMap<String, NetInfo>,
}

impl Element {
    /// Base name (None for a comment).
    pub fn name(&self) -> Option<&str> {
        match self {
            Element::Mos { name, .. } | Element::Cap { name, .. } | Element::Res { name, .. } | Element::IdealV { name, .. } => {
                Some(name)
            }
            Element::Comment(_) => None,
        }
    }

    /// Nets of the element's terminals, in terminal order (empty for a comment).
    pub fn nets(&self) -> Vec<&str> {
        match self {
            Element::Mos { d, g, s, b, .. } => vec![d, g, s, b],
            Element::Cap { plus, minus, .. } => vec![plus, minus],
            Element::Res { a, b, bulk, .. } => vec![a, b, bulk],
            Element::IdealV { pos, neg, .. } => vec![pos, neg],
            Element::Comment(_) => vec![],
        }
    }

    /// `None` for a kit device (its model is one of [`KIT_MODELS`]) or a
    /// comment; otherwise a short description of the ideal element.
    ///
    /// The match is exhaustive on purpose: a new element kind does not compile
    /// until it is classified here, so no future ideal element can slip into a
    /// CDL or a layout.
    pub fn ideal(&self) -> Option<String> {
        let not_kit = |name: &str, model: &str| {
            (!KIT_MODELS.contains(&model)).then(|| format!("{name} (model {model}, not a kit device)"))
        };
        match self {
            Element::Comment(_) => None,
            Element::Mos { name, kind, .. } => not_kit(name, kind.model()),
            Element::Cap { name, .. } => not_kit(name, CAP_MODEL),
            Element::Res { name, .. } => not_kit(name, RES_MODEL),
            Element::IdealV {
                name,
                pos,
                neg,
                volts,
                ..
            } => Some(format!("{name} (ideal V source {pos} {neg} {} V)", num(*volts))),
        }
    }
}

impl Circuit {
    /// Descriptions of the elements that are not kit devices, in netlist order.
    pub fn ideal_elements(&self) -> Vec<String> {
        self.elements.iter().filter_map(Element::ideal).collect()
    }

    pub fn has_ideal(&self) -> bool {
        self.elements.iter().any(|e| e.ideal().is_some())
    }

    /// Role of a net (None for a net the builder did not state).
    pub fn net_role(&self, net: &str) -> Option<NetRole> {
        self.nets.get(net).map(|n| n.role)
    }

    /// Err naming every element without a stated role, every net of an element without a stated
    /// role, and every stated role of something the circuit does not hold: the manifest must describe
    /// exactly the circuit.
    pub fn check_roles(&self) -> Result<(), String> {
        let mut bad = Vec::new();
        let mut names = std::collections::BTreeSet::new();
        let mut nets = std::collections::BTreeSet::new();
        for e in &self.elements {
            if let Some(n) = e.name() {
                names.insert(n);
                if !self.roles.contains_key(n) {
                    bad.push(format!("device {n} has no role"));
                }
                for t in e.nets() {
                    nets.insert(t);
                }
            }
        }
        for p in &self.ports {
            nets.insert(p);
        }
        for n in &nets {
            if !self.nets.contains_key(*n) {
                bad.push(format!("net {n} has no role"));
            }
        }
        for n in self.roles.keys() {
            if !names.contains(n.as_str()) {
                bad.push(format!("role stated for {n}, which the circuit does not hold"));
            }
        }
        for n in self.nets.keys() {
            if !nets.contains(n.as_str()) {
                bad.push(format!("role stated for net {n}, which no device touches"));
            }
        }
        if bad.is_empty() {
            Ok(())
        } else {
            Err(format!("{}: {}", self.name, bad.join("; ")))
        }
    }
}

/// Collects elements with their roles (the block builders).
#[derive(Default)]
pub(crate) struct Builder {
    pub el: Vec<Element>,
    pub roles: BTreeMap<String, DevInfo>,
    pub nets: BTreeMap<String, NetInfo>,
}

impl Builder {
    pub fn push(&mut self, e: Element, info: DevInfo) {
        let n = e.name().expect("a device").to_string();
        assert!(self.roles.insert(n.clone(), info).is_none(), "device {n} stated twice");
        self.el.push(e);
    }
    pub fn comment(&mut self, t: &str) {
        self.el.push(Element::Comment(t.into()));
    }
    /// State a net's role (the first statement of a net wins: a port named by its block first).
    pub fn net(&mut self, n: &str, info: NetInfo) {
        self.nets.entry(n.into()).or_insert(info);
    }
}

/// `Err` (one line naming `source`, the circuit, every ideal element and the
/// rule) when `c` holds an element that is not a kit device: `what` (a CDL, a
/// GDS, a LEF) must not be written for it.
pub fn check_signable(c: &Circuit, source: &str, what: &str) -> Result<(), String> {
    let ideal = c.ideal_elements();
    if ideal.is_empty() {
        return Ok(());
    }
    Err(format!(
        "{source}: refusing to write {what} of {}: it holds {} ideal element(s): {}; rule: {NO_IDEAL_RULE}",
        c.name,
        ideal.len(),
        ideal.join(", ")
    ))
}

/// A length in um as a SPICE number with the `u` suffix, shortest exact
/// decimal (0.4 -> `0.4u`, 16.0 -> `16u`).
pub fn um(x: f64) -> String {
    format!("{}u", num(x))
}

/// Shortest decimal that round-trips to the same f64.
pub fn num(x: f64) -> String {
    format!("{x}")
}

fn header(c: &Circuit, kind: &str, source: &str) -> String {
    let mut s = format!(
        "* stagerect {}: {kind} netlist of variant {}\n* generated from {source}, do not edit\n",
        env!("CARGO_PKG_VERSION"),
        c.variant,
    );
    for n in &c.notes {
        s += &format!("* {n}\n");
    }
    s
}

fn mos_line(prefix: &str, e: &Element) -> Option<String> {
    match e {
        Element::Mos {
            name,
            kind,
            d,
            g,
            s,
            b,
            w_um,
            l_um,
            ng,
            m,
        } => Some(format!(
            "{prefix}{name} {d} {g} {s} {b} {} w={} l={} ng={ng} m={m}",
            kind.model(),
            um(*w_um),
            um(*l_um)
        )),
        Element::Cap {
            name,
            plus,
            minus,
            w_um,
            l_um,
            m,
        } => Some(format!(
            "{prefix}{name} {plus} {minus} {CAP_MODEL} w={} l={} m={m}",
            um(*w_um),
            um(*l_um)
        )),
        Element::Res {
            name,
            a,
            b,
            bulk,
            w_um,
            l_um,
            bends,
            m,
        } => {
            if prefix == "R" && *bends > 0 {
                // LVS view: the kit's extractor reports a bent rhigh with a longer
                // segment length and ps=0.18u; write what it measures.
                let off = rhigh_lvs_offset_um(*w_um, *bends).unwrap_or_else(|| {
                    panic!(
                        "rhigh {name}: no measured LVS length offset for w={w_um} um, b={bends}; \
                         measure it with the kit's LVS and add it to RHIGH_LVS_OFFSETS"
                    )
                });
                Some(format!(
                    "{prefix}{name} {a} {b} {bulk} {RES_MODEL} w={} l={} ps=0.18u b={bends} m={m}",
                    um(*w_um),
                    um(((*l_um + off) * 1e6).round() / 1e6)
                ))
            } else {
                Some(format!(
                    "{prefix}{name} {a} {b} {bulk} {RES_MODEL} w={} l={} b={bends} m={m}",
                    um(*w_um),
                    um(*l_um)
                ))
            }
        }
        _ => None,
    }
}

/// A kit MOS element (shared constructor of the block builders).
#[allow(clippy::too_many_arguments)]
pub(crate) fn mos(
    name: String,
    kind: MosKind,
    d: &str,
    g: &str,
    s: &str,
    b: &str,
    w: f64,
    l: f64,
    ng: i64,
    m: i64,
) -> Element {
    Element::Mos {
        name,
        kind,
        d: d.into(),
        g: g.into(),
        s: s.into(),
        b: b.into(),
        w_um: w,
        l_um: l,
        ng,
        m,
    }
}

/// Segment-length offsets (um) that the kit's KLayout LVS extractor adds to a
/// bent rhigh drawn by the SG13_dev PCell, measured with the kit's own LVS on
/// leaves of each (w, bends) (docs/layout_notes.md). Independent of l.
pub const RHIGH_LVS_OFFSETS: &[(f64, i64, f64)] = &[
    (0.5, 1, 0.5),
    (0.5, 3, 0.845),
    (0.5, 9, 1.055),
    (1.0, 1, 1.0),
    (1.0, 3, 1.595),
    (1.0, 9, 1.955),
];

pub fn rhigh_lvs_offset_um(w_um: f64, bends: i64) -> Option<f64> {
    RHIGH_LVS_OFFSETS
        .iter()
        .find(|(w, b, _)| (*w - w_um).abs() < 1e-9 && *b == bends)
        .map(|(_, _, o)| *o)
}

/// Simulation netlist (ngspice with the kit's subckt models).
pub fn spice(c: &Circuit, source: &str) -> String {
    let mut s = header(c, "simulation", source);
    s += &format!(".subckt {} {}\n", c.name, c.ports.join(" "));
    for e in &c.elements {
        match e {
            Element::Comment(t) => s += &format!("* {t}\n"),
            Element::IdealV {
                name,
                pos,
                neg,
                volts,
                comment,
            } => {
                if !comment.is_empty() {
                    s += &format!("* {comment}\n");
                }
                s += &format!("{name} {pos} {neg} {}\n", num(*volts));
            }
            _ => s += &(mos_line("X", e).expect("kit device") + "\n"),
        }
    }
    s += &format!(".ends {}\n", c.name);
    s
}

/// LVS netlist (CDL for KLayout). Element letter + base name. A circuit that
/// holds an ideal element is refused ([`check_signable`]): an LVS netlist is
/// what a block is signed off against.
pub fn cdl(c: &Circuit, source: &str) -> Result<String, String> {
    check_signable(c, source, "the CDL (LVS netlist)")?;
    let mut s = header(c, "LVS (CDL)", source);
    s += &format!(".subckt {} {}\n", c.name, c.ports.join(" "));
    for e in &c.elements {
        match e {
            Element::Comment(t) => s += &format!("* {t}\n"),
            Element::IdealV { .. } => unreachable!("refused by check_signable"),
            Element::Mos { .. } => s += &(mos_line("M", e).unwrap() + "\n"),
            Element::Cap { .. } => s += &(mos_line("C", e).unwrap() + "\n"),
            Element::Res { .. } => s += &(mos_line("R", e).unwrap() + "\n"),
        }
    }
    s += &format!(".ends {}\n", c.name);
    Ok(s)
}

/// Top cell `<name>`: the rectifier and the monitor, the rectifier's output
/// is the monitor's supply. Ports: the rectifier's ports, then the monitor's
/// ports other than its supply and ground (`rf vout vss pg`). No elements: the
/// two instances are written by [`top_cdl`].
pub fn top_circuit(name: &str, rect: &Circuit, mon: &Circuit) -> Circuit {
    let mut ports = rect.ports.clone();
    for (_, _, net) in top_connections(rect, mon) {
        if !ports.iter().any(|q| q == net) {
            ports.push(net.to_string());
        }
    }
    Circuit {
        name: name.to_string(),
        variant: rect.variant.clone(),
        ports,
        notes: vec!["top: rectifier + rail monitor (monitor vdd = rectifier vout)".into()],
        elements: vec![],
        roles: BTreeMap::new(),
        nets: BTreeMap::new(),
    }
}

/// Net of each child port in the top cell: (child 0 = rectifier / 1 = monitor,
/// child port, top net). Rectifier ports keep their names; the monitor's vdd
/// is the rectifier's vout.
pub fn top_connections<'a>(rect: &'a Circuit, mon: &'a Circuit) -> Vec<(usize, &'a str, &'a str)> {
    let mut v: Vec<(usize, &str, &str)> = rect.ports.iter().map(|p| (0, p.as_str(), p.as_str())).collect();
    for p in &mon.ports {
        v.push((1, p.as_str(), if p == "vdd" { "vout" } else { p.as_str() }));
    }
    v
}

/// CDL of the top subckt (X-calls of the two child subckts, which must be in
/// the same file). Refused when either child holds an ideal element.
pub fn top_cdl(name: &str, rect: &Circuit, mon: &Circuit, source: &str) -> Result<String, String> {
    check_signable(rect, source, "the top-cell CDL")?;
    check_signable(mon, source, "the top-cell CDL")?;
    let top = top_circuit(name, rect, mon);
    let conn = top_connections(rect, mon);
    let mut s = header(&top, "LVS (CDL) top", source);
    s += &format!(".subckt {} {}\n", top.name, top.ports.join(" "));
    for (k, c) in [rect, mon].iter().enumerate() {
        let nets: Vec<&str> = c
            .ports
            .iter()
            .map(|p| conn.iter().find(|(ck, cp, _)| *ck == k && cp == p).unwrap().2)
            .collect();
        s += &format!("X{} {} {}\n", if k == 0 { "RECT" } else { "MON" }, nets.join(" "), c.name);
    }
    s += &format!(".ends {}\n", top.name);
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn um_is_shortest_exact() {
        assert_eq!(um(16.0), "16u");
        assert_eq!(um(0.40), "0.4u");
        assert_eq!(um(0.45), "0.45u");
        assert_eq!(um(44.665), "44.665u");
        assert_eq!(um(0.1 * 3.0), "0.30000000000000004u"); // exact, never rounded
    }

    fn small(extra: Vec<Element>) -> Circuit {
        let mut elements = vec![
            Element::Comment("c".into()),
            mos("M1".into(), MosKind::Pmos, "b", "g", "a", "b", 1.0, 0.4, 1, 1),
            Element::Cap {
                name: "CC1".into(),
                plus: "rf".into(),
                minus: "a".into(),
                w_um: 5.0,
                l_um: 5.0,
                m: 1,
            },
        ];
        elements.extend(extra);
        Circuit {
            name: "t_rect".into(),
            variant: "t".into(),
            ports: vec!["rf".into(), "vout".into(), "vss".into()],
            notes: vec![],
            elements,
            roles: BTreeMap::new(),
            nets: BTreeMap::new(),
        }
    }

    #[test]
    fn kit_only_circuit_is_signable() {
        let c = small(vec![]);
        assert!(!c.has_ideal());
        assert!(c.ideal_elements().is_empty());
        assert!(check_signable(&c, "x.toml", "a CDL").is_ok());
        let cd = cdl(&c, "x.toml").unwrap();
        assert!(cd.contains("MM1 b g a b sg13_hv_pmos w=1u l=0.4u ng=1 m=1\n"), "{cd}");
        assert!(cd.contains("CCC1 rf a cap_cmim w=5u l=5u m=1\n"), "{cd}");
    }

    #[test]
    fn cdl_refuses_an_ideal_source() {
        let c = small(vec![Element::IdealV {
            name: "VX1".into(),
            pos: "b".into(),
            neg: "g".into(),
            volts: 0.44,
            comment: String::new(),
        }]);
        assert!(c.has_ideal());
        assert_eq!(c.ideal_elements(), ["VX1 (ideal V source b g 0.44 V)"]);
        let e = cdl(&c, "variants/x.toml").unwrap_err();
        assert!(e.starts_with("variants/x.toml: refusing to write the CDL (LVS netlist) of t_rect"), "{e}");
        assert!(e.contains("1 ideal element(s): VX1 (ideal V source b g 0.44 V)"), "{e}");
        assert!(e.contains(NO_IDEAL_RULE), "{e}");
        assert!(!e.contains('\n'), "one line: {e}");
        // the top cell of such a rectifier is refused too
        assert!(top_cdl("t", &c, &small(vec![]), "variants/x.toml").is_err());
        // the simulation netlist keeps it
        assert!(spice(&c, "x.toml").contains("VX1 b g 0.44\n"));
    }

    #[test]
    fn res_line_formats() {
        let e = Element::Res {
            name: "R1".into(),
            a: "a".into(),
            b: "b".into(),
            bulk: "vss".into(),
            w_um: 0.5,
            l_um: 10.0,
            bends: 0,
            m: 1,
        };
        assert_eq!(
            mos_line("R", &e).unwrap(),
            "RR1 a b vss rhigh w=0.5u l=10u b=0 m=1"
        );
    }
}
