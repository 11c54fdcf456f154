# Auxiliary Vx chain for the tag rectifier: design groundwork (issue 3)

Status: **implemented in the netlister** (`compensation.mode = "aux"`, table `[aux]`, section 0 below,
measured with the milestone-1 main sizes W=32u ng=8). Sections 1-5 are the earlier hand-written prototype
(W=40u, rhigh-from-vout reference), kept for the reasoning; section 0 supersedes them where they differ. All numbers come from `analysis/rectbench.py`
(the secant settle, then 200 recorded cycles with the last 50 measured; every point reported here is `settled`) on a modified copy of
`build/tag/tag.spice`: main chain W=40u ng=8 L=0.4u, M1 hv nmos 8u/0.45u, 25x25 um coupling/storage
caps, 1 MOhm / 10 pF bench load, 920 MHz. Dev files (not committed): `build/aux_dev/`
(`gen_aux.py` writes the netlists, `run.py` is the sweep driver, `res_*.json` holds the results).

## 0. As implemented (crates/stagerect/src/netlist/aux.rs, variants/tag.toml)

Main chain: 5 stages, sg13_hv_pmos 32u/0.4u ng=8 (bulk = drain), first device sg13_hv_nmos 8u/0.45u ng=2,
cap_cmim 25u x 25u. The hand-analysis twin is `variants/tag_ideal.toml` (mode ideal, Vx = 0.44 V, same sizes).

Per compensated main PMOS M_i (i = 2..10, drain D):
- `PA{i}_1..PA{i}_{diodes}`: diode-connected sg13_hv_pmos from D down to g_i, bulk = drain (low side) of each;
  Vx = stack drop at the sink current. Sized 2 x 4u/0.4u.
- `CG{i}`: cap_cmim D -> g_i, 25u x 25u (bypass on b nodes, RF copy / DC block on a nodes).
- `NS{i}`: sg13_hv_nmos sink g_i -> vss, 1u/4u, gate vbn (mirror ratio 1/8 of MRN1 -> about 2 nA).
- M1 (nmos): gate on vbn (Vgs of the reference diode).

Reference (replaces the rhigh-from-vout of the prototype, so the current no longer follows Vout):
subthreshold beta multiplier supplied from vout: MRN1 4u/2u diode (vbn), MRN2 = 8 x MRN1 with RREF in its
source (rhigh 0.5u, 1840 um total, 9 bends, ~5 MOhm), pmos mirror MRP1/MRP2 2u/4u; I = n VT ln 8 / R ~ 15 nA.
CBN 25u x 25u on vbn. Start-up (nmos only): MSU (2u/0.45u, gate = source = su, zero-Vgs leakage pull-up from
vout), MSD (su -> vss, gate vbn, MRN1 size) and MS1 (pb -> vss, gate su, 2u/0.45u): while the reference is
dead, su floats up and MS1 pulls the mirror gate pb down; once vbn is up, MSD holds su at vss.
**Deviation:** MRP1/MRP2 have bulk = source (n-well at vout). A non-diode pmos whose drain sits volts below
its source cannot have bulk = drain (the junction would be forward biased by Vout - Vbn). Every other
sg13_hv_pmos (main chain, aux diodes, limiter diodes) has bulk = drain; the cargo test asserts exactly that.
This needs the lead's decision against the brief's "every sg13_hv_pmos has its bulk tied to its drain".

Shunt limiter at vout: PL1..PL6 pmos diodes 0.5u/10u (bulk = drain) from vout to lg, NSL sink 1u/4u on lg
(gate vbn), shunt ML sg13_hv_nmos 40u/0.45u ng=8 vout -> vss, gate lg. Onset ~ 6 Vsg(2 nA) + Vth(ML).

No ideal element: the CDL of tag.toml carries no "not signable" warning (cargo test `aux.rs`).

### 0.1 Measured (analysis.rectbench bench(), settled by its own criterion unless marked; 200 cycles, last 50)

Vx = mean(V(D) - V(g_i)) over the measured window, range over the 9 compensated PMOS. Vx_opt = corrected
form of analysis.handcalc at W=32u: build/hand/subvt.json holds the W=16u extraction, and the corrected
form shifts by -nVT ln 2 for twice the width at the same finger width (tt 27: 0.463, ss 125: 0.358,
ff -40: 0.495 V). handcalc was not re-run at 32u (its ngspice pool would have exceeded the 3-job limit).

| cond | drive A (V) | Pin (dBm) | Vout (V) | PCE | Vx range (V) | Vx - opt (mV) | vbn | lg (limiter gate) | fwd S-B max |
|---|---|---|---|---|---|---|---|---|---|
| tt 27 | 0.42 | -20.1 | 2.40 | 59.0 % | 0.448-0.470 | -15 .. +7 | 0.459 | 0.07 | 0.39 V (PL3) |
| tt 27 | 0.55 | -13.95 | 2.87 | 20.5 % | 0.465-0.471 | +2 .. +8 | 0.459 | 0.53 (clamp on) | 0.39 V (PL1) |
| ss 125 | 0.42 | -21.3 | 1.84 | 45.8 % | 0.292-0.302 | -66 .. -56 | 0.375 | 0.03 | 0.30 V |
| ss 125 | 0.55 | -16.2 | 2.44 | 25.0 % | 0.300-0.303 | -58 .. -55 | 0.376 | 0.47 (clamp on) | 0.33 V (M1) |
| ff -40 | 0.42 | -18.5 | 2.75 | 52.9 % | 0.523-0.539 | +28 .. +44 | 0.487 | 0.27 | 0.41 V (PL1) |

Vx is flat with Pin now (tt 27: 0.448-0.470 at -20.1 dBm, 0.465-0.471 at -14 dBm; the prototype rose 6 mV/dB):
the beta-multiplier reference holds vbn at 0.459 V at both points. Max |Vds| seen so far is Vout itself
(ML, 2.87 V at -14 dBm); max |Vgs| 0.75 V (M1).

Not measured in the time box: -10 / -5 / 0 dBm points at every corner (the secant settle needs 8+ benches of
~45 s each once the limiter engages; see 0.3), and all of ss 125 / ff -40 above -16 dBm.

### 0.2 What fails, with margins

- **Vx row at ss 125: FAIL by 55-66 mV** (generated 0.29-0.30 V against 0.358 V). ff -40 passes narrowly
  (+28..+44 mV against 50), tt 27 passes (within 15 mV). The generated Vx falls about 1.4 mV/K from ff -40 to
  ss 125 where the optimum falls 0.8 mV/K: the 2 x 4u/0.4u stack is too temperature-steep. Next: longer diodes
  (0.5u/10u drop about -1 mV/K each, see section 2) with fewer/wider devices to keep 0.46 V at tt 27, or a more
  PTAT sink current (larger ref_ratio / smaller R).
- **Limiter onset is too low for the issue's targets** (brief rows still hold where measured): the clamp engages
  at about 2.8 V (tt 27, lg 0.53 V at Vout 2.87 V) and 2.4 V (ss 125), so PCE falls to 20.5 % at -14 dBm (tt 27)
  and 25 % at -16 dBm (ss 125). Vout >= 1 V at -14 dBm holds with margin (2.87 V at tt 27); the upper edge of
  the PCE >= 20 % span sits at about -14 dBm (tt) and about -15 dBm (ss 125, extrapolated), the lower edge was
  not measured (the ideal chain reaches 1 V near -23..-26 dBm, so the 8 dB span is probably met, not shown).
  One more limiter diode (lim_diodes = 7) moves the onset up ~0.4 V; it must then be checked that the full clamp
  at 0 dBm stays below 3.6 V at ff -40.
- **Stress up to 0 dBm: not measured** (the 0 dBm point at tt 27 did not finish in the time box). Forward
  source-bulk bias measured 0.30-0.41 V (limiter and aux diodes, bulk = drain, so it equals their Vsg); below
  the 0.5 V row, but 0.41 V at ff -40 leaves only 90 mV.
- MRP1/MRP2 bulk = source (see above): a deviation from the brief's bulk = drain sentence, needs a decision.

### 0.3 Cold start

Bench: `benches/rect_startup.cir` via `analysis/startup.py` (`python -m analysis.startup --amp A`): every node
at 0 V (`uic`), RF amplitude ramped 0 -> A over 0.2 us, CL = 1 pF (a smaller bench capacitor so the question
"does it leave the dead state" is answered in 2 us instead of 20+ us).

Measured tt 27, A = 0.40 V (this drive settles at Vout = 2.4 V, about -20 dBm, when started from .ic):
after 2 us Vout = 0.10 V, vbn = 0.6 mV (reference dead), dVout/dt 0.02 V/us and falling: **does not start**.
The chain is uncompensated while the reference is dead (every gate sits at its drain through the diode stack,
Vx = 0), and the reference needs about 0.7 V of Vout. So the cold-start problem of the prototype remains.
No start-up aid was implemented in the time box. Candidates: leave the first two main devices (M1, M2) with a
static Vx from a leakage-biased stack that does not need the reference, or a small cap_cmim from rf into the
start-up node su/pb so the RF itself kicks the reference; re-run this bench over A and corners after.

### 0.4 Parameter-only retune of limiter and Vx stack (2026-12-16, time-boxed; NOT fully verified)

**Not adopted:** variants/tag.toml keeps the section-0 sizes. This candidate (table below) raised the DC
limiter knee and halved the worst Vx error, but in the transient gate the high-power points fell into the
dead (cold-start) state, so no row could be judged; it needs the start-up aid first.

Changed in `variants/tag.toml [aux]` only (no netlister change):

| key | was | now | why |
|---|---|---|---|
| diodes | 2 | 1 | one diode sits near Vth and has about half the TC of two deep-subthreshold diodes |
| diode_w_um / diode_l_um | 4.0 / 0.4 | 0.3 / 20.0 | sets the level of one diode near 0.46 V at tt 27 |
| sink_w_um | 1.0 | 2.0 | (sink current about 2x) fine level trim |
| lim_diode_l_um | 10.0 | 6.0 | |
| lim_sink_w_um | 1.0 | 12.0 | stack current about 2 nA -> about 25 nA: diodes nearer ZTC, so less knee spread over corners/T |
| lim_w_um / lim_ng | 40 / 8 | 160 / 32 | sharper knee (less Vout between onset and full clamp) |

Sign-off after the change: `make signoff-tag` DRC 0, LVS MATCH, area 0.0814 mm2 (was 0.0764). A 0.3u/60u
diode, which tracks better (DC max error 30 mV), gave 0.118 mm2 and was dropped.

Method (fast DC benches, `build/lim/`, not committed): rf grounded, vout forced by a DC source, `.dc` 0..4.2 V
(about 2 s for three conditions). Limiter: "knee" = Vout where the current exceeds that of the same block
with the limiter disabled (lim_diodes = 20) by 0.3 uA (10 % of the 3 uA load); "clamp" = Vout at a total
of 0.3 mA (the most a 0 dBm source can push at about 3.4 V). Vx: `.op` at vout = 2.5 V, V(D) - V(g). The DC
Vx of the old stack (0.470 / 0.304 / 0.539 V) matches the transient table 0.1 to within about 5 mV.

| DC figure | tt 27 | ss 125 | ff -40 |
|---|---|---|---|
| limiter knee, old (V) | 2.73 | 2.32 | ~2.9 |
| limiter knee, new (V) | 3.21 | 2.88 | 3.25 |
| Vout at 0.3 mA, old (V) | 3.12 | 2.81 | 3.19 |
| Vout at 0.3 mA, new (V) | 3.50 | 3.27 | 3.48 |
| PL1 Vsg (= forward S-B, bulk = drain) at the clamp, new (V) | 0.476 | 0.433 | 0.481 |
| Vx old (V), error vs optimum | 0.470 (+7 mV) | 0.304 (-54) | 0.539 (+44) |
| Vx new (V), error vs optimum (DC) | 0.455 (-8) | 0.397 (+39) | 0.459 (-36) |

(The limiter numbers above are for lim_w = 160u; the knee/clamp with lim_w 320u differ by about 30 mV. The Vx
optimum is the value of section 0.1: 0.463 / 0.358 / 0.495 V.) One diode is now *flatter* than the optimum
(about 0.38 mV/K against 0.8 mV/K), so the error flips sign: ss 125 high, ff -40 low, max about 39 mV (DC).
Any parameter choice with one diode gives about +-35 mV at best; two diodes give too much slope. Fixing that
needs a different topology (a mix of diode sizes, or a PTAT current with a larger slope). That is not a parameter change.

Transient (analysis.checktag, tt 27, step 3 dB; only the low segment finished, all points settled):

| Pin (dBm) | -25.97 | -23.63 | -22.95 | -20.12 | -17.45 |
|---|---|---|---|---|---|
| Vout (V) | 1.26 | 1.63 | 1.75 | 2.38 | 3.21 |
| PCE | 62.4 % | 61.1 % | 60.2 % | 58.1 % | 57.2 % |
| Vx10 (V) | 0.452 | 0.453 | 0.453 | 0.455 | 0.457 |

Before the change, PCE was 20.5 % at -14 dBm (Vout 2.87 V). Now PCE is 57 % at -17.5 dBm with Vout 3.2 V, just
below the knee. Transient PCE above -17 dBm was not measured. With a sharp clamp at Vc, PCE = Vc^2/(RL Pin)
gives 20 % at about -13 dBm (tt 27, Vc 3.4 V) and about -14 dBm (ss 125, Vc 3.1 V). The span from the Pin
of about -25 dBm for Vout = 1 V up to that point is about 11-12 dB (estimated, not measured).

**What still fails / is open:**
- **The checktag "hi" segments collapsed to the dead state.** At tt 27 and ss 125, every point started from
  the high end (A = 0.70 V first, about -4 dBm) settled at Vout about 0 V (PCE 0). The next points of that segment
  then inherited the dead state (ss 125: A = 0.42 V gave Vout 0.03 V; before, the same drive gave 1.84 V). This
  is failure (4), cold start: the dead state is stable, and the secant reaches it from a high first guess. The
  stronger shunt (160u, 25 nA stack) may make that easier, because an .ic above the knee dumps the output. Not
  resolved. With the current bench the gate FAILs pce_span/stress at every condition until the sweep starts
  from a state near the compensated one.
- Stress at 0 dBm: not measured in transient. The DC clamp at 0.3 mA is 3.48 V at ff -40 (margin 0.12 V on 3.6 V).
  The RF ripple on vout and a higher shunt current than 0.3 mA would eat into that margin.
- fwd_sb: the single Vx diode's forward S-B equals Vx: 0.46 V at tt/ff (margin about 40 mV on 0.5 V). The limiter
  diodes reach 0.48 V at ff -40 (margin about 20 mV). This is the cost of putting more current through fewer diodes.
- Vx row: DC estimate max 39 mV (within 50) at the three short conditions. The other corners of --full, and the
  -5 dBm end, were not run.
- `cargo test`: `params::tests::tag_parses` pins `aux.diodes == 2` from tag.toml, so it now fails. It needs a
  one-line update to 1; Rust was out of scope, so it was not edited.
- Bench time (item 5): from the run-directory timestamps, one point (2 secant probes of 80 cycles plus the
  200-cycle recorded run with every node saved, about 6 MB of wrdata) took about 2-2.5 min with 3 jobs. The
  recorded run was the largest single part (about 1-2 min). The per-run time was not profiled further. Likely
  causes are the 43 MOS (against 10 in the kit-notes figure), the slow vbn/gate nodes, and writing every node. The DC benches above (2 s) are a cheap
  screen for limiter and Vx sizing before any transient.

## 0.5 Session 8: the network as built now, and what the brief's topology can reach

Supersedes 0 to 0.4 where they differ. Figures: `reports/tag_aux_dc.md` (DC screen, generated by
`python -m analysis.auxscreen --report`), `reports/tag_schematic.md` (the transient spec gate, generated).

**Bulk = drain everywhere the brief says so.** The cut-off session 7 had moved the per-gate diodes and the
limiter diodes to bulk = source (a "replica" of the main device). That contradicts the brief ("every
sg13_hv_pmos has its bulk tied to its drain", "an auxiliary chain of the same bulk-to-drain diodes") and would
make planted fault (b) ("one auxiliary diode with its bulk tied to its source") a no-op, so it is reverted:
`aux.diode_bulk` / `aux.lim_diode_bulk` stay as options (default "drain"); `variants/tag.toml` uses the default.
`reports/tag_aux_dc_bulk_source.md` keeps the DC table of the replica for comparison. Remaining documented
exceptions: the pmos mirrors from pb (MRP1, MRP2, MPG1) have bulk = source = vout (a non-diode pmos whose
drain sits volts below its source cannot have bulk = drain).

**Per gate:** one diode PA{i}_1 0.6u/14u (bulk = drain = gate node), sink 3u/4u mirrored from MRN1 (4u/2u),
CG 25 x 25 um. **M1 (nmos):** `aux.first_gate = "diode"` (new): its gate g1 sits one aux diode (PA1_1, bulk =
drain = vss) above vss, fed by MPG1 (pmos mirror from pb, W/L scaled to the sink current) and held by CG1, so
M1's Vx comes from the same diode as every pmos gate instead of the reference diode's Vgs (which was 60..170 mV
off the optimum at the fs/sf corners). **Start-up:** MSU 20u/0.45u (zero-Vgs leakage pull-up of su, W/L about 44
times MSD's): the DC operating point finds the running reference at all 15 corner/temperature points without
the 30..60 nA that the pmos pull-up of session 7 drew (and without its 2 x 400 um of gate, which had taken the
layout to 0.146 mm2). **Limiter:** 6 pmos diodes 2u/6u (bulk = drain), sink 4u/4u, shunt 160u/0.45u ng 32:
DC clamp at 0.3 mA between about 2.4 V (sf 125) and 3.5 V (fs -40), forward S-B of the top limiter diode at the
clamp below 0.48 V (DC screen of `build/limgrid`, not committed; the transient gate is the judge).

**Why the Vx row cannot be met over PVT with this topology (DC screen, 96 + 24 candidates, all
15 corner/temperature points):** the computed optimum spans 0.23 V (ff 125) .. 0.63 V (ss -40), a slope of
about -1.6 mV/K at tt. A single bulk-to-drain diode at a PTAT-ish sink current has about -0.8 mV/K (its own
source-bulk junction is forward biased by Vx, which lowers its threshold and flattens it); two diodes in series
are too steep and too far below at the cold end. The best single-diode candidates spread +-85..+-150 mV around
the optimum over PVT; the spread shrinks (to +-52 mV) only for wide short diodes far below the needed level.
Worse, with bulk = drain the forward S-B bias of the diode *is* Vx, so the fwd_sb row (<= 0.5 V) caps Vx at
0.5 V where the optimum asks 0.59..0.63 V (fs/ss at -40 C). The level is therefore centred for tt 27 C with
fwd_sb kept below 0.5 V at the cold slow corners; the Vx row fails at the temperature ends (see the gate report
for the margins). A network that tracks needs either a bias current with a steeper (CTAT) slope or a diode
whose own junction is not forward biased (bulk = source, outside the brief's sentence): a design decision for
the lead.

**Why the MC row fails by construction:** PCE at -10 dBm delivered into 1 MOhm is Vout^2 / (RL Pin); with the
output held at or below 3.6 V (the stress row, decided at milestone 1 with a shunt limiter) it is at most
3.6^2 / (1e6 x 1e-4) = 13 %, below the row's 20 %. Every run of the MC therefore fails the row whatever the
mismatch; the MC still measures the spread. Meeting it needs a higher output than 3.6 V (stacked devices on
every branch from vout to vss) or a different definition of "passes", which the fixed table does not allow.

**Bench (analysis/rectbench.py):** every run starts from the DC operating point of the bias network with the
chain forced to the .ic (`dc_ic`), so the gates, reference and limiter start near their quasi-static values;
200-cycle probes and records; an output that jumps within the run (the limiter pins it) is treated as a fixed
point; when the output secant cannot settle (near and above the limiter knee the bias nodes drift with
microsecond time constants) all nodes are relaxed together with a per-node Aitken step; sweeps continue from
the settled end state of the neighbouring drive level. A point that still drifts is reported unsettled and
every row it decides fails with that note.

## 0.6 Session 10: what else was tried for the Vx, fwd_sb and stress rows (studies, not adopted)

Nothing below changed `variants/tag.toml`; the figures come from the runs named with them.

**Bias-current temperature coefficient (DC screen, scratch what-if).** Section 0.5 suggested a steeper (CTAT)
sink current. Replacing RREF (rhigh, tc1 = -2300 ppm/K, 5.0 MOhm) by an ideal 5.0 MOhm resistor with tc1 =
-2300e-6, 0, +3000e-6 and +6000e-6 (what-if only, `build/`, not committed) moves the generated Vx at the
temperature ends by no more than 25 mV (tt -40 C error -73 / -68 / -61 / -50 mV; tt 125 C +88 / +75 / +63 /
+53 mV): the current enters only as n VT ln(I), so even a 3x change of the current's temperature swing
tilts Vx by about 30 mV over 165 K, against the 165 mV the single bulk-to-drain diode is too flat by. The
current's TC is not the lever.

**Two diodes of different size per gate (DC screen, reproducible):**
`python -m analysis.auxscreen --vout 2.5 --cand 'as-is:' --cand 'A2x0.6_B64x0.4:aux.diodes=2;@XPA\d+_1=2,0.6;@XPA\d+_2=64,0.4'`
(the `@REGEX=W,L` candidate item, added for this, re-sizes instances in a copy of the netlist). A narrow
diode near threshold (A, flat) in series with a wide short one deep in weak inversion (B, steep, adds little
level) gives the slope and the corner tracking that one diode lacks: over the 15 corner/temperature points
at Vout = 2.5 V the PMOS gates M3..M10 sit within -38..+100 mV of the optimum (A2x0.6 + B64x0.4), against
-118..+127 mV for the single 0.6u/14u diode as built; the difference between the ff and ss errors at 27 C
shrinks from 80 mV to 14 mV. Best candidates of about 40 screened (A 0.6u/14u .. 8u/0.4u, B 2u/0.4u .. 128u/0.4u, sink 3u and 12u):
a spread of 120..140 mV, i.e. about +-65 mV once centred with the sink current: better, still outside the
row's 50 mV. Two limits stay whatever the stack: M2's Vx cannot exceed its own drain voltage (b1 = Vout/5 =
0.5 V at Vout = 2.5 V, while the optimum asks 0.56..0.63 V at -40 C), and M1 (nmos) needs its own diode
(with the same re-size its Vx falls to 0.13..0.40 V). Not adopted: it does not meet the row, and it needs a
second n-well with its own guard ring per gate (ten more wells; the layout has 0.0025 mm2 of area headroom).

**High drive: where fwd_sb and stress come from (CI-form sweep, tt 27 C, `build/checktag/cache`).**
| A (V) | Pin (dBm) | Vout (V) | max fwd S-B (V), device | max \|Vds\|,\|Vgs\| (V), device | settled |
|---|---|---|---|---|---|
| 0.713 | -7.5 | 2.96 | 0.450 XPA9_1 | 2.96 XML | no |
| 0.804 | -4.9 | 3.12 | 0.478 XM3 | 3.12 XML | no |
| 0.924 | -2.2 | 3.33 | 0.591 XM3 | 3.41 XNS9 | no |
| 1.048 | +0.4 | 3.40 | 0.724 XM3 | 3.63 XNS9 | no |
fwd_sb is the main chain's own conduction: with bulk = drain the forward S-B bias of a conducting main PMOS
is its Vsd, and with an ideal source every dBm up to 0 dBm must pass through the chain into the shunt at
vout. The stress maximum at 0 dBm is the gate sink NS9 on the top pumped node (g9 follows a5 with its RF
swing). Both rows need the RF amplitude seen by the chain held below about 0.8 V (tt 27 C), i.e. the power
absorbed before the chain, not behind it. Sizing that from the kit's hv nmos (DC I-V, tt/ss/ff and
temperature ends, mean power of an anti-parallel diode pair under A sin): 9.7 uW per 10 um of width at
A = 0.8 V (tt 27 C), 2.2 uW at ss -40 C, so 1 mW at A <= 0.8 V needs about 1 mm of diode-connected nmos
(4.5 mm at ss -40 C), which at ff 125 C would already absorb 67 uW per 100 um at A = 0.5 V, inside the
PCE span: a diode clamp at rf is not viable. A gate-driven shunt at rf (an nmos rf -> vss whose gate the
limiter raises once vout reaches its clamp, a variable resistor of about 250..600 Ohm) needs only about
W/L = 100 (45 um) but is a new control loop, changes the low-power input leakage at hot corners (pce_span
at ff 125 C already fails by 0.27 dB) and does not fit the area headroom without shrinking the vout
shunt. This is the next design step for these two rows; it needs the lead's go (it adds a block the
brief lists for the next release: "an output clamp for strong fields").

**High drive: why the points do not settle (bench study).** From .ic Vout = 3.1 V at A = 0.9 V (tt 27 C,
-2.5 dBm) a 1000-cycle run (20 points per cycle) shows the output and every gate node relaxing together,
window means of 200 cycles 3.50 / 3.25 / 3.16 / 3.11 V (differences 248, 96, 51 mV: a time constant of
about 0.3 us); starting 0.2 V too high (3.3 V) instead, the shunt dumps the output to 1.13 V within 200
cycles, the gates follow their drains down through CG (g2 to -0.09 V) and the chain recovers over
microseconds (still 1.35 V after 4000 cycles, 422 s of simulation under load). The secant on Vout cannot
see the gate nodes' slow mode; settling these points needs about 1500 cycles per point (about 2 min each
at 20 points per cycle), which the CI budget does not hold. Not changed.

## 0.7 Session 11: gate-driven RF shunt at the port (study, not adopted)

Section 0.6 named a gate-driven shunt at rf as the next step for the fwd_sb and stress rows. Tried as a
what-if on a copy of `build/tag/tag.spice` (scratch script under `build/`, not committed): one
`sg13_hv_nmos` rf -> vss, gate on the limiter gate lg, L = 0.45 um, W = 40 um (ng 8) or 120 um (ng 24); the
vout shunt ML stays. Each point is analysis.checktag.settle + point_metrics (default bench budget).

| W (um) | condition | A (V) | Pin (dBm) | Vout (V) | PCE (%) | settled | max fwd S-B (V), device | max \|Vds\|,\|Vgs\| (V) |
|---|---|---|---|---|---|---|---|---|
| none | tt 27 C | 0.70 | -7.82 | 2.912 | 5.1 | yes | 0.450 XPA9_1 | 2.91 |
| 40 | tt 27 C | 0.70 | -3.03 | 2.913 | 1.7 | no | 0.450 XPA9_1 | 2.92 |
| 120 | tt 27 C | 0.70 | -1.06 | 2.883 | 1.1 | no | 0.450 XPA9_1 | 2.89 |
| 40 | tt 27 C | 0.90 | +1.45 | 2.973 | 0.6 | no | 0.611 XM3 | 3.06 |
| 120 | tt 27 C | 0.90 | +3.19 | 2.938 | 0.4 | no | 0.619 XM3 | 3.03 |
| none | ff 125 C | 0.33 | -19.49 | 1.820 | 29.5 | yes | 0.356 | 1.82 |
| 120 | ff 125 C | 0.33 | -17.31 | 1.817 | 17.8 | yes | 0.356 | 1.82 |
| none | ff -40 C | 0.33 | -23.63 | 1.701 | 66.8 | yes | 0.458 | 1.70 |
| 120 | ff -40 C | 0.33 | -22.99 | 1.701 | 57.6 | yes | 0.458 | 1.74 |
| none | ff -40 C | 0.45 | -19.44 | 2.627 | 60.7 | yes | 0.461 | 2.63 |
| 120 | ff -40 C | 0.45 | -17.98 | 2.627 | 43.3 | yes | 0.461 | 2.63 |

What it shows: the shunt does move the high-drive power off the chain (with W = 120 um, 0 dBm is reached near
A = 0.72 V instead of about 1.03 V, where the chain's forward S-B bias is 0.45 V and the stress about 2.9 V, both
inside their rows at tt 27 C), but (1) no high-drive point settled (13 runs each: the gate-node and lg slow modes
of section 0.6 remain), and (2) driven from lg directly it costs PCE inside the span: lg sits at 0.1..0.3 V below
the clamp (ff -40 C: 0.27 V) and the nmos conducts on the negative RF half-cycles (its source is then rf), so
PCE falls from 29.5 to 17.8 % at ff 125 C (A = 0.33 V) and from 60.7 to 43.3 % at ff -40 C (A = 0.45 V). The
ff 125 C span already fails by 0.27 dB, so this form would widen that failure. A usable form needs a gate
driver that holds the shunt's gate hard at vss until the clamp (a comparator on lg, i.e. another loop with its
own slow node), which was not attempted. `variants/tag.toml` is unchanged.

**Newton shooting at high drive (bench study, not adopted).** The unsettled clamp points (section 0.6) were
tried with a periodic-steady-state solver on a scratch script: the state is every DUT node voltage at RF phase
0 (36 nodes: chain, gates, reference, limiter), the map is a 20-cycle transient from that state (50 points per
cycle, reltol 1e-5), Newton on x = map(x) with a finite-difference Jacobian (5 mV steps, 37 runs per iteration
in parallel). At tt 27 C, A = 0.9 V, from the quasi-static start at Vout = 3.0 V after 200 warm-up cycles, it
converged in 8 iterations (max residual per 20 cycles 1.1e-2 -> 1.8e-5 V; 40 s per iteration on 2 cores) to
Vout 3.054 V, Pin -2.47 dBm, PCE 1.65 %. But a 4000-cycle transient from that state (20 points per cycle) drifts
steadily: Vout 3.056 -> 2.977 V, vbn 0.486 -> 0.469 V, g10 2.611 -> 2.522 V, still 1.4 mV of Vout per 100 cycles
at the end; 200-cycle records from the state at 50 and 100 points per cycle (reltol 1e-4 or 1e-5) all show the
same slope, so it is not the change of time step. The fixed point of the 20-cycle map is therefore not the
attracting state: the bias reference and gate nodes have modes of several microseconds (thousands of cycles)
that a 20-cycle finite-difference Jacobian does not resolve, or the point is a saddle between the clamped and a
lower state. Settling these points needs maps of the order of the slow time constants (>= 1000 cycles) or a
two-time-scale (envelope) method; neither fits the CI budget, and the full form would need hours per condition.

**The limiter latches at high drive: the clamp-region points are slow because the circuit is (long transients).**
Brute-force transients of the schematic at A = 1.05 V (about 0 dBm) from the bench's own start (quasi-static
bias, chain .ic at Vout = 3.0 V), 20 points per cycle, scratch scripts (not committed):

| condition | cycles | Pin (dBm) | Vout (V) | residual settling error (V) | max \|Vds\|,\|Vgs\| (V), device | max fwd S-B (V), device |
|---|---|---|---|---|---|---|
| tt 27 C | 6000 | +0.59 | 2.947 | 0.026 | 3.11 XNS9 | 0.985 XM3 |
| ss -40 C | 6000 | -0.53 | 3.550 | 0.042 | 3.600 XNS9 | 0.925 XM3 |
| ss 125 C | 6000 | +1.03 | 1.162 | 1.18 (still rising) | 2.21 XNS9 | 0.977 XM3 |

So near 0 dBm, once the bias has had its microseconds, the main devices' forward S-B bias is 0.92..0.98 V. That is far
worse than the 0.65..0.80 V the short benches read. The stress at ss -40 C sits at the row's 3.6 V. At ss 125 C the
output collapses. A 12000-cycle trace there shows how: Vout falls from the 3.0 V start to 0.55 V within 400 cycles
while lg stays at 0.69 V, above Vout. It then climbs back at about 0.1 V per 400 cycles (2.44 V after 11600 cycles,
13 us, Pin -1.3 dBm, still rising).

The mechanism is the shunt limiter's gate node lg. The diode stack charges it quickly: its current grows
exponentially with the output's overdrive. Only the nA sink NSL discharges it, since the bulk-to-drain diodes
block any return path. About 0.4 pF of ML gate at a few tens of nA is a time constant of microseconds. Any
overshoot of the output above the clamp therefore latches ML on, and the output collapses and recovers over
about 10 us. A strong field's turn-on does exactly that. The unsettled clamp-region points of every gate run
(and the dead state seen in section 0.4) are this slow mode of the circuit, not only a bench limitation.

Candidate fix, tried as a what-if: a 10x stronger lg sink with one diode fewer, which keeps the knee. With
`--set aux.lim_diodes=5 aux.lim_sink_w_um=40` (40u/4u sink), the same start does not collapse. Vout settles
within 600..900 cycles: tt 27 C 3.000 V at +0.6 dBm, ff -40 C 3.023 V at +1.6 dBm, and ss 125 C 2.74 V at
+0.1 dBm (still +1 mV per 100 cycles). That is a clamp spread of 0.28 V over the three conditions.

The same idea in the present footprint (sink 4.5u/0.45u, 5 diodes) went through the CI-form gate
(`checktag --ci --mc 0`, 413 s on 3 cores). Its stress figures came out lower: 2.95 / 3.28 / 3.34 V at
tt 27 / ss 125 / ff -40 C, against 3.60 / 3.74 / 3.68 V as built. But its clamp at ss 125 C sits lower, so
pce_span fails there (7.66 dB, -0.34 dB). Its Vx error is larger (0.196 V at tt 27 C), and within the CI budget's
200-cycle runs its clamp points still do not settle. It is not adopted. Keeping 6 diodes with the
4.5u/0.45u sink (same gate, 396 s) does the opposite. pce_span improves (ss 125 C 10.37 dB, ff -40 C 14.33 dB;
against 9.49 / 11.74 dB as built), and vout_at_m14 settles at ss 125 and ff -40 C. But the cold clamp rises:
stress at ff -40 C is 3.98 V (-0.38 V), and Vx error is 0.137..0.174 V. The clamp's temperature spread is the
trade-off in both directions. The next step is to size the
limiter for a fast lg discharge at an unchanged or flatter knee, for example 6 diodes with a 5..10x sink, or a
separate lg reset that follows the output down. Every row then needs a re-run at the full form; the CI bench
budget needs records of about 1000 cycles at the clamp points.

## 0.8 Planted faults (a) and (b): what the gate sees (issue 11)

The brief's planted faults (a) "a main-chain PMOS shrunk to a tenth of its W/L, which fails the PCE row" and
(b) "one auxiliary diode with its bulk tied to its source, which fails the Vx and sensitivity rows" run in CI
(tests/test_faults.py, CI form of the gate at tt 27 C). Where a fault is not caught, it is an entry of
spec/unmet.toml (kind "fault not caught"), and the test fails the day it is caught until the entry goes.

- **(a), not caught.** The middle main PMOS (XM6) at W/10 (same L), CI form at tt 27 C (2026-12-17): peak PCE
  59.63 % against 60.9 % unfaulted, span 11.28 against 11.07 dB, Vout at -14 dBm 2.794 against 2.825 V (its
  brackets unsettled in the CI budget); the 2 dB form (session 8) gave 59.9 against 61.5 %, 11.05 against 11.13 dB. The PCE rows have about 2.4x margin on peak PCE; W/10 of
  one of ten main devices costs about n VT ln 10 (about 80 mV) of one stage's drop and 1-2 %-points of PCE. A
  PCE row would need a limit within about 2 %-points of the unfaulted peak to catch it; issue 16 runs the
  fault where the PCE rows are thinnest.
- **(b) on the Vx row, caught** (XPA6_1, the first diode of XM6's stack): row figure 0.1001 -> 0.2414 V; on
  settled points the Vx error rises from 32.4 to 240.2 mV (Vx_opt 0.463 V).
- **(b) on the 1 V sensitivity row, not caught.** Measured on the tag netlist at 300 kOhm (the node variant is
  not built), tt 27 C, CI bench budget (2026-12-17): -21.85 dBm unfaulted, -21.38 dBm faulted, against the
  -20.6 dBm prediction (row: within 3 dB): |error| 1.25 and 0.78 dB. One of ten gates over-biased moves the
  sensitivity by about half a dB.

## 1. Topology (paper Fig. 5 idea, simplified)

The paper (sec. 4) biases every main PMOS gate below its drain with a PMOS diode (P0..P6) fed by
a high-impedance NMOS diode stack to ground. On the RF-swinging drains of M3/M5/M7 it uses DC-block caps,
and it biases the NMOS M1 from the top of a divider. We keep the idea but make one change. The bias current
comes from one shared current reference mirrored into every gate, not from a separate divider stack per gate.
A divider's current is exponential in its own node voltage, so Vx would follow Pin strongly.

Per main device Mk (k = 2..10, drain node D = b1,a2,b2,a3,b3,a4,b4,a5,vout):

```
XM2   b1 g2 a1 b1 sg13_hv_pmos w=40u l=0.4u ng=8      * main device, bulk = drain
XPA2_1 x2_1 x2_1 b1  x2_1 sg13_hv_pmos w=4u l=0.4u ng=1   * 2 diode-connected pmos, bulk = drain (low side)
XPA2_2 g2   g2   x2_1 g2  sg13_hv_pmos w=4u l=0.4u ng=1   *   -> Vx = 2 x Vsg(Isink)
XCG2  b1 g2 cap_cmim w=25u l=25u                          * gate-to-drain cap: bypass (b nodes) / AC copy (a nodes)
XNS2  g2 vbn vss vss sg13_hv_nmos w=0.5u l=20u ng=1       * nA mirror sink to vss
...
XRREF vout vbn vss rhigh w=0.5u l=9191u b=0               * ~25 MOhm reference resistor from vout
XNREF vbn vbn vss vss sg13_hv_nmos w=1u l=1u ng=1         * reference diode; vbn is also M1's gate
XCBN  vbn vss cap_cmim w=25u l=25u
XM1   vss vbn a1 vss sg13_hv_nmos w=8u l=0.45u ng=2       * Vx1 = Vgs of the reference diode (~0.56-0.64 V)
```

- The cap from gate to drain makes the gate follow the drain's RF swing, so the same cell serves both the DC
  drains (b_k, vout) and the RF drains (a_k) of the paper. On an a-node it acts as the DC-block cap. Over the
  measured window the ripple in the generated Vx (drain minus gate) is only 7-26 mV p-p (1 pF against ~75 fF of gate).
- Only devices that are in the kit are used: sg13_hv_pmos (bulk = drain), sg13_hv_nmos, cap_cmim and one rhigh.

## 2. Sizing rationale

- **Why two diodes per gate.** The hand-analysis optimum is about 0.49 V at tt 27, 0.65 V at ss -40 and 0.26 V at ff 125.
  Almost all of that spread comes from temperature (about -2.4 mV/K); the corner itself adds roughly +-30 mV. A DC check of
  thick-oxide pmos diodes (build/aux_dev/dc) gave these Vsg values at constant current:

  | diode (W/L), I | -40 C | 27 C | 125 C | TC |
  |---|---|---|---|---|
  | 1 x 0.5u/10u, 1 nA | 0.437 | 0.375 | 0.265 | about -1.0 mV/K |
  | 2 x 2u/0.4u, 1 nA | 0.644 | 0.473 | 0.197 | about -2.7 mV/K |
  | 2 x 0.5u/2u, 0.1 nA | 0.699 | 0.528 | 0.249 | about -2.7 mV/K |

  A single diode tracks only half of the optimum's slope. A stack of two small diodes at about 1 nA tracks the
  optimum's level and slope closely, provided the current stays roughly constant over temperature.
  The cost is that Vx moves by 2·n·Vt ≈ 78 mV for each e-fold change in current, so the current has to be Pin-stable.
- **Current.** 4u/0.4u diodes at a sink current of about 2 nA give Vx ≈ 0.48 V at -20 dBm. The sinks are
  0.5u/20u, mirrored at about 1/40 from the 1u/1u reference. Total bias current = Iref + 9 sinks ≈ 1.2 x Iref
  (the per-sink current was estimated from the mirror ratio, not measured).
- **Reference.** The current is (Vout - Vbn)/R through a 25 MOhm rhigh: 72 nA at -20 dBm and 147 nA at -15 dBm, which is 3 % of the load current.
  Because this current follows Vout, Vx climbs with Pin (see the table). The rhigh is 9.2 mm of 0.5 um line,
  roughly 0.01 mm2. Both the area and the Pin dependence argue for a different reference (see section 5).
- **M1.** Its gate sits on vbn: the Vgs of an NMOS diode at Iref, which also tracks Vth(T). It reads 0.56 V at
  -20 dBm, slightly above the 0.49 V target. The reference diode could be widened about 2x.
- **Start-up.** The network draws its power from vout. At -28 dBm with vout near 0, the chain stays dead:
  uncompensated thick-oxide diodes at 0.2 V amplitude pump nothing, and the secant collapsed to 1 mV.
  From a start near the settled vout, the circuit holds. So the compensated state and the dead state are both
  stable; a cold-start bench and a start-up aid are needed (see section 5). The bench's .ic does not show this problem.

## 3. Measured, tt 27 C (design "auxC": 2 x 4u/0.4u diodes, 0.5u/20u sinks, no limiter)

Generated Vx = mean(V(drain) - V(gate)) over the last 50 cycles. Vx1 is V(vbn), i.e. gate minus drain of M1. The ideal-Vx
reference chain uses 0.45 V, with the same devices, interpolated to the same Pin.

| Pin dBm | Vx1 | Vx2 | Vx3..Vx6 | Vx7 | Vx8 | Vx9 | Vx10 | Vout aux / ideal (V) | PCE aux / ideal | Iref (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| -19.7 | 0.565 | 0.448 | 0.482-0.484 | 0.485 | 0.485 | 0.485 | 0.485 | 2.36 / 2.57 | 51.6 % / 59.9 % | 72 |
| -14.8 | 0.594 | 0.512 | 0.513 | 0.514 | 0.514 | 0.515 | 0.517 | 4.27 / 4.80 | 54.6 % / 67.8 % | 147 |
| -9.9 | 0.621 | 0.537 | 0.537-0.541 | 0.547 | 0.556 | 0.568 | 0.582 | 7.38 / 8.80 | 53.5 % / 74.7 % | 271 |
| -6.8 | 0.636 | 0.549 | 0.550-0.569 | 0.586 | 0.604 | 0.622 | 0.638 | 9.92 / 12.84 | 47.0 % / 78.5 % | 371 |

(Pin is whatever each drive amplitude delivered: amplitudes 0.4, 0.63, 1.0 and 1.3 V. A -5 dBm point was not run.)

- From -20 to -15 dBm, Vx stays within about 0.03 V of the 0.49 V optimum. Above that it rises by about 6 mV/dB because
  Iref follows Vout. The upper devices rise fastest (Vx10 = 0.64 V at -6.8 dBm) because their sinks leave saturation
  less cleanly and their drains carry the most voltage. Over -20 to -5 dBm the "within 50 mV" row is **not met**
  with an unclamped Vout. With a limiter holding Vout at 3.3 V, Iref is capped near 110 nA, so Vx should stay below
  about 0.52 V (expected, not measured).
- The PCE deficit against the ideal chain is 8 points at -20 dBm and 13 at -15. The causes are Vx above 0.45 V
  (more reverse conduction), the 3 % bias current, and the 1 pF gate caps. At high Pin the rising Vx dominates.
- An earlier sizing (1u/0.4u diodes, sinks 5u L) gave Vx = 0.62 V. With 0.5u/20u sinks (auxB) it gave 0.55 V, with
  Vout higher than the ideal chain but PCE only 38.7 % at -17.8 dBm. Vx above the optimum costs a lot.
- Stress without a limiter (-6.8 dBm, Vout = 9.9 V): the main-chain devices see only |Vds| <= 2.27 V and
  |Vgs| <= 1.67 V. The devices that are overstressed are the aux sinks and the reference. XNS10 has its drain at
  about vout - 0.64 V against vss (9.3 V), and the rhigh and XNREF side sits at vout. The n-well-to-substrate
  junctions (not in the model) sit at the chain nodes too. The limiter is therefore needed mainly for the aux network and the rail.

## 4. Shunt limiter at vout (first try; not yet working)

The proposal is a shunt NMOS 40u/0.45u ng=8 from vout to vss. Its gate lg is fed from vout through a stack of
bulk-to-drain PMOS diodes, and lg is pulled down by one more nA mirror sink from vbn. The shunt turns on once
vout exceeds (stack drop at nA) + Vth_n. At 0 dBm it has to sink about 1 mW / 3.3 V = 0.3 mA.

- First try, 6 x 1u/0.4u diodes ("auxCL"): the onset is far too low. At -18.3 dBm lg = 0.50 V, Vout = 2.12 V and
  PCE = 30 % (against 51.6 % without the limiter). Six diodes at nA drop only about 1.6 V.
  The points at higher amplitude (1, 2, 3 V) did not settle within the time box; the run was stopped.
- Next steps: use 9-10 diodes, or longer or narrower ones (0.5u/10u drops about 0.37 V at 1 nA). Aim for onset
  (shunt at 10 nA) near 2.6 V and full clamp (0.3 mA) at 3.3 V or below.
  The stack's TC is about -1 mV/K per diode, so the clamp comes in ~0.8 V earlier at 125 C, which is the safe direction.
  At -40 C, check that the full clamp stays below 3.6 V. Then verify |Vds| and |Vgs| of every device,
  including the aux sinks and the shunt itself, up to 0 dBm delivered.

## 5. What remains

1. **A reference that does not depend on Pin.** Replace the rhigh-from-vout with a subthreshold beta-multiplier
   (I = n·Vt·ln K / R; with K = 8 it is about 10 nA from an 8 MOhm rhigh). Its current is roughly PTAT, which adds only about +20 mV to a
   2-diode Vx at 125 C, and it needs only about 0.7 V of supply. It needs a start-up device. This addresses the Pin
   creep, the 0.01 mm2 resistor and part of the bias cost together.
2. **Cold start.** The compensated state is reachable only from above. Add a start-up bench (vout = 0, ramped RF)
   and a start-up aid, such as leaving M1 and M2 uncompensated or weakly self-biased, like the paper's uncompensated M9/M10.
3. Temperature and corners: ss -40 / ff 125 / tt ±T sweeps were not run. The DC diode data predicts 0.64 V / 0.20 V
   for the Vx stack, against 0.65 / 0.26 optimum (at constant current).
4. Re-center Vx at about 0.45-0.49 V: widen the diodes to about 5u, or cut the sink current, and re-measure the PCE gap.
   Check the source-bulk forward bias of the aux diodes and trade CG (1 pF, 625 um2 x 9) against Vx ripple.
5. Finish the limiter sizing (section 4) and the stress table up to 0 dBm. Then the netlister work: `mode = "aux"`
   with these parameters, and the planted fault "one aux diode with bulk tied to source".
