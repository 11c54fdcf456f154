//! Auxiliary compensation network of `compensation.mode = "aux"` (docs/aux_chain_design.md).
//!
//! Every compensated main sg13_hv_pmos M_i (drain D, gate g_i) gets
//! - a stack of `diodes` diode-connected sg13_hv_pmos from D down to g_i (PA{i}_{j}, bulk = drain =
//!   the low side of each diode), so Vx = D - g_i is the stack drop at the sink current;
//! - a cap_cmim CG{i} from D to g_i (bypass on DC drains, RF copy / DC block on pumped drains);
//! - an sg13_hv_nmos sink NS{i} (g_i -> vss, gate vbn), mirrored from the reference diode MRN1.
//!
//! Reference (supplied from vout): subthreshold beta multiplier MRN1 (diode, vbn), MRN2 (m = ref_ratio,
//! source rs), RREF (rhigh rs -> vss), pmos mirror MRP1 (diode, pb) / MRP2 (-> vbn); I = n VT ln(K) / R,
//! independent of vout. The two mirror pmos have bulk = source (vout): a non-diode pmos whose drain sits
//! volts below its source cannot carry bulk = drain (forward junction). Start-up: MSU (zero-Vgs leak
//! pull-up of su from vout), MSD (su -> vss, gate vbn) and MS1 (pb -> vss, gate su).
//! The first sg13_hv_nmos (M1) has its gate on vbn (Vgs of the reference diode), CBN filters vbn.
//!
//! Shunt limiter at vout: `lim_diodes` pmos diodes (PL{j}, bulk = drain) from vout down to lg, sink NSL
//! (lg -> vss, gate vbn) and the shunt ML (vout -> vss, gate lg): onset near
//! vout = lim_diodes * Vsg(I_sink) + Vth(ML).
use super::{Builder, DevInfo, DevRole, Element, MosKind, NetInfo, NetRole};
use crate::params::{Aux, DiodeBulk};

use super::mos;

fn cap(name: String, plus: &str, minus: &str, w: f64, l: f64) -> Element {
    Element::Cap {
        name,
        plus: plus.into(),
        minus: minus.into(),
        w_um: w,
        l_um: l,
        m: 1,
    }
}

/// Vx generator of one main device with index `idx` (stage `k`): drain node `d`, gate node `g`.
pub(crate) fn gate_bias(bl: &mut Builder, a: &Aux, idx: i64, k: i64, d: &str, g: &str) {
    let dev = format!("M{idx}");
    let mut top = d.to_string();
    for j in 1..=a.diodes {
        let bot = if j == a.diodes {
            g.to_string()
        } else {
            format!("x{idx}_{j}")
        };
        if j < a.diodes {
            bl.net(&bot, NetInfo::new(NetRole::AuxStack).stage(k).device(&dev));
        }
        // diode: drain = gate = low side, source = high side; bulk = drain (low side) or source
        let (bulk, why) = match a.diode_bulk {
            DiodeBulk::Drain => (bot.clone(), None),
            DiodeBulk::Source => (top.clone(), Some("aux.diode_bulk = \"source\": each diode in its own n-well at its high side")),
        };
        let mut info = DevInfo::new(DevRole::AuxDiode).stage(k).serves(&dev);
        if let Some(w) = why {
            info = info.bulk_reason(w);
        }
        bl.push(
            mos(format!("PA{idx}_{j}"), MosKind::Pmos, &bot, &bot, &top, &bulk, a.diode_w_um, a.diode_l_um, 1, 1),
            info,
        );
        top = bot;
    }
    bl.push(
        cap(format!("CG{idx}"), d, g, a.gate_cap_w_um, a.gate_cap_l_um),
        DevInfo::new(DevRole::GateCap).stage(k).serves(&dev),
    );
    bl.push(
        mos(format!("NS{idx}"), MosKind::Nmos, g, "vbn", "vss", "vss", a.sink_w_um, a.sink_l_um, 1, 1),
        DevInfo::new(DevRole::GateSink).stage(k).serves(&dev),
    );
}

/// Gate bias of a first sg13_hv_nmos M1 (aux.first_gate = "diode"): g1 sits one aux diode drop above
/// vss. PA1_1 (diode, drain = gate = bulk = vss, source g1), fed by MPG1 (pmos mirror of MRP1 from
/// vout, bulk = source as MRP1/MRP2) at the sink current; CG1 holds g1 against vss.
pub(crate) fn first_gate_bias(bl: &mut Builder, a: &Aux) {
    let (w, l) = a.first_gate_source();
    bl.push(
        mos("PA1_1".into(), MosKind::Pmos, "vss", "vss", "g1", "vss", a.diode_w_um, a.diode_l_um, 1, 1),
        DevInfo::new(DevRole::AuxDiode).stage(1).serves("M1"),
    );
    bl.push(
        mos("MPG1".into(), MosKind::Pmos, "g1", "pb", "vout", "vout", w, l, 1, 1),
        DevInfo::new(DevRole::FirstGateSource).stage(1).serves("M1").bulk_reason(MIRROR_BULK),
    );
    bl.push(
        cap("CG1".into(), "g1", "vss", a.gate_cap_w_um, a.gate_cap_l_um),
        DevInfo::new(DevRole::GateCap).stage(1).serves("M1"),
    );
}

/// Why the reference's pmos mirrors have bulk = source (vout).
const MIRROR_BULK: &str = "pmos mirror from vout: its drain sits volts below its source, so bulk = drain \
     would forward-bias the source junction; bulk = source = vout";

/// Reference, start-up and limiter (once per block).
pub(crate) fn bias_and_limiter(bl: &mut Builder, a: &Aux) {
    let n = MosKind::Nmos;
    let p = MosKind::Pmos;
    let r = || DevInfo::new(DevRole::Reference);
    let su = || DevInfo::new(DevRole::Startup);
    let lim = || DevInfo::new(DevRole::Limiter);
    bl.net("vbn", NetInfo::new(NetRole::Bias).follows("vss"));
    bl.net("rs", NetInfo::new(NetRole::Bias).follows("vss"));
    bl.net("pb", NetInfo::new(NetRole::Bias).follows("vout"));
    bl.net("su", NetInfo::new(NetRole::Startup).follows("vss"));
    bl.comment("--- reference: subthreshold beta multiplier from vout ---");
    bl.push(mos("MRN1".into(), n, "vbn", "vbn", "vss", "vss", a.ref_n_w_um, a.ref_n_l_um, 1, 1), r());
    bl.push(mos("MRN2".into(), n, "pb", "vbn", "rs", "vss", a.ref_n_w_um, a.ref_n_l_um, 1, a.ref_ratio), r());
    bl.push(
        Element::Res {
            name: "RREF".into(),
            a: "rs".into(),
            b: "vss".into(),
            bulk: "vss".into(),
            w_um: a.ref_res_w_um,
            l_um: a.res_seg(),
            bends: a.ref_res_bends,
            m: 1,
        },
        r(),
    );
    bl.push(mos("MRP1".into(), p, "pb", "pb", "vout", "vout", a.ref_p_w_um, a.ref_p_l_um, 1, 1), r().bulk_reason(MIRROR_BULK));
    bl.push(mos("MRP2".into(), p, "vbn", "pb", "vout", "vout", a.ref_p_w_um, a.ref_p_l_um, 1, 1), r().bulk_reason(MIRROR_BULK));
    bl.push(cap("CBN".into(), "vbn", "vss", a.bias_cap_side_um, a.bias_cap_side_um), DevInfo::new(DevRole::BiasCap));
    bl.comment("--- start-up ---");
    match a.startup_pullup_l_um {
        None => bl.push(mos("MSU".into(), n, "vout", "su", "su", "vss", a.startup_w_um, a.startup_l_um, 1, 1), su()),
        Some(l) => {
            // two long pmos in series, gates at vss, n-wells at vout (bulk = source of MSUB)
            let w = a.startup_pullup_w();
            let why = "long start-up pull-up from vout: both n-wells at vout, the highest potential";
            bl.net("sa", NetInfo::new(NetRole::Startup));
            bl.push(mos("MSUB".into(), p, "sa", "vss", "vout", "vout", w, l, 1, 1), su().bulk_reason(why));
            bl.push(mos("MSUA".into(), p, "su", "vss", "sa", "vout", w, l, 1, 1), su().bulk_reason(why));
        }
    }
    bl.push(
        mos("MSD".into(), n, "su", "vbn", "vss", "vss", a.ref_n_w_um, a.ref_n_l_um, 1, a.startup_sink_m.unwrap_or(1)),
        su(),
    );
    bl.push(mos("MS1".into(), n, "pb", "su", "vss", "vss", a.startup_w_um, a.startup_l_um, 1, 1), su());
    bl.comment("--- shunt limiter at vout ---");
    let mut top = "vout".to_string();
    for j in 1..=a.lim_diodes {
        let bot = if j == a.lim_diodes {
            "lg".to_string()
        } else {
            format!("l{j}")
        };
        bl.net(&bot, NetInfo::new(NetRole::Limiter));
        let (bulk, why) = match a.lim_diode_bulk {
            DiodeBulk::Drain => (bot.clone(), None),
            DiodeBulk::Source => (top.clone(), Some("aux.lim_diode_bulk = \"source\": each diode in its own n-well at its high side")),
        };
        let mut info = lim();
        if let Some(w) = why {
            info = info.bulk_reason(w);
        }
        bl.push(mos(format!("PL{j}"), p, &bot, &bot, &top, &bulk, a.lim_diode_w_um, a.lim_diode_l_um, 1, 1), info);
        top = bot;
    }
    bl.push(mos("NSL".into(), n, "lg", "vbn", "vss", "vss", a.lim_sink_w_um, a.lim_sink_l_um, 1, 1), lim());
    bl.push(mos("ML".into(), n, "vout", "lg", "vss", "vss", a.lim_w_um, a.lim_l_um, a.lim_ng, 1), lim());
}
