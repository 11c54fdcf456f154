"""Hand calculation of the optimum compensation voltage Vx (zareianjahromi2022, sec. 3).

Device parameters are extracted from DC sweeps of one sg13_hv_pmos (bench
``benches/dc_subvt.cir``) at the tag variant's W/L, for tt/ff/ss x -40/27/125 C:

n (subthreshold slope factor)
    From the steepest part of ln|Id| vs |Vgs| in weak inversion, bulk = source,
    |Vds| = 1.0 V: the local slope d ln Id / d|Vgs| is computed point by point,
    the window is the contiguous range around the steepest point where the
    local n stays within 5 % of its minimum, and n = 1/(VT * slope of a linear
    least-squares fit of ln Id over that window).  The rms residual of that fit
    (in ln units) and the span in decades are reported: they check that the
    current really is exponential there.

Vth and mu*Cox (square law, saturation)
    Maximum-slope extrapolation of sqrt(Id) vs |Vgs| at |Vds| = 1.0 V, bulk =
    source: at the |Vgs| where d sqrt(Id)/d|Vgs| is largest (moderate/strong
    inversion, before mobility degradation and series resistance bend the
    curve), the tangent's intercept with the |Vgs| axis is Vth and its slope k
    gives mu*Cox = 2 k^2 L/W (Id = mu*Cox/2 W/L (|Vgs|-Vth)^2).
    Why this and not a fit over a fixed range: a short-channel PSP device has no
    range where sqrt(Id) is exactly linear; the tangent at the inflection point
    is the standard, parameter-free definition (the saturation analogue of the
    linear-extrapolation method), it does not need a guessed Vth to place the
    window, and it is the same operation at every corner/temperature.  The
    resulting mu*Cox is an effective value at the largest-slope overdrive
    (a few hundred mV), i.e. it already includes mobility degradation at
    that bias.  |Vgs| is limited to <= |Vds| + 0.6 V so the device stays in
    saturation.

I0 (the paper's prefactor)
    I0 = Cox*mu*(n-1)*VT^2*W/L.  As a consistency check the extrapolated
    subthreshold line is evaluated at |Vgs| = Vth (``i0_sub``): if the paper's
    model described the device, i0_sub/I0 would be ~1.

The bench also records the rectifier's bulk = drain connection at |Vds| = 0.1 V
(the conduction regime: source-bulk junction forward biased by |Vds|): n_bd and
the subthreshold shift dvth_bd (positive = lower effective threshold than
bulk = source at the same |Vds|).  At |Vds| = 1.0 V the bulk = drain copy has
its source-bulk junction forward biased by 1 V (hundreds of uA of junction
current); it is recorded but not used.

Optimum Vx (single stage, eqs (3)-(5), subthreshold diode Is = I0 exp((Vx-Vth)/nVT)):

(a) eq. (6) as printed
        Vx = nVT ln( nVT exp(Vth/nVT) / (I0 exp(-Vth/nVT) RL) )
           = 2 Vth + nVT ln(nVT / (I0 RL)).
(b) numeric: for a given Pin, eqs (3) and (4) are solved for (Vm, Vo) with
    IL = Vo/RL (eq. (3) is implicit in Vo; eq. (4) is inverted for Vm), PCE (5)
    is maximised over Vx.  J0/J1 are the modified Bessel functions I0/I1 of
    x = Vm/(nVT); for the large x of a -15 dBm, 1 MOhm stage (x ~ 100+) I0(x)
    overflows near x ~ 700 and ln I0 loses digits, so ln I0(x) = ln(i0e(x)) + x
    and I1/I0 = i1e/i0e are used.

Derivation (why (a) and (b) differ).  Write s = Is, u = IL/s, a = nVT/Vm.  For
large x, ln I0(x) ~ x - ln(2 pi x)/2 and I1/I0 ~ 1, so eq. (3) gives
Vo ~ Vm - nVT[ln(2 pi x)/2 + ln(1+u)] and eq. (4) Pin ~ Vm s (1+u).  Then
PCE = Vo IL / Pin = (Vo/Vm) * u/(1+u).  Setting dPCE/du = 0 (Vm held by Pin to
first order) gives  u + ln(1+u) = Vm/nVT - ln(2 pi x)/2 ~ Vm/nVT,  i.e.
IL/s ~ Vm/nVT, and with IL ~ Vm/RL:  s_opt ~ nVT/RL  (the diode's zero-bias
small-signal resistance nVT/s equals RL).  Solving I0 exp((Vx-Vth)/nVT) = nVT/RL:
        Vx = Vth + nVT ln(nVT/(I0 RL))
           = nVT ln( nVT / (I0 exp(-Vth/nVT) RL) )           (self-consistent form)
           = nVT ln( nVT exp(Vth/nVT) / (I0 RL) )            (same thing)
Eq. (6) as printed carries BOTH exp(+Vth/nVT) in the numerator and
exp(-Vth/nVT) in the denominator: the threshold is counted twice and the
printed result is exactly Vth higher than the self-consistent stationary point
(~2 Vth + ...).  The printed form does not satisfy dPCE/dVx = 0 of eqs (3)-(5);
the one-Vth form does, up to the logarithmic corrections above (ln(Vo/Vm),
ln(u+ln(1+u)) vs ln(Vm/nVT)), which make the numeric optimum depend weakly
(log) on Pin.  The script prints (a), the corrected closed form and (b).

CLI:  python -m analysis.handcalc [--quick]   (--quick: tt 27 C only)
writes build/hand/subvt.json and prints a table.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from functools import lru_cache
from pathlib import Path

import numpy as np
from scipy import optimize, special

from . import runner

BENCH = runner.REPO / "benches" / "dc_subvt.cir"
VARIANT = runner.REPO / "variants" / "tag.toml"
OUTDIR = runner.BUILD / "hand"

K_B = 1.380649e-23
Q_E = 1.602176634e-19

CORNERS = ("tt", "ff", "ss")
TEMPS = (-40.0, 27.0, 125.0)
RLS = (1.0e6, 300.0e3)
PINS_DBM = (-15.0, -10.0)

VDS_LIN = 0.1     # |Vds| for the bulk=drain (conduction-regime) copies
VDS_SAT = 1.0     # |Vds| for saturation extraction
VG_START = 0.6    # Vg = -|Vgs|; start above 0 to reach the leakage floor
VG_STOP = -2.0
VG_STEP = -0.005
N_WINDOW_TOL = 0.05  # weak-inversion window: local n within 5 % of its minimum


@lru_cache(maxsize=None)
def _main_params(variant: Path) -> tuple:
    """The validated [main] table of a variant, as the netlister states it (manifest ``params``)."""
    return tuple(runner.variant_manifest(variant).params["main"].items())


def device() -> dict:
    """Main-chain device of the tag variant (defaults if the file is absent)."""
    d = {"w_um": 16.0, "l_um": 0.4, "ng": 4}
    if VARIANT.exists():
        m = dict(_main_params(VARIANT))
        d.update({k: m[k] for k in d if k in m})
    d["ng"] = int(d["ng"])
    return d


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def _cond(cond):
    if isinstance(cond, dict):
        corner, temp = cond["corner"], cond["temp"]
    else:
        corner, temp = cond
    corner = str(corner).replace("mos_", "")
    return corner, float(temp)


def cond_tag(cond) -> str:
    corner, temp = _cond(cond)
    return f"{corner}_{temp:g}C"


def deck(cond, dev: dict | None = None, out: str = "iv.txt") -> str:
    corner, temp = _cond(cond)
    dev = dev or device()
    return BENCH.read_text().format(
        mos=f"mos_{corner}", temp=f"{temp:g}", w=f"{dev['w_um']:g}", l=f"{dev['l_um']:g}",
        ng=dev["ng"], vds_lin=VDS_LIN, vds_sat=VDS_SAT,
        vg_start=VG_START, vg_stop=VG_STOP, vg_step=VG_STEP, out=out)


# ----------------------------------------------------------------- extraction

def fit_subthreshold(vgs, i, vt):
    """Steepest-part fit of ln I vs Vgs.  Returns dict(n, slope, icpt, lo, hi, rms, decades)."""
    lni = np.log(np.maximum(np.abs(i), 1e-30))
    s = np.gradient(lni, vgs)
    # ignore the deep strong-inversion part and the leakage floor by construction:
    # the steepest point is in weak inversion; grow the window around it.
    k = int(np.argmax(s))
    smax = s[k]
    lo = k
    while lo > 0 and s[lo - 1] >= smax / (1 + N_WINDOW_TOL):
        lo -= 1
    hi = k
    while hi < len(s) - 1 and s[hi + 1] >= smax / (1 + N_WINDOW_TOL):
        hi += 1
    sel = slice(lo, hi + 1)
    p = np.polyfit(vgs[sel], lni[sel], 1)
    res = lni[sel] - np.polyval(p, vgs[sel])
    return {
        "n": 1.0 / (p[0] * vt), "slope": p[0], "icpt": p[1],
        "lo": float(vgs[lo]), "hi": float(vgs[hi]),
        "rms": float(np.sqrt(np.mean(res ** 2))),
        "decades": float((lni[hi] - lni[lo]) / math.log(10)),
        "n_steepest": 1.0 / (smax * vt),
    }


def fit_square_law(vgs, i, w_over_l, vgs_max):
    """Max-slope extrapolation of sqrt(Id) in saturation.  Returns (vth, mucox, vgs_at)."""
    sel = vgs <= vgs_max
    v, r = vgs[sel], np.sqrt(np.abs(i[sel]))
    g = np.gradient(r, v)
    k = int(np.argmax(g))
    # tangent from a local 5-point fit (less noise than one difference)
    a, b = max(k - 2, 0), min(k + 3, len(v))
    p = np.polyfit(v[a:b], r[a:b], 1)
    vth = -p[1] / p[0]
    mucox = 2.0 * p[0] ** 2 / w_over_l
    return float(vth), float(mucox), float(v[k])


def _shift_at_current(vgs, i_ref, i_other, i_level):
    """|Vgs|(i_ref = level) - |Vgs|(i_other = level), interpolated in ln I."""
    def v_at(i):
        lni = np.log(np.maximum(np.abs(i), 1e-30))
        # monotone part only
        ok = np.r_[True, np.diff(lni) > 0]
        return float(np.interp(math.log(i_level), lni[ok], vgs[ok]))
    return v_at(i_ref) - v_at(i_other)


def extract(cond, dev: dict | None = None, rundir: Path | None = None) -> dict:
    """Run the DC bench for ``cond`` = (corner, temp_C) and extract the parameters."""
    corner, temp = _cond(cond)
    dev = dev or device()
    rundir = Path(rundir or OUTDIR / cond_tag(cond))
    runner.run_deck(deck((corner, temp), dev), rundir, "dc_subvt")
    x, ys, names = runner.read_wrdata(rundir / "iv.txt")
    col = dict(zip(names, ys))
    vgs = -x
    i_bs_lin = np.abs(col["i(vd1)"])
    i_bd_lin = np.abs(col["i(vd2)"])
    i_bs_sat = np.abs(col["i(vd3)"])
    vt = thermal_voltage(temp)
    wl = dev["w_um"] / dev["l_um"]

    sub = fit_subthreshold(vgs, i_bs_sat, vt)
    sub_bd = fit_subthreshold(vgs, i_bd_lin, vt)
    sub_bs_lin = fit_subthreshold(vgs, i_bs_lin, vt)
    vth, mucox, vgs_at = fit_square_law(vgs, i_bs_sat, wl, VDS_SAT + 0.6)
    n = sub["n"]
    i0 = mucox * (n - 1.0) * vt ** 2 * wl
    i0_sub = math.exp(sub["icpt"] + sub["slope"] * vth)
    # shifts evaluated at the geometric middle of the bulk=source weak-inversion window
    i_mid = math.exp(sub["icpt"] + sub["slope"] * 0.5 * (sub["lo"] + sub["hi"]))
    dvth_bd = _shift_at_current(vgs, i_bs_lin, i_bd_lin, i_mid)
    dibl = _shift_at_current(vgs, i_bs_lin, i_bs_sat, i_mid) / (VDS_SAT - VDS_LIN)
    return {
        "corner": corner, "temp_c": temp, "vt": vt,
        "w_um": dev["w_um"], "l_um": dev["l_um"], "ng": dev["ng"], "w_over_l": wl,
        "n": n, "n_steepest": sub["n_steepest"],
        "sub_window_vgs": [sub["lo"], sub["hi"]], "sub_fit_rms_ln": sub["rms"],
        "sub_decades": sub["decades"],
        "vth": vth, "mucox": mucox, "vgs_maxslope": vgs_at,
        "i0": i0, "i0_sub": i0_sub, "i0_sub_over_i0": i0_sub / i0,
        "n_bd": sub_bd["n"], "dvth_bd": dvth_bd, "vth_bd": vth - dvth_bd,
        "n_bs_lin": sub_bs_lin["n"], "dibl_v_per_v": dibl,
        "i_floor_bs_sat": float(i_bs_sat[0]),
    }


# ----------------------------------------------------------------- eqs (3)-(6)

def _nvt(params):
    return params["n"] * params["vt"]


def vx_opt_eq6(params: dict, rl: float) -> float:
    """Eq. (6) exactly as printed (evaluated in log form):
    Vx = nVT ln( nVT exp(Vth/nVT) / (I0 exp(-Vth/nVT) RL) ) = 2 Vth + nVT ln(nVT/(I0 RL))."""
    nvt = _nvt(params)
    return nvt * (math.log(nvt) + params["vth"] / nvt
                  - math.log(params["i0"]) + params["vth"] / nvt - math.log(rl))


def vx_opt_corrected(params: dict, rl: float, i0: float | None = None) -> float:
    """Self-consistent stationary point (see module docstring): Is = nVT/RL,
    Vx = Vth + nVT ln(nVT/(I0 RL))."""
    nvt = _nvt(params)
    return params["vth"] + nvt * math.log(nvt / ((i0 or params["i0"]) * rl))


def _ln_i0(x):
    return np.log(special.i0e(x)) + x


def _ratio_i1_i0(x):
    return special.i1e(x) / special.i0e(x)


def is_of_vx(params, vx):
    return params["i0"] * math.exp((vx - params["vth"]) / _nvt(params))


def operating_point(params: dict, rl: float, vx: float, pin_w: float):
    """Solve eqs (3),(4) for (Vm, Vo) at given Pin and Vx; return (vm, vo, pce)."""
    nvt = _nvt(params)
    s = is_of_vx(params, vx)

    def vo_of_vm(vm):
        x = vm / nvt
        top = nvt * _ln_i0(x)
        if top <= 0:
            return 0.0
        # eq (3): Vo = nVT [ln I0(x) - ln(1 + IL/Is)], IL = Vo/RL (monotone in Vo)
        f = lambda vo: vo - nvt * (_ln_i0(x) - math.log1p(vo / (rl * s)))
        return optimize.brentq(f, 0.0, top, xtol=1e-15, rtol=1e-13)

    def pin_of_vm(vm):
        vo = vo_of_vm(vm)
        return vm * (s + vo / rl) * _ratio_i1_i0(vm / nvt)

    lo, hi = 1e-9, 1.0
    while pin_of_vm(hi) < pin_w:
        hi *= 2.0
        if hi > 1e4:
            raise ValueError("no Vm reaches this Pin")
    vm = optimize.brentq(lambda v: math.log(pin_of_vm(v) / pin_w), lo, hi, xtol=1e-15, rtol=1e-13)
    vo = vo_of_vm(vm)
    return vm, vo, vo * vo / rl / pin_w


def pce(params: dict, rl: float, vx: float, pin_dbm: float) -> float:
    return operating_point(params, rl, vx, 1e-3 * 10 ** (pin_dbm / 10))[2]


def vx_opt_numeric(params: dict, rl: float, pin_dbm: float) -> float:
    """Vx maximising PCE of eqs (3)-(5) at Pin (single stage): grid, then bounded Brent."""
    nvt = _nvt(params)
    # Is spans ~1e-18 .. 1e-3 A around the expected optimum
    centre = vx_opt_corrected(params, rl)
    grid = centre + np.linspace(-30, 30, 121) * nvt
    vals = np.array([pce(params, rl, v, pin_dbm) for v in grid])
    k = int(np.argmax(vals))
    if k in (0, len(grid) - 1):
        raise RuntimeError("PCE maximum at the edge of the Vx grid")
    r = optimize.minimize_scalar(lambda v: -pce(params, rl, v, pin_dbm),
                                 bounds=(grid[k - 1], grid[k + 1]), method="bounded",
                                 options={"xatol": 1e-6})
    return float(r.x)


def vx_table(params: dict) -> dict:
    out = {}
    for rl in RLS:
        key = f"{rl:.0f}"
        d = {"eq6_printed": vx_opt_eq6(params, rl),
             "corrected": vx_opt_corrected(params, rl),
             "corrected_i0sub": vx_opt_corrected(params, rl, params["i0_sub"])}
        for p in PINS_DBM:
            vx = vx_opt_numeric(params, rl, p)
            d[f"numeric_{p:g}dBm"] = vx
            d[f"pce_max_{p:g}dBm"] = pce(params, rl, vx, p)
        out[key] = d
    return out


# ----------------------------------------------------------------- CLI

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m analysis.handcalc", description=__doc__.splitlines()[0])
    ap.add_argument("--quick", action="store_true", help="tt 27 C only")
    a = ap.parse_args(argv)
    conds = [("tt", 27.0)] if a.quick else [(c, t) for c in CORNERS for t in TEMPS]
    dev = device()
    jobs = [(cond_tag(c), (lambda c=c: extract(c, dev))) for c in conds]
    res = runner.pool(jobs, "subvt")
    for r in res:
        r["vx"] = vx_table(r)
    OUTDIR.mkdir(parents=True, exist_ok=True)
    out = OUTDIR / "subvt.json"
    out.write_text(json.dumps({"device": dev, "bench": "benches/dc_subvt.cir",
                               "vds_sat": VDS_SAT, "vds_lin": VDS_LIN, "conditions": res}, indent=1))

    print(f"sg13_hv_pmos w={dev['w_um']:g}u l={dev['l_um']:g}u ng={dev['ng']}; "
          f"n, Vth, muCox, I0 from bulk=source |Vds|={VDS_SAT} V")
    print(f"{'cond':>9} {'n':>6} {'rms':>6} {'Vth':>6} {'muCox':>9} {'I0':>9} {'I0sub/I0':>8}"
          f" {'n_bd':>5} {'dVth_bd':>7}")
    for r in res:
        print(f"{cond_tag((r['corner'], r['temp_c'])):>9} {r['n']:6.3f} {r['sub_fit_rms_ln']:6.3f} "
              f"{r['vth']:6.3f} {r['mucox']*1e6:6.1f}u/V2 {r['i0']:9.3e} {r['i0_sub_over_i0']:8.2f}"
              f" {r['n_bd']:5.3f} {r['dvth_bd']*1e3:5.1f}mV")
    print("\nVx optimum [V]: eq6 = eq. (6) as printed; corr = Vth + nVT ln(nVT/(I0 RL));"
          " num = max PCE of eqs (3)-(5), 1 stage")
    hdr = f"{'cond':>9} {'RL':>5} {'eq6':>6} {'corr':>6} {'corrIsub':>8}"
    for p in PINS_DBM:
        hdr += f" {'num'+format(p, 'g'):>7} {'PCE':>5}"
    print(hdr)
    for r in res:
        for rl in RLS:
            v = r["vx"][f"{rl:.0f}"]
            line = (f"{cond_tag((r['corner'], r['temp_c'])):>9} {rl/1e3:4.0f}k {v['eq6_printed']:6.3f} "
                    f"{v['corrected']:6.3f} {v['corrected_i0sub']:8.3f}")
            for p in PINS_DBM:
                line += f" {v[f'numeric_{p:g}dBm']:7.3f} {v[f'pce_max_{p:g}dBm']*100:4.1f}%"
            print(line)
    print("\neq. (6) as printed counts Vth twice (exp(+Vth/nVT) above and exp(-Vth/nVT) below):"
          " eq6 - corr = Vth exactly;\nthe stationary point of eqs (3)-(5) is Is ~ nVT/RL (corr);"
          " num - corr is the log correction (Pin dependent).")
    print(f"wrote {out.relative_to(runner.REPO)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
