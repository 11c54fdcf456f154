//! Typed rectifier variant, read from TOML.
//!
//! Reading happens in three steps so every error can name the file and a
//! dotted field:
//! 1. the file is parsed into a plain `toml::Table`;
//! 2. `--set key=value` overrides are applied to that table;
//! 3. the table is deserialised into [`Variant`] (serde, strict keys) and then
//!    checked against the kit rules in [`Variant::validate`].

use serde::{Deserialize, Deserializer, Serialize};
use std::fmt;
use std::path::Path;

/// Tolerance for comparing user numbers against kit minimums (um).
const EPS: f64 = 1e-9;

/// hv PMOS minimum gate length, rule Gat.a4.
pub const L_MIN_HV_PMOS_UM: f64 = 0.40;
/// hv NMOS minimum gate length, rule Gat.a3.
pub const L_MIN_HV_NMOS_UM: f64 = 0.45;
/// Minimum width per finger of the hv MOS models.
pub const W_PER_FINGER_MIN_UM: f64 = 0.30;
/// cap_cmim minimum side, rule MIM.a.
pub const CMIM_SIDE_MIN_UM: f64 = 1.14;
/// cap_cmim maximum area, rule MIM.g.
pub const CMIM_AREA_MAX_UM2: f64 = 5625.0;
pub const STAGES_MAX: i64 = 20;

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Variant {
    pub name: String,
    pub description: String,
    pub stages: i64,
    #[serde(deserialize_with = "de_f64")]
    pub freq_hz: f64,
    pub operating: Operating,
    pub load: Load,
    pub main: MainDevice,
    pub first: FirstDevice,
    pub caps: Caps,
    pub compensation: Compensation,
    /// Auxiliary Vx network, reference and limiter sizes; required when
    /// `compensation.mode = "aux"` (see docs/aux_chain_design.md).
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub aux: Option<Aux>,
    /// Optional rail monitor (brown-out detector), emitted as `<name>_mon`.
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub monitor: Option<Monitor>,
    /// Optional shunt limiter at vout of a hand-analysis variant (`compensation.mode = "ideal"`
    /// only; the aux network has its own limiter, `aux.lim_*`).
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub shunt: Option<Shunt>,
}

/// Shunt limiter of a hand-analysis variant: `diodes` diode-connected sg13_hv_pmos in series from
/// vout down to vss (gate = drain = low side, bulk = source = high side: each diode in its own n-well),
/// all of one size, m = 1. Widths and lengths in um.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Shunt {
    /// number of diodes in the stack, integer 1..=20
    pub diodes: i64,
    #[serde(deserialize_with = "de_f64")]
    pub w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub l_um: f64,
    pub ng: i64,
}

impl Shunt {
    fn validate(&self) -> Result<(), FieldError> {
        if !(1..=20).contains(&self.diodes) {
            return Err(FieldError::new(
                "shunt.diodes",
                format!("{} is out of range 1..=20", self.diodes),
            ));
        }
        mos_checks(
            "shunt",
            self.w_um,
            self.l_um,
            self.ng,
            "sg13_hv_pmos",
            L_MIN_HV_PMOS_UM,
            "Gat.a4",
        )
    }
}

/// Rail monitor sizes (see docs/monitor_design.md). All lengths and widths in um.
/// Resistors are rhigh of width `res_w_um`, each drawn as one body with
/// `res_bends` bends, so each segment is `<total length> / (res_bends + 1)`.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Monitor {
    /// nmos mirrors, diff pair, reference diode (sg13_hv_nmos)
    #[serde(deserialize_with = "de_f64")]
    pub nmos_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub nmos_l_um: f64,
    /// pmos mirrors (sg13_hv_pmos)
    #[serde(deserialize_with = "de_f64")]
    pub pmos_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub pmos_l_um: f64,
    /// bias core and reference devices (MN1, MN2 per unit, MN3 / MP1, MP2, MP3): width and length;
    /// default: the nmos/pmos sizes above. The mirrors (MN6, MN7 from MN1; MPR, MPD from MP2) are
    /// ratioed by W/L against these devices; tag.toml runs the pmos core in moderate inversion (3/150)
    /// for matching, so its W/L differs from pmos_w/pmos_l (docs/monitor_design.md).
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub bias_nmos_w_um: Option<f64>,
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub bias_nmos_l_um: Option<f64>,
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub bias_pmos_w_um: Option<f64>,
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub bias_pmos_l_um: Option<f64>,
    /// beta-multiplier area ratio (multiplier of MN2)
    pub beta_ratio: i64,
    /// start-up pull-up pmos (two in series, w 0.3 um): length of each
    #[serde(deserialize_with = "de_f64")]
    pub startup_l_um: f64,
    /// reference-ready lock: pmos mirror length and nmos (w 0.5 um) length
    #[serde(deserialize_with = "de_f64")]
    pub ready_pmos_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub ready_nmos_l_um: f64,
    /// start-up delay: pmos mirror length charging the delay cap
    #[serde(deserialize_with = "de_f64")]
    pub delay_pmos_l_um: f64,
    /// start-up delay cap_cmim side (square)
    #[serde(deserialize_with = "de_f64")]
    pub delay_cap_side_um: f64,
    /// rhigh width and bends per resistor body
    #[serde(deserialize_with = "de_f64")]
    pub res_w_um: f64,
    pub res_bends: i64,
    /// total rhigh lengths: R1 (PTAT current), R2 (PTAT voltage), divider RT / RA / RS
    #[serde(deserialize_with = "de_f64")]
    pub r1_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub r2_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub rt_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub ra_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub rs_l_um: f64,
}

/// rhigh minimum width (GatPoly), rule Rhi.a.
pub const RHIGH_W_MIN_UM: f64 = 0.50;
/// rhigh minimum body (SalBlock) length, rule Rhi.f.
pub const RHIGH_L_MIN_UM: f64 = 0.50;

impl Monitor {
    /// Bias core / reference sizes (w, l) of nmos and pmos, defaulting to the general sizes.
    pub fn bias_sizes(&self) -> (f64, f64, f64, f64) {
        (
            self.bias_nmos_w_um.unwrap_or(self.nmos_w_um),
            self.bias_nmos_l_um.unwrap_or(self.nmos_l_um),
            self.bias_pmos_w_um.unwrap_or(self.pmos_w_um),
            self.bias_pmos_l_um.unwrap_or(self.pmos_l_um),
        )
    }

    /// Segment length of a resistor of total length `total` (um).
    pub fn seg(&self, total: f64) -> f64 {
        total / (self.res_bends + 1) as f64
    }

    fn validate(&self) -> Result<(), FieldError> {
        let f = |k: &str| format!("monitor.{k}");
        let lmin = |k: &str, v: f64, lmin: f64, model: &str, rule: &str| {
            positive(&f(k), v, "um")?;
            if v < lmin - EPS {
                return Err(FieldError::new(
                    f(k),
                    format!(
                        "{v} um is below the kit minimum {lmin:.2} um for {model} (rule {rule})"
                    ),
                ));
            }
            Ok(())
        };
        let n = "sg13_hv_nmos";
        let p = "sg13_hv_pmos";
        lmin(
            "nmos_w_um",
            self.nmos_w_um,
            W_PER_FINGER_MIN_UM,
            n,
            "model minimum width per finger",
        )?;
        lmin("nmos_l_um", self.nmos_l_um, L_MIN_HV_NMOS_UM, n, "Gat.a3")?;
        lmin(
            "pmos_w_um",
            self.pmos_w_um,
            W_PER_FINGER_MIN_UM,
            p,
            "model minimum width per finger",
        )?;
        lmin("pmos_l_um", self.pmos_l_um, L_MIN_HV_PMOS_UM, p, "Gat.a4")?;
        let (bnw, bnl, bpw, bpl) = self.bias_sizes();
        let wmin = "model minimum width per finger";
        lmin("bias_nmos_w_um", bnw, W_PER_FINGER_MIN_UM, n, wmin)?;
        lmin("bias_nmos_l_um", bnl, L_MIN_HV_NMOS_UM, n, "Gat.a3")?;
        lmin("bias_pmos_w_um", bpw, W_PER_FINGER_MIN_UM, p, wmin)?;
        lmin("bias_pmos_l_um", bpl, L_MIN_HV_PMOS_UM, p, "Gat.a4")?;
        lmin(
            "startup_l_um",
            self.startup_l_um,
            L_MIN_HV_PMOS_UM,
            p,
            "Gat.a4",
        )?;
        lmin(
            "ready_pmos_l_um",
            self.ready_pmos_l_um,
            L_MIN_HV_PMOS_UM,
            p,
            "Gat.a4",
        )?;
        lmin(
            "ready_nmos_l_um",
            self.ready_nmos_l_um,
            L_MIN_HV_NMOS_UM,
            n,
            "Gat.a3",
        )?;
        lmin(
            "delay_pmos_l_um",
            self.delay_pmos_l_um,
            L_MIN_HV_PMOS_UM,
            p,
            "Gat.a4",
        )?;
        if !(2..=64).contains(&self.beta_ratio) {
            return Err(FieldError::new(
                f("beta_ratio"),
                format!("{} is out of range 2..=64", self.beta_ratio),
            ));
        }
        let c = self.delay_cap_side_um;
        positive(&f("delay_cap_side_um"), c, "um")?;
        if c < CMIM_SIDE_MIN_UM - EPS {
            return Err(FieldError::new(
                f("delay_cap_side_um"),
                format!(
                    "{c} um is below the cap_cmim minimum side {CMIM_SIDE_MIN_UM} um (rule MIM.a)"
                ),
            ));
        }
        if c * c > CMIM_AREA_MAX_UM2 + EPS {
            return Err(FieldError::new(
                f("delay_cap_side_um"),
                format!(
                    "cap_cmim area {c} um x {c} um = {} um^2 exceeds the maximum {CMIM_AREA_MAX_UM2} um^2 (rule MIM.g)",
                    c * c
                ),
            ));
        }
        lmin("res_w_um", self.res_w_um, RHIGH_W_MIN_UM, "rhigh", "Rhi.a")?;
        if !(0..=100).contains(&self.res_bends) {
            return Err(FieldError::new(
                f("res_bends"),
                format!("{} is out of range 0..=100", self.res_bends),
            ));
        }
        for (k, v) in [
            ("r1_l_um", self.r1_l_um),
            ("r2_l_um", self.r2_l_um),
            ("rt_l_um", self.rt_l_um),
            ("ra_l_um", self.ra_l_um),
            ("rs_l_um", self.rs_l_um),
        ] {
            positive(&f(k), v, "um")?;
            let s = self.seg(v);
            if s < RHIGH_L_MIN_UM - EPS {
                return Err(FieldError::new(
                    f(k),
                    format!(
                        "segment length {v}/({}+1) = {s} um is below the rhigh minimum body length {RHIGH_L_MIN_UM:.2} um (rule Rhi.f)",
                        self.res_bends
                    ),
                ));
            }
        }
        Ok(())
    }
}

/// Auxiliary compensation network of `compensation.mode = "aux"` (docs/aux_chain_design.md).
/// All widths/lengths in um; every MOS is a single finger (ng = 1).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Aux {
    /// diode-connected sg13_hv_pmos (bulk = drain) per main gate, drain -> gate
    pub diodes: i64,
    #[serde(deserialize_with = "de_f64")]
    pub diode_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub diode_l_um: f64,
    /// cap_cmim gate-to-drain of every compensated main device
    #[serde(deserialize_with = "de_f64")]
    pub gate_cap_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub gate_cap_l_um: f64,
    /// sg13_hv_nmos current sink per gate (gate = vbn)
    #[serde(deserialize_with = "de_f64")]
    pub sink_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub sink_l_um: f64,
    /// beta multiplier: nmos diode MRN1 (w, l), MRN2 = ref_ratio x MRN1 (m)
    #[serde(deserialize_with = "de_f64")]
    pub ref_n_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub ref_n_l_um: f64,
    pub ref_ratio: i64,
    /// beta multiplier: pmos mirror MRP1/MRP2 (bulk = source = vout)
    #[serde(deserialize_with = "de_f64")]
    pub ref_p_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub ref_p_l_um: f64,
    /// beta multiplier resistor (rhigh, body vss): width, total length, bends
    #[serde(deserialize_with = "de_f64")]
    pub ref_res_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub ref_res_l_um: f64,
    pub ref_res_bends: i64,
    /// cap_cmim side (square) from vbn to vss
    #[serde(deserialize_with = "de_f64")]
    pub bias_cap_side_um: f64,
    /// start-up: zero-Vgs leak pull-up MSU and kick MS1 (sg13_hv_nmos)
    #[serde(deserialize_with = "de_f64")]
    pub startup_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub startup_l_um: f64,
    /// shunt limiter: lim_diodes pmos diodes (bulk = drain) vout -> lg, sink on lg,
    /// shunt sg13_hv_nmos ML (vout -> vss, gate lg)
    pub lim_diodes: i64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_diode_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_diode_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_sink_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_sink_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub lim_l_um: f64,
    pub lim_ng: i64,
    /// bulk of the per-gate aux diodes PA{i}_{j}: "drain" (default; low side, forward S-B = its Vsg)
    /// or "source" (high side; with one diode its n-well is the main drain node D, S-B = 0, the diode
    /// is then a scaled replica of the main device whose bulk also sits at D)
    #[serde(default)]
    pub diode_bulk: DiodeBulk,
    /// bulk of the limiter diodes PL{j}: "drain" (default) or "source" (no forward S-B bias, for diodes
    /// biased near their zero-temperature-coefficient point, Vsg ~ 0.8-1.2 V)
    #[serde(default)]
    pub lim_diode_bulk: DiodeBulk,
    /// gate bias of a first sg13_hv_nmos M1: "vbn" (default: the reference diode's Vgs) or "diode"
    /// (gate g1 = Vsg of one aux diode PA1_1 (bulk = drain = vss) fed by the pmos mirror MPG1 from pb at
    /// the sink current, with CG1 g1 -> vss: M1's Vx comes from the same diode as every other gate)
    #[serde(default)]
    pub first_gate: FirstGate,
    /// start-up pull-up of su: absent = MSU (zero-Vgs nmos leakage from vout, fA: the reference
    /// starts in a DC operating point but not within microseconds of a transient); set = two series
    /// sg13_hv_pmos MSUA/MSUB, w = startup_pullup_w_um, l = this length each, gates at vss, bulk = vout
    /// (documented exception, as MRP1/MRP2): tens of nA, the reference starts as soon as Vout
    /// passes about 0.6 V
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub startup_pullup_l_um: Option<f64>,
    #[serde(default, deserialize_with = "de_opt_f64", skip_serializing_if = "Option::is_none")]
    pub startup_pullup_w_um: Option<f64>,
    /// multiplier m of MSD (su -> vss, gate vbn, MRN1 size); it must out-sink the pull-up once the
    /// reference runs (default 1)
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub startup_sink_m: Option<i64>,
}

/// Gate bias of a first sg13_hv_nmos (see Aux::first_gate).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum FirstGate {
    #[default]
    Vbn,
    Diode,
}

/// Bulk connection of a diode-connected aux/limiter sg13_hv_pmos (gate = drain = low side).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum DiodeBulk {
    /// bulk = drain = gate (low side): the brief's default connection
    #[default]
    Drain,
    /// bulk = source (high side): documented exception, source-bulk junction at 0 V
    Source,
}

impl Aux {
    /// (w, l) of the pmos mirror MPG1 (from pb, MRP1's gate) that feeds the first-gate diode with the
    /// sink current: W/L = (ref_p W/L) x (sink W/L) / (ref_n W/L); below the minimum width the length grows.
    pub fn first_gate_source(&self) -> (f64, f64) {
        let ratio = (self.sink_w_um / self.sink_l_um) / (self.ref_n_w_um / self.ref_n_l_um);
        let w = self.ref_p_w_um * ratio;
        if w >= W_PER_FINGER_MIN_UM {
            ((w * 1000.0).round() / 1000.0, self.ref_p_l_um)
        } else {
            let l = self.ref_p_l_um * W_PER_FINGER_MIN_UM / w;
            (W_PER_FINGER_MIN_UM, (l * 1000.0).round() / 1000.0)
        }
    }

    /// width of the pmos start-up pull-up (default the minimum 0.30 um)
    pub fn startup_pullup_w(&self) -> f64 {
        self.startup_pullup_w_um.unwrap_or(W_PER_FINGER_MIN_UM)
    }

    pub fn res_seg(&self) -> f64 {
        self.ref_res_l_um / (self.ref_res_bends + 1) as f64
    }

    fn validate(&self) -> Result<(), FieldError> {
        let f = |k: &str| format!("aux.{k}");
        let p = "sg13_hv_pmos";
        let n = "sg13_hv_nmos";
        let wmin = |k: &str, v: f64, model: &str| -> Result<(), FieldError> {
            positive(&f(k), v, "um")?;
            if v < W_PER_FINGER_MIN_UM - EPS {
                return Err(FieldError::new(
                    f(k),
                    format!("{v} um is below the minimum {W_PER_FINGER_MIN_UM:.2} um for {model} (model minimum width per finger)"),
                ));
            }
            Ok(())
        };
        let lmin = |k: &str, v: f64, model: &str| -> Result<(), FieldError> {
            positive(&f(k), v, "um")?;
            let (lm, rule) = if model == p {
                (L_MIN_HV_PMOS_UM, "Gat.a4")
            } else {
                (L_MIN_HV_NMOS_UM, "Gat.a3")
            };
            if v < lm - EPS {
                return Err(FieldError::new(
                    f(k),
                    format!("{v} um is below the kit minimum {lm:.2} um for {model} (rule {rule})"),
                ));
            }
            Ok(())
        };
        let int = |k: &str, v: i64, lo: i64, hi: i64| -> Result<(), FieldError> {
            if !(lo..=hi).contains(&v) {
                return Err(FieldError::new(
                    f(k),
                    format!("{v} is out of range {lo}..={hi}"),
                ));
            }
            Ok(())
        };
        int("diodes", self.diodes, 1, 8)?;
        wmin("diode_w_um", self.diode_w_um, p)?;
        lmin("diode_l_um", self.diode_l_um, p)?;
        cap_side(
            "aux.gate_cap_w_um",
            "aux.gate_cap_l_um",
            self.gate_cap_w_um,
            self.gate_cap_l_um,
        )?;
        wmin("sink_w_um", self.sink_w_um, n)?;
        lmin("sink_l_um", self.sink_l_um, n)?;
        wmin("ref_n_w_um", self.ref_n_w_um, n)?;
        lmin("ref_n_l_um", self.ref_n_l_um, n)?;
        int("ref_ratio", self.ref_ratio, 2, 64)?;
        wmin("ref_p_w_um", self.ref_p_w_um, p)?;
        lmin("ref_p_l_um", self.ref_p_l_um, p)?;
        positive(&f("ref_res_w_um"), self.ref_res_w_um, "um")?;
        if self.ref_res_w_um < RHIGH_W_MIN_UM - EPS {
            return Err(FieldError::new(
                f("ref_res_w_um"),
                format!(
                    "{} um is below the kit minimum {RHIGH_W_MIN_UM:.2} um for rhigh (rule Rhi.a)",
                    self.ref_res_w_um
                ),
            ));
        }
        int("ref_res_bends", self.ref_res_bends, 0, 100)?;
        positive(&f("ref_res_l_um"), self.ref_res_l_um, "um")?;
        if self.res_seg() < RHIGH_L_MIN_UM - EPS {
            return Err(FieldError::new(
                f("ref_res_l_um"),
                format!(
                    "segment length {}/({}+1) = {} um is below the rhigh minimum body length {RHIGH_L_MIN_UM:.2} um (rule Rhi.f)",
                    self.ref_res_l_um, self.ref_res_bends, self.res_seg()
                ),
            ));
        }
        cap_side(
            "aux.bias_cap_side_um",
            "aux.bias_cap_side_um",
            self.bias_cap_side_um,
            self.bias_cap_side_um,
        )?;
        wmin("startup_w_um", self.startup_w_um, n)?;
        lmin("startup_l_um", self.startup_l_um, n)?;
        if let Some(l) = self.startup_pullup_l_um {
            lmin("startup_pullup_l_um", l, p)?;
        }
        if let Some(w) = self.startup_pullup_w_um {
            if self.startup_pullup_l_um.is_none() {
                return Err(FieldError::new(
                    f("startup_pullup_w_um"),
                    "only with startup_pullup_l_um (the pmos pull-up is enabled by its length)",
                ));
            }
            wmin("startup_pullup_w_um", w, p)?;
        }
        if let Some(m) = self.startup_sink_m {
            int("startup_sink_m", m, 1, 64)?;
        }
        int("lim_diodes", self.lim_diodes, 1, 20)?;
        wmin("lim_diode_w_um", self.lim_diode_w_um, p)?;
        lmin("lim_diode_l_um", self.lim_diode_l_um, p)?;
        wmin("lim_sink_w_um", self.lim_sink_w_um, n)?;
        lmin("lim_sink_l_um", self.lim_sink_l_um, n)?;
        lmin("lim_l_um", self.lim_l_um, n)?;
        if self.lim_ng < 1 {
            return Err(FieldError::new(
                f("lim_ng"),
                format!("{} must be an integer >= 1", self.lim_ng),
            ));
        }
        positive(&f("lim_w_um"), self.lim_w_um, "um")?;
        let wf = self.lim_w_um / self.lim_ng as f64;
        if wf < W_PER_FINGER_MIN_UM - EPS {
            return Err(FieldError::new(
                f("lim_w_um"),
                format!("width per finger lim_w_um/lim_ng = {wf:.4} um is below the minimum {W_PER_FINGER_MIN_UM:.2} um for {n} (model minimum width per finger)"),
            ));
        }
        Ok(())
    }
}

/// cap_cmim side and area checks for a pair of fields.
fn cap_side(fw: &str, fl: &str, w: f64, l: f64) -> Result<(), FieldError> {
    for (f, v) in [(fw, w), (fl, l)] {
        positive(f, v, "um")?;
        if v < CMIM_SIDE_MIN_UM - EPS {
            return Err(FieldError::new(
                f,
                format!(
                    "{v} um is below the cap_cmim minimum side {CMIM_SIDE_MIN_UM} um (rule MIM.a)"
                ),
            ));
        }
    }
    if w * l > CMIM_AREA_MAX_UM2 + EPS {
        return Err(FieldError::new(
            fw,
            format!(
                "cap_cmim area {w} um x {l} um = {} um^2 exceeds the maximum {CMIM_AREA_MAX_UM2} um^2 (rule MIM.g)",
                w * l
            ),
        ));
    }
    Ok(())
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Operating {
    #[serde(deserialize_with = "de_f64")]
    pub temp_min_c: f64,
    #[serde(deserialize_with = "de_f64")]
    pub temp_max_c: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Load {
    #[serde(deserialize_with = "de_f64")]
    pub r_ohm: f64,
    #[serde(deserialize_with = "de_f64")]
    pub c_out_pf: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct MainDevice {
    #[serde(deserialize_with = "de_f64")]
    pub w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub l_um: f64,
    pub ng: i64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum FirstKind {
    Nmos,
    Pmos,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct FirstDevice {
    pub device: FirstKind,
    #[serde(deserialize_with = "de_f64")]
    pub w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub l_um: f64,
    pub ng: i64,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Caps {
    #[serde(deserialize_with = "de_f64")]
    pub coupling_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub coupling_l_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub storage_w_um: f64,
    #[serde(deserialize_with = "de_f64")]
    pub storage_l_um: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum CompMode {
    Ideal,
    Aux,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Compensation {
    pub mode: CompMode,
    #[serde(default, deserialize_with = "de_opt_f64")]
    pub vx_v: Option<f64>,
}

/// Accept a TOML float or integer for a float field (`w_um = 16` is fine);
/// anything else (string, bool, ...) is a type error.
fn de_f64<'de, D: Deserializer<'de>>(d: D) -> Result<f64, D::Error> {
    struct V;
    impl serde::de::Visitor<'_> for V {
        type Value = f64;
        fn expecting(&self, f: &mut fmt::Formatter) -> fmt::Result {
            f.write_str("a number")
        }
        fn visit_f64<E>(self, v: f64) -> Result<f64, E> {
            Ok(v)
        }
        fn visit_i64<E>(self, v: i64) -> Result<f64, E> {
            Ok(v as f64)
        }
        fn visit_u64<E>(self, v: u64) -> Result<f64, E> {
            Ok(v as f64)
        }
    }
    d.deserialize_any(V)
}

fn de_opt_f64<'de, D: Deserializer<'de>>(d: D) -> Result<Option<f64>, D::Error> {
    de_f64(d).map(Some)
}

/// An error tied to one (dotted) field of the variant, or to the whole file.
#[derive(Debug, Clone, PartialEq)]
pub struct FieldError {
    /// Dotted path, e.g. `main.l_um`; empty for whole-file errors (syntax).
    pub field: String,
    pub msg: String,
}

impl FieldError {
    fn new(field: impl Into<String>, msg: impl Into<String>) -> Self {
        FieldError {
            field: field.into(),
            msg: msg.into(),
        }
    }
}

impl fmt::Display for FieldError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        if self.field.is_empty() {
            write!(f, "{}", self.msg)
        } else {
            write!(f, "field `{}`: {}", self.field, self.msg)
        }
    }
}

/// Error while loading a variant file: the file plus the field error.
#[derive(Debug, Clone, PartialEq)]
pub struct LoadError {
    pub path: String,
    pub err: FieldError,
}

impl fmt::Display for LoadError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{}: {}", self.path, self.err)
    }
}

impl std::error::Error for LoadError {}

/// Keep an error message on one line.
fn one_line(s: &str) -> String {
    s.split_whitespace().collect::<Vec<_>>().join(" ")
}

/// Parse TOML text into a table (syntax only).
pub fn parse_table(text: &str) -> Result<toml::Table, FieldError> {
    text.parse::<toml::Table>()
        .map_err(|e| FieldError::new("", format!("TOML syntax error: {}", one_line(e.message()))))
}

/// Apply one `key.path=value` override. The value is parsed as a TOML value;
/// if it is not valid TOML (e.g. a bare word) it is taken as a string.
pub fn apply_set(table: &mut toml::Table, spec: &str) -> Result<(), FieldError> {
    let (key, raw) = spec
        .split_once('=')
        .ok_or_else(|| FieldError::new("", format!("--set `{spec}`: expected key=value")))?;
    let key = key.trim();
    let raw = raw.trim();
    let parts: Vec<&str> = key.split('.').collect();
    if parts.iter().any(|p| p.is_empty()) {
        return Err(FieldError::new(key, format!("--set: bad key `{key}`")));
    }
    let value = match format!("v = {raw}").parse::<toml::Table>() {
        Ok(mut t) => t.remove("v").expect("key v present"),
        Err(_) => toml::Value::String(raw.to_string()),
    };
    let mut cur = table;
    for (i, p) in parts[..parts.len() - 1].iter().enumerate() {
        let entry = cur
            .entry(p.to_string())
            .or_insert_with(|| toml::Value::Table(toml::Table::new()));
        cur = match entry {
            toml::Value::Table(t) => t,
            _ => {
                return Err(FieldError::new(
                    parts[..=i].join("."),
                    "--set: not a table, cannot set a key inside it",
                ))
            }
        };
    }
    cur.insert(parts[parts.len() - 1].to_string(), value);
    Ok(())
}

/// Deserialise a table into a Variant, naming the failing field.
pub fn from_table(table: toml::Table) -> Result<Variant, FieldError> {
    serde_path_to_error::deserialize::<_, Variant>(table).map_err(|e| {
        let path = e.path().to_string();
        let path = if path == "." { String::new() } else { path };
        let msg = one_line(e.inner().message());
        // unknown / missing keys: the path is the enclosing table, the key
        // name is only in the message.
        let mut field = path.clone();
        for pre in ["unknown field `", "missing field `"] {
            if let Some(rest) = msg.strip_prefix(pre) {
                if let Some(k) = rest.split('`').next() {
                    // serde_path_to_error already ends the path with the
                    // key for unknown fields, not for missing ones.
                    field = if path.is_empty() {
                        k.to_string()
                    } else if path.rsplit('.').next() == Some(k) {
                        path.clone()
                    } else {
                        format!("{path}.{k}")
                    };
                }
            }
        }
        let msg = if msg.starts_with("unknown field") {
            format!("unknown key ({msg})")
        } else {
            msg
        };
        FieldError::new(field, msg)
    })
}

/// Parse, override, deserialise and validate a variant from text.
pub fn variant_from_str(text: &str, sets: &[String]) -> Result<Variant, FieldError> {
    let mut table = parse_table(text)?;
    for s in sets {
        apply_set(&mut table, s)?;
    }
    let v = from_table(table)?;
    v.validate()?;
    Ok(v)
}

/// Read and fully validate a variant file. Errors name the path as given.
pub fn load(path: &Path, sets: &[String]) -> Result<Variant, LoadError> {
    let shown = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|e| LoadError {
        path: shown.clone(),
        err: FieldError::new("", format!("cannot read file: {e}")),
    })?;
    variant_from_str(&text, sets).map_err(|err| LoadError { path: shown, err })
}

fn positive(field: &str, v: f64, unit: &str) -> Result<(), FieldError> {
    if v.is_finite() && v > 0.0 {
        Ok(())
    } else {
        Err(FieldError::new(field, format!("{v} {unit} must be > 0")))
    }
}

fn mos_checks(
    sec: &str,
    w: f64,
    l: f64,
    ng: i64,
    model: &str,
    lmin: f64,
    rule: &str,
) -> Result<(), FieldError> {
    positive(&format!("{sec}.w_um"), w, "um")?;
    positive(&format!("{sec}.l_um"), l, "um")?;
    if l < lmin - EPS {
        return Err(FieldError::new(
            format!("{sec}.l_um"),
            format!("{l} um is below the kit minimum {lmin:.2} um for {model} (rule {rule})"),
        ));
    }
    if ng < 1 {
        return Err(FieldError::new(
            format!("{sec}.ng"),
            format!("{ng} must be an integer >= 1"),
        ));
    }
    let wf = w / ng as f64;
    if wf < W_PER_FINGER_MIN_UM - EPS {
        return Err(FieldError::new(
            format!("{sec}.w_um"),
            format!(
                "width per finger w_um/ng = {w}/{ng} = {wf:.4} um is below the minimum {W_PER_FINGER_MIN_UM:.2} um for {model} (model minimum width per finger)"
            ),
        ));
    }
    Ok(())
}

fn cap_checks(which: &str, w: f64, l: f64) -> Result<(), FieldError> {
    for (f, v) in [
        (format!("caps.{which}_w_um"), w),
        (format!("caps.{which}_l_um"), l),
    ] {
        positive(&f, v, "um")?;
        if v < CMIM_SIDE_MIN_UM - EPS {
            return Err(FieldError::new(
                f,
                format!(
                    "{v} um is below the cap_cmim minimum side {CMIM_SIDE_MIN_UM} um (rule MIM.a)"
                ),
            ));
        }
    }
    let a = w * l;
    if a > CMIM_AREA_MAX_UM2 + EPS {
        return Err(FieldError::new(
            format!("caps.{which}_w_um"),
            format!(
                "cap_cmim area {w} um x {l} um = {a} um^2 exceeds the maximum {CMIM_AREA_MAX_UM2} um^2 (rule MIM.g)"
            ),
        ));
    }
    Ok(())
}

impl Variant {
    /// Check all values against the schema ranges and kit rules.
    pub fn validate(&self) -> Result<(), FieldError> {
        let n = &self.name;
        let ok_name = n.chars().next().is_some_and(|c| c.is_ascii_lowercase())
            && n.chars()
                .all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_');
        if !ok_name {
            return Err(FieldError::new(
                "name",
                format!("{n:?} must match [a-z][a-z0-9_]*"),
            ));
        }
        if !(1..=STAGES_MAX).contains(&self.stages) {
            return Err(FieldError::new(
                "stages",
                format!("{} is out of range 1..={STAGES_MAX}", self.stages),
            ));
        }
        positive("freq_hz", self.freq_hz, "Hz")?;
        let o = &self.operating;
        for (f, v) in [
            ("operating.temp_min_c", o.temp_min_c),
            ("operating.temp_max_c", o.temp_max_c),
        ] {
            if !v.is_finite() {
                return Err(FieldError::new(f, format!("{v} must be finite")));
            }
        }
        if o.temp_max_c <= o.temp_min_c {
            return Err(FieldError::new(
                "operating.temp_max_c",
                format!(
                    "{} C must be > temp_min_c ({} C)",
                    o.temp_max_c, o.temp_min_c
                ),
            ));
        }
        positive("load.r_ohm", self.load.r_ohm, "Ohm")?;
        positive("load.c_out_pf", self.load.c_out_pf, "pF")?;
        let m = &self.main;
        mos_checks(
            "main",
            m.w_um,
            m.l_um,
            m.ng,
            "sg13_hv_pmos",
            L_MIN_HV_PMOS_UM,
            "Gat.a4",
        )?;
        let f = &self.first;
        match f.device {
            FirstKind::Nmos => mos_checks(
                "first",
                f.w_um,
                f.l_um,
                f.ng,
                "sg13_hv_nmos",
                L_MIN_HV_NMOS_UM,
                "Gat.a3",
            )?,
            FirstKind::Pmos => mos_checks(
                "first",
                f.w_um,
                f.l_um,
                f.ng,
                "sg13_hv_pmos",
                L_MIN_HV_PMOS_UM,
                "Gat.a4",
            )?,
        }
        cap_checks("coupling", self.caps.coupling_w_um, self.caps.coupling_l_um)?;
        cap_checks("storage", self.caps.storage_w_um, self.caps.storage_l_um)?;
        match self.compensation.mode {
            CompMode::Aux => {
                if self.compensation.vx_v.is_some() {
                    return Err(FieldError::new(
                        "compensation.vx_v",
                        "only for mode = \"ideal\"; with mode = \"aux\" the [aux] network generates Vx",
                    ));
                }
                match &self.aux {
                    None => {
                        return Err(FieldError::new(
                            "aux",
                            "table [aux] is required when compensation.mode = \"aux\"",
                        ))
                    }
                    Some(a) => a.validate()?,
                }
            }
            CompMode::Ideal => match self.compensation.vx_v {
                None => {
                    return Err(FieldError::new(
                        "compensation.vx_v",
                        "required when mode = \"ideal\"",
                    ))
                }
                Some(vx) if !(0.0..=1.0).contains(&vx) => {
                    return Err(FieldError::new(
                        "compensation.vx_v",
                        format!("{vx} V is out of range 0 <= vx_v <= 1.0"),
                    ))
                }
                Some(_) => {
                    if let Some(a) = &self.aux {
                        a.validate()?;
                    }
                }
            },
        }
        if let Some(sh) = &self.shunt {
            if self.compensation.mode == CompMode::Aux {
                return Err(FieldError::new(
                    "shunt",
                    "table [shunt] is only for compensation.mode = \"ideal\" (hand-analysis variants); \
                     with mode = \"aux\" the [aux] network has its own shunt limiter (aux.lim_*)",
                ));
            }
            sh.validate()?;
        }
        if let Some(m) = &self.monitor {
            m.validate()?;
        }
        Ok(())
    }

    /// The ideal Vx in volts, if the compensation is ideal.
    pub fn ideal_vx(&self) -> Option<f64> {
        match self.compensation.mode {
            CompMode::Ideal => self.compensation.vx_v,
            CompMode::Aux => None,
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    pub const TAG: &str = include_str!("../../../variants/tag.toml");
    pub const TAG_IDEAL: &str = include_str!("../../../variants/tag_ideal.toml");

    #[test]
    fn tag_parses() {
        let v = variant_from_str(TAG, &[]).unwrap();
        assert_eq!(v.stages, 5);
        assert_eq!(v.main.w_um, 32.0);
        assert_eq!(v.first.device, FirstKind::Nmos);
        assert_eq!(v.compensation.mode, CompMode::Aux);
        assert_eq!(v.ideal_vx(), None);
        assert_eq!(v.aux.as_ref().unwrap().diodes, 1);
        let v = variant_from_str(TAG_IDEAL, &[]).unwrap();
        assert_eq!(v.main.w_um, 32.0);
        assert_eq!(v.ideal_vx(), Some(0.44));
    }

    #[test]
    fn integer_accepted_for_float() {
        let v =
            variant_from_str(TAG, &["main.w_um=16".into(), "freq_hz=920000000".into()]).unwrap();
        assert_eq!(v.main.w_um, 16.0);
        assert_eq!(v.freq_hz, 920e6);
    }

    #[test]
    fn float_rejected_for_integer() {
        let e = variant_from_str(TAG, &["main.ng=4.0".into()]).unwrap_err();
        assert_eq!(e.field, "main.ng");
        let e = variant_from_str(TAG, &["aux.diodes=2.0".into()]).unwrap_err();
        assert_eq!(e.field, "aux.diodes");
        let e = variant_from_str(TAG, &["main.ng=4.0".into()]).unwrap_err();
        assert_eq!(e.field, "main.ng");
    }

    #[test]
    fn string_rejected_for_float() {
        let e = variant_from_str(TAG, &["main.w_um=\"ten\"".into()]).unwrap_err();
        assert_eq!(e.field, "main.w_um");
    }

    #[test]
    fn set_override_applies_and_validates() {
        let v = variant_from_str(TAG, &["main.w_um=3.2".into(), "name=tag_b".into()]).unwrap();
        assert_eq!(v.main.w_um, 3.2);
        assert_eq!(v.name, "tag_b");
        let e = variant_from_str(TAG, &["main.l_um=0.2".into()]).unwrap_err();
        assert_eq!(e.field, "main.l_um");
        assert!(e.msg.contains("Gat.a4"), "{e}");
        let e = variant_from_str(TAG, &["main.bogus=1".into()]).unwrap_err();
        assert_eq!(e.field, "main.bogus");
        let e = variant_from_str(TAG, &["stages.x=1".into()]).unwrap_err();
        assert_eq!(e.field, "stages");
    }

    #[test]
    fn first_nmos_vs_pmos_length() {
        // 0.40 is fine for a pmos first device but below the nmos minimum.
        let e = variant_from_str(TAG, &["first.l_um=0.40".into()]).unwrap_err();
        assert_eq!(e.field, "first.l_um");
        assert!(e.msg.contains("Gat.a3"));
        variant_from_str(
            TAG,
            &["first.l_um=0.40".into(), "first.device=\"pmos\"".into()],
        )
        .unwrap();
    }

    #[test]
    fn missing_vx_for_ideal() {
        let t = TAG_IDEAL.replace("vx_v = 0.44", "");
        assert_ne!(t, TAG_IDEAL);
        let e = variant_from_str(&t, &[]).unwrap_err();
        assert_eq!(e.field, "compensation.vx_v");
    }

    #[test]
    fn name_pattern() {
        for bad in ["\"Tag\"", "\"1tag\"", "\"tag-x\"", "\"\""] {
            let e = variant_from_str(TAG, &[format!("name={bad}")]).unwrap_err();
            assert_eq!(e.field, "name", "{bad}");
        }
    }

    #[test]
    fn monitor_table() {
        let v = variant_from_str(TAG, &[]).unwrap();
        let m = v.monitor.as_ref().expect("tag has [monitor]");
        assert_eq!(m.res_w_um, 0.5);
        // without the table the variant is still valid
        let mut t = parse_table(TAG).unwrap();
        t.remove("monitor");
        let v = from_table(t).unwrap();
        v.validate().unwrap();
        assert!(v.monitor.is_none());
        for (set, field, rule) in [
            ("monitor.res_w_um=0.4", "monitor.res_w_um", "Rhi.a"),
            ("monitor.nmos_l_um=0.4", "monitor.nmos_l_um", "Gat.a3"),
            ("monitor.pmos_l_um=0.3", "monitor.pmos_l_um", "Gat.a4"),
            (
                "monitor.delay_cap_side_um=80",
                "monitor.delay_cap_side_um",
                "MIM.g",
            ),
            (
                "monitor.delay_cap_side_um=1",
                "monitor.delay_cap_side_um",
                "MIM.a",
            ),
            ("monitor.rs_l_um=4", "monitor.rs_l_um", "Rhi.f"),
        ] {
            let e = variant_from_str(TAG, &[set.into()]).unwrap_err();
            assert_eq!(e.field, field, "{set}");
            assert!(e.msg.contains(rule), "{set}: {e}");
        }
        let e = variant_from_str(TAG, &["monitor.bogus=1".into()]).unwrap_err();
        assert_eq!(e.field, "monitor.bogus");
        let e = variant_from_str(TAG, &["monitor.beta_ratio=8.0".into()]).unwrap_err();
        assert_eq!(e.field, "monitor.beta_ratio");
    }

    #[test]
    fn aux_table_rules() {
        for (set, field, rule) in [
            ("aux.diode_l_um=0.3", "aux.diode_l_um", "Gat.a4"),
            ("aux.sink_l_um=0.4", "aux.sink_l_um", "Gat.a3"),
            ("aux.diode_w_um=0.2", "aux.diode_w_um", "minimum width"),
            ("aux.gate_cap_w_um=300", "aux.gate_cap_w_um", "MIM.g"),
            ("aux.bias_cap_side_um=1", "aux.bias_cap_side_um", "MIM.a"),
            ("aux.ref_res_w_um=0.4", "aux.ref_res_w_um", "Rhi.a"),
            ("aux.ref_res_l_um=4", "aux.ref_res_l_um", "Rhi.f"),
            ("aux.lim_w_um=2", "aux.lim_w_um", "width per finger"),
            ("aux.diodes=0", "aux.diodes", "1..=8"),
            ("aux.lim_diodes=21", "aux.lim_diodes", "1..=20"),
            ("aux.ref_ratio=65", "aux.ref_ratio", "2..=64"),
            (
                "compensation.vx_v=0.4",
                "compensation.vx_v",
                "mode = \"ideal\"",
            ),
        ] {
            let e = variant_from_str(TAG, &[set.into()]).unwrap_err();
            assert_eq!(e.field, field, "{set}");
            assert!(e.msg.contains(rule), "{set}: {e}");
        }
        let mut t = parse_table(TAG).unwrap();
        t.remove("aux");
        let e = from_table(t).unwrap().validate().unwrap_err();
        assert_eq!(e.field, "aux");
        // ideal mode ignores (but still validates) an [aux] table
        let v = variant_from_str(
            TAG,
            &[
                "compensation.mode=\"ideal\"".into(),
                "compensation.vx_v=0.44".into(),
            ],
        )
        .unwrap();
        assert_eq!(v.ideal_vx(), Some(0.44));
    }

    #[test]
    fn shunt_table() {
        let ok = [
            "shunt.diodes=4".to_string(),
            "shunt.w_um=40".into(),
            "shunt.l_um=0.4".into(),
            "shunt.ng=10".into(),
        ];
        let v = variant_from_str(TAG_IDEAL, &ok).unwrap();
        let sh = v.shunt.as_ref().expect("shunt set");
        assert_eq!((sh.diodes, sh.w_um, sh.l_um, sh.ng), (4, 40.0, 0.4, 10));
        assert!(variant_from_str(TAG_IDEAL, &[]).unwrap().shunt.is_none());
        for (set, field, rule) in [
            ("shunt.diodes=0", "shunt.diodes", "1..=20"),
            ("shunt.diodes=21", "shunt.diodes", "1..=20"),
            ("shunt.l_um=0.3", "shunt.l_um", "Gat.a4"),
            ("shunt.ng=0", "shunt.ng", ">= 1"),
            ("shunt.w_um=2", "shunt.w_um", "width per finger"),
            ("shunt.w_um=-1", "shunt.w_um", "> 0"),
            ("shunt.bogus=1", "shunt.bogus", "unknown key"),
            ("shunt.diodes=4.0", "shunt.diodes", ""),
        ] {
            let mut sets = ok.to_vec();
            sets.push(set.into());
            let e = variant_from_str(TAG_IDEAL, &sets).unwrap_err();
            assert_eq!(e.field, field, "{set}");
            assert!(e.msg.contains(rule), "{set}: {e}");
        }
        // missing key
        let e = variant_from_str(TAG_IDEAL, &ok[..3]).unwrap_err();
        assert_eq!(e.field, "shunt.ng");
        // refused in mode aux, with a message naming the reason
        let e = variant_from_str(TAG, &ok).unwrap_err();
        assert_eq!(e.field, "shunt");
        assert!(
            e.msg.contains("only for compensation.mode = \"ideal\""),
            "{e}"
        );
        assert!(e.msg.contains("aux.lim_"), "{e}");
    }

    #[test]
    fn temp_order() {
        let e = variant_from_str(TAG, &["operating.temp_max_c=-50".into()]).unwrap_err();
        assert_eq!(e.field, "operating.temp_max_c");
    }
}
