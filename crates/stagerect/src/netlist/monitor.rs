//! Rail monitor (brown-out detector) builder, subckt `<name>_mon vdd pg vss`.
//!
//! Topology (docs/monitor_design.md):
//! - bias: subthreshold beta multiplier MP1/MP2, MN1 (diode), MN2 (x beta_ratio) with R1; the bias
//!   pmos are long (bias_pmos_l_um, W/L 1/50: moderate inversion) so that the MP3/MP2 mirror matches;
//!   start-up MS1A/MS1B (weak pull-up of su), MS2 (gate vr: su low once the reference is up),
//!   MS3 (pulls pb down while su is high);
//! - reference vr = Vgs(MN3) + I*R2 (MP3 mirror);
//! - divider RT/RA/RS from the rail, MH shorts RS while PG is low (hysteresis);
//! - comparator MN4/MN5 pair, MP4/MP5 load, MN6 tail, MP6/MN7 second stage (o2 high = good);
//! - reference-ready lock: MPR mirror vs MNR (gate vr) in series with MND (gate nd);
//!   nd is a start-up delay (MPD mirror charging CD, reset by MNDR while the bias is dead);
//!   while nr is high MNQ holds o2 low; MNQ2 holds o2 low while the bias is dead (su high);
//! - skewed inverters MP8/MN8 (pgb) and MP9/MN9 (pg) that default to PG low at a low rail.
//!
//! Every sg13_hv_pmos has bulk = vdd, every sg13_hv_nmos bulk = vss, every rhigh body = vss.

use super::{Builder, Circuit, DevInfo, DevRole, Element, MosKind, NetInfo, NetRole};
use crate::params::{Monitor, Variant};

/// Width of the lock and delay current sources MPR, MPD (gate pb, mirrored from MP2). The bias core
/// pmos run at W/L 1/50 (moderate inversion, for mirror matching), so these small side currents
/// come from narrow, long devices: their current is set by the length (ready_pmos_l_um, delay_pmos_l_um).
const AUX_PMOS_W_UM: f64 = 0.3;

/// Start-up sense device MS2 (gate vr): width and length.
const MS2_W_UM: f64 = 1.0;
const MS2_L_UM: f64 = 2.0;

/// Comparator tail MN6 and second-stage sink MN7: units of the bias current (mirrors of MN1). Two units
/// cut the extracted cell's lag on a 0.3 s threshold ramp only from 9 to 7 mV for +7 nA of Iq: one unit,
/// and the thresholds are measured on a ramp slow enough to be static (analysis/checkmon.py RAMP_TR).
const COMP_M: i64 = 1;

struct B {
    bl: Builder,
    /// the part of the monitor the next devices belong to (set by `c`)
    section: &'static str,
}

/// Why every pmos of the monitor has its bulk at vdd.
const MON_BULK: &str = "monitor: every pmos in one n-well at vdd, the block's highest potential";

#[allow(clippy::too_many_arguments)]
impl B {
    #[allow(clippy::too_many_arguments)]
    fn mos(
        &mut self,
        name: &str,
        kind: MosKind,
        d: &str,
        g: &str,
        s: &str,
        w: f64,
        l: f64,
        m: i64,
    ) {
        let b = match kind {
            MosKind::Pmos => "vdd",
            MosKind::Nmos => "vss",
        };
        let mut info = self.info();
        if kind == MosKind::Pmos && d != "vdd" {
            info = info.bulk_reason(MON_BULK);
        }
        self.bl.push(super::mos(name.into(), kind, d, g, s, b, w, l, 1, m), info);
    }
    fn p(&mut self, name: &str, d: &str, g: &str, s: &str, w: f64, l: f64, m: i64) {
        self.mos(name, MosKind::Pmos, d, g, s, w, l, m)
    }
    fn n(&mut self, name: &str, d: &str, g: &str, s: &str, w: f64, l: f64, m: i64) {
        self.mos(name, MosKind::Nmos, d, g, s, w, l, m)
    }
    fn info(&self) -> DevInfo {
        let mut i = DevInfo::new(DevRole::Monitor);
        i.section = Some(self.section);
        i
    }
    fn r(&mut self, name: &str, a: &str, b: &str, mon: &Monitor, total: f64) {
        let info = self.info();
        self.bl.push(Element::Res {
            name: name.into(),
            a: a.into(),
            b: b.into(),
            bulk: "vss".into(),
            w_um: mon.res_w_um,
            l_um: mon.seg(total),
            bends: mon.res_bends,
            m: 1,
        }, info);
    }
    /// A section comment; `section` names the part for the devices that follow.
    fn c(&mut self, section: &'static str, t: &str) {
        self.section = section;
        self.bl.comment(t);
    }
}

/// Build the monitor of a variant, or `None` when it has no `[monitor]` table.
pub fn monitor(v: &Variant) -> Option<Circuit> {
    let m = v.monitor.as_ref()?;
    let (nw, nl, pw, pl) = (m.nmos_w_um, m.nmos_l_um, m.pmos_w_um, m.pmos_l_um);
    let (bnw, bnl, bpw, bpl) = m.bias_sizes();
    let mut b = B { bl: Builder::default(), section: "bias" };
    b.c("bias", "--- bias: beta multiplier, I = n*UT*ln(beta_ratio)/R1 ---");
    b.p("MP1", "n1", "pb", "vdd", bpw, bpl, 1);
    b.p("MP2", "pb", "pb", "vdd", bpw, bpl, 1);
    b.n("MN1", "n1", "n1", "vss", bnw, bnl, 1);
    b.n("MN2", "pb", "n1", "ns", bnw, bnl, m.beta_ratio);
    b.r("R1", "ns", "vss", m, m.r1_l_um);
    b.c("startup", "--- start-up ---");
    b.p("MS1A", "su", "vss", "sa", 0.3, m.startup_l_um, 1);
    b.p("MS1B", "sa", "vss", "vdd", 0.3, m.startup_l_um, 1);
    // MS2 (gate vr) must sink MS1's ~0.1 uA at a 3.3 V rail. Gate vr, not n1: vr swings to ~0.75 V
    // once the bias is up (n1 only to 0.3 V at 125 C), so a small device wins at -40 C and 3.3 V
    // and leaks little at 125 C while the bias is dead (su must then rise to kick the bias).
    b.n("MS2", "su", "vr", "vss", MS2_W_UM, MS2_L_UM, 1);
    b.n("MS3", "pb", "su", "vss", 0.3, 2.0, 1);
    b.c("reference", "--- reference vr = Vgs(MN3) + I*R2 ---");
    b.p("MP3", "vr", "pb", "vdd", bpw, bpl, 1);
    b.r("R2", "vr", "vr2", m, m.r2_l_um);
    b.n("MN3", "vr2", "vr2", "vss", bnw, bnl, 1);
    b.c("divider", "--- divider with hysteresis (MH shorts RS while PG is low) ---");
    b.r("RT", "vdd", "tap", m, m.rt_l_um);
    b.r("RA", "tap", "h", m, m.ra_l_um);
    b.r("RS", "h", "vss", m, m.rs_l_um);
    b.n("MH", "h", "pgb", "vss", 1.0, 1.0, 1);
    b.c("comparator", "--- comparator (o2 high = rail good) ---");
    b.n("MN4", "d4", "vr", "tl", nw, nl, 2);
    b.n("MN5", "o1", "tap", "tl", nw, nl, 2);
    b.n("MN6", "tl", "n1", "vss", nw, nl, COMP_M);
    b.p("MP4", "d4", "d4", "vdd", pw, pl, 1);
    b.p("MP5", "o1", "d4", "vdd", pw, pl, 1);
    b.p("MP6", "o2", "o1", "vdd", pw, pl, 1);
    b.n("MN7", "o2", "n1", "vss", nw, nl, COMP_M);
    b.c("lock", "--- reference-ready lock with start-up delay ---");
    b.p("MPR", "nr", "pb", "vdd", AUX_PMOS_W_UM, m.ready_pmos_l_um, 1);
    b.n("MNR", "nr", "vr", "nx", 0.5, m.ready_nmos_l_um, 1);
    b.n("MND", "nx", "nd", "vss", 0.5, 2.0, 1);
    b.p("MPD", "nd", "pb", "vdd", AUX_PMOS_W_UM, m.delay_pmos_l_um, 1);
    let info = b.info();
    b.bl.push(Element::Cap {
        name: "CD".into(),
        plus: "nd".into(),
        minus: "vss".into(),
        w_um: m.delay_cap_side_um,
        l_um: m.delay_cap_side_um,
        m: 1,
    }, info);
    b.n("MNDR", "nd", "su", "vss", 0.5, 20.0, 1);
    b.n("MNQ2", "o2", "su", "vss", 1.0, 4.0, 1);
    b.n("MNQ", "o2", "nr", "vss", 1.0, 1.0, 1);
    b.c("output", "--- output: skewed inverters, PG low by default ---");
    b.p("MP8", "pgb", "o2", "vdd", 2.0, 0.5, 1);
    b.n("MN8", "pgb", "o2", "vss", 0.5, 4.0, 1);
    b.p("MP9", "pg", "pgb", "vdd", 0.5, 4.0, 1);
    b.n("MN9", "pg", "pgb", "vss", 2.0, 0.5, 1);
    b.bl.net("vdd", NetInfo::new(NetRole::Supply));
    b.bl.net("pg", NetInfo::new(NetRole::Output));
    b.bl.net("vss", NetInfo::new(NetRole::Vss));
    let inner: Vec<String> = b.bl.el.iter().flat_map(|e| e.nets()).map(String::from).collect();
    for n in inner {
        b.bl.net(&n, NetInfo::new(NetRole::Internal));
    }
    Some(Circuit {
        name: format!("{}_mon", v.name),
        variant: v.name.clone(),
        ports: vec!["vdd".into(), "pg".into(), "vss".into()],
        notes: vec![
            "rail monitor (brown-out detector): pg high = rail above the rising threshold".into(),
            format!(
                "rhigh w={} um, {} bends per body; segment = total length / {}",
                m.res_w_um,
                m.res_bends,
                m.res_bends + 1
            ),
        ],
        elements: b.bl.el,
        roles: b.bl.roles,
        nets: b.bl.nets,
    })
}
