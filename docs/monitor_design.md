# Rail monitor (brown-out detector): design notes, status after the third design pass

Spec: `spec/monitor.toml` (issue 5). Cell: the `<name>_mon vdd pg vss` subckt written by our netlister
(`crates/stagerect/src/netlist/monitor.rs`) from the optional `[monitor]` table of the variant (`variants/tag.toml`);
`stagerect netlist` puts it into both `<name>.spice` and `<name>.cdl` after `<name>_rect`. One source of truth.
Benches: `benches/monitor_ramp.cir` and `benches/monitor_startup.cir`, driven by `analysis/monitor.py`; the spec
gate is `analysis/checkmon.py` (`make check-monitor` writes `reports/monitor.md`, the figures quoted below).
Kit devices only: sg13_hv_nmos, sg13_hv_pmos, rhigh and one cap_cmim. Everything runs from the rail.
Every pmos bulk is vdd, every nmos bulk vss, every rhigh body vss.

## Topology
1. **Bias**: a subthreshold beta multiplier. MN1 is a diode, MN2 is 8 units and has R1 in its source, and
   MP1/MP2 form a PMOS mirror. I = n*UT*ln(8)/R1, about 3-4 nA at 27 C, PTAT. R1 is rhigh, 5.4 mm x 0.5 um
   (~16 MOhm). Bias nmos (MN1, MN2 units, MN3) are 8/40 um; bias pmos (MP1, MP2, MP3) are 3/150 um (W/L 1/50,
   moderate inversion; see "Accuracy" for why).
   Start-up: su is a ratioed inverter: MS1A/B (two 0.3/200 um PMOS in series, gates at vss) pull su up, MS2
   (1/2 um, **gate vr**) pulls it down once the reference is up; MS3 (0.3/2 um, gate su) pulls pb down while su is
   high. MS2's gate used to be n1 (2 x 10/0.5 um): at -40 C and a 3.3 V rail that device (short-channel threshold)
   could not sink MS1's ~0.1 uA, su sat at ~0.6 V and kicked the bias through MS3 (vr 1.0..1.37 V instead of
   0.80 V, and a relaxation oscillation of PG at 3.3 V once the bias pmos were long). A big MS2 on n1 instead
   leaked at 125 C (ff) so that su never rose and the bias started only at a 1.1 V rail (hyst 217 mV). vr swings
   to ~0.75 V whatever the temperature, while n1 is only 0.3 V at 125 C, so a small device on vr does both:
   the rows pass for MS2 widths 0.5..2 um and MS1 lengths 100..400 um (checked; 8 um fails at fs 125 C).
2. **Reference**: vr = Vgs(MN3 at I) + I*R2, a CTAT term plus a PTAT term. R2 = 32 mm of rhigh (R2/R1 = 5.9)
   puts the temperature curvature's maximum at 27 C: at tt, vth_rise = 1.196 / 1.203 / 1.195 V at -40/27/125 C
   (33 mm left -40 C 10 mV below 27 C at ff and ss; 32 mm narrows the corner span by 3 mV).
3. **Divider**: RT / RA / RS = 4756 / 9378 / 3556 um of rhigh, ~52 MOhm in all (~23 nA at 1.2 V). NMOS MH (gate
   pgb) shorts RS while PG is low. Rising threshold = vr*(RT+RA)/RA, falling = vr*(RT+RA+RS)/(RA+RS).
   `analysis.monitor.divider_for()` gives the first lengths; centring scales the rising threshold by s_r and the
   falling one by s_f (RT' = (s_r(1+RT/RA) - 1) RA, RA+RS' = RT'/(s_f(1+RT/(RA+RS)) - 1)), measured on the
   static (3 s) ramp: rising corner midpoint 1.198 V, hysteresis 104..118 mV.
4. **Comparator**: NMOS pair (2 x 2/10 um, vr vs tap) with a PMOS mirror load and a tail mirrored from MN1
   (one unit of the bias current; two units, COMP_M, cut the extracted cell's lag on a 0.3 s ramp only from 9 to
   7 mV for +7 nA).
   Second stage: PMOS CS MP6 with NMOS sink MN7. o2 high means the rail is good. Then two skewed inverters give
   pgb and pg. The comparator stays at 2/10 um: 4/20 um cut the mismatch sigma only from 5.0 to 4.2 mV but the
   slower second stage (4 nA into a bigger gate) moved both thresholds by +15 mV on the 0.16 V/ms ramp and
   pushed the hysteresis to 156 mV (over the 150 mV limit).
5. **Reference-ready lock**: MPR (0.3/50 um on pb, about I/2) works against MNR (0.5/20 um, gate vr) in series
   with MND (gate nd). While nr is high, MNQ holds o2 low.
6. **Start-up delay**: nd is current-starved: MPD (0.3/90 um on pb) charges CD (cap_cmim 31.6 x 31.6 um,
   ~1.5 pF); MNDR (gate su) holds nd at 0 while the bias is dead, so every power-up re-arms the delay. MPR and
   MPD are narrow and long because the bias pmos are now in moderate inversion: a 2 um wide MPR on pb would
   carry 4x the bias current.
7. **Dead-bias PG low**: MNQ2 (gate su) holds o2 low while the bias is dead; the output inverters are skewed
   (MP8 2/0.5 vs MN8 0.5/4; MP9 0.5/4 vs MN9 2/0.5) so PG defaults low at a low rail.
   Tried and dropped in this pass: a pmos MPG (gate pb) feeding MP6, so that o2 can rise only with the bias
   alive. It cured a false PG at fs 125 C (0.46..0.70 V rail, before MS2 moved to vr), but the node between MPG
   and MP6 floats and was kicked to -5.3 V by the 3.6 V ratings ramp (MPG |Vds| 6.4 V). With MS2 on vr, su is
   reliably high while the bias is dead, MNQ2 alone holds o2, and every node stays within the rail.

## Accuracy (the vth_rise row)
Measured with op points at a 1.15 V rail (`build/explore`, not committed) and confirmed by the gate:
- **Process**: vr follows Vgs(MN3): 0.516 (ss) / 0.472 (tt) / 0.425 V (ff) at 27 C, so vth_rise spans
  +-6.0 % over the 15 corner conditions. The kit's sf/fs corners move the nmos by half as much. This is the floor
  of a Vgs + PTAT reference: the relative spread is dVth over the CTAT term extrapolated to 0 K, whatever the
  PTAT share (a larger PTAT share trades process spread for temperature drift one for one; subtracting a pmos
  Vgs cancels ss/ff but doubles sf/fs). Mixing resistor types to get a CTAT term from rhigh's -2300 ppm/K would
  bring rhigh vs rppd sheet corners (+-25 % vs +-10 %) into the ratio. Trimming is not allowed. So the design
  centres the corner spread and spends the remaining ~2 % on mismatch.
- **Mismatch** (the kit's mismatch sections; `delvto` sigma 7 mV*um nmos, 4.5 mV*um pmos): at 4/20 um bias
  devices the threshold sigma was 13.3 mV at tt 27 C, all MOS (resistor mismatch alone: 0.7 mV). vr's sigma
  (8.7 mV) split into the PTAT current (1.5 %, i.e. the MN1/MN2 dVgs of 56 mV times R2/R1), and the MP3/MP2
  mirror (1.8 %: a subthreshold mirror's error is dVth/(n UT)). Pass 3: MN1/MN2/MN3 8/40 um (4x area), bias pmos
  3/150 um (W/L 1/50: the pmos run with more overdrive; 1/200 was better matched, 0.6 %, but left too little
  headroom: vr collapsed below the tap at a 0.7-0.8 V rail at 125 C and PG went high there). Result: vr sigma
  2.9 mV, vth_rise sigma 5.0 mV at every corner condition.

## Threshold ramp: static thresholds
The comparator runs on a few nA into ~0.1 pF (schematic) or ~0.3 pF (extracted: o1 and o2 run along the 3.2 mm
routing channel), so on a ramp it trips when the overdrive has integrated o1 across its swing: the lag grows as
sqrt(C * slope / gm). On the old 10 ms ramp (0.16 V/ms) the schematic's rising threshold read 17 mV high and its
hysteresis 24 mV wide, the extracted cell's 84 mV and 243 mV: the figures measured the ramp, not the
threshold. The rows now use a 3 s ramp (0.53 V/s): within ~2-3 mV of the 10 s / DC values (a DC sweep at tt 27 C
gives the same rising trip, 1.1825 V, on the schematic and on the extracted netlist). The report keeps the
faster ramps at tt 27 C as an INFO table (ramp-rate dependence), schematic and extracted: a load that samples PG
on a fast rail edge sees it late in both directions by that much. Simulation time per ramp is unchanged (~3 s).
The divider was re-centred on the static thresholds (their hysteresis was 86..98 mV before).

## Measured
Figures: `reports/monitor.md` (generated by `make check-monitor`; schematic: 15 corner conditions, 40 mismatch
runs at each, start-up at each; post-layout: tt 27 / ss 125 / ff -40 C with 10 mismatch runs and start-up at each).
See the report for the current numbers; the summary at the time of writing:
- vth_rise (1.104..1.296 V): corners 1.1248..1.2710 V (-6.3 / +5.9 %); 600 mismatch runs 1.1154..1.2841 V
  (-7.05 / +7.01 %), sigma 5.1..5.4 mV per condition. Worst margin **+11.4 mV** (ff_mismatch -40 C, seed 4);
  high side +11.9 mV (ss_mismatch 27 C). PASS, thin.
- hyst (80..150 mV): 104.3..118.4 mV (mismatch runs 103.5..119.7). Margin 24 mV.
- iq (<= 100 nA at 1.2 V): 32.4..59.3 nA (mismatch runs <= 61.8 nA). The PG switching transient (~2 us) is left
  out of the figure (it landed on 1.2 V in one mismatch run and read 301 nA).
- pg_low_0v7 (<= 70 mV): < 0.2 mV everywhere.
- startup (<= 0.5 of the rail below vth_fall): worst 0.069 (sf 125 C, 100 us ramp) over 45 runs; every run ends
  with PG = rail (startup_end). The ~0.05 floor is PG/rail in the first 100-200 mV of the ramp.
- ratings (INFO): rail 0 -> 3.6 V: max |Vds|, |Vgs| = the rail at ss -40, tt 27, ff 125 C; no node outside it.
- Post-layout (Magic C extraction + n-well junction): all 60 checks pass; vth_rise +2..3 mV and hysteresis
  +3..4 mV against the schematic, mismatch runs within 1.1239..1.2760 V, Iq at ss 125 C 72 nA (the 10,000 um2
  n-well's junction leakage on vdd adds 14 nA at 125 C), start-up worst 0.032.
- Iq at a 3.3 V rail is ~0.1-0.17 uA (divider 66 nA plus MS1's ~0.1 uA at -40 C); not a spec row.

## Layout (tag_mon, crates/stagerect/src/layout/mon.rs)
- The port tracks of the routing channel are ordered vdd, vss, then pg: with pg between vdd and vss, the 3.2 mm
  pg/vdd track pair coupled 157 fF (vs 285 fF to vss) and held an undriven pg at 0.47 of a slowly rising rail
  below 0.45 V in the extracted start-up bench (margin 0.02 to the 0.5 limit). Now 1.4 fF, start-up worst 0.032.
- DRC 0, LVS match, guard ring ok (make signoff-mon / signoff-top); block 3214.5 x 78.7 um = 0.253 mm2, set by
  R2's 3.2 mm segment.
- Extraction: C only (verify/pex.sh c). R + C (`rc`, Magic extresist) did not finish on this block in 50 min;
  the wiring resistance (ohms to kOhms) is negligible against the MOhm rhigh bodies and nA currents.

## Tried last and reverted (not in the design)
MN1 at 2 units (MN2 16), comparator pair/load 4/20 um, COMP_M = 2, R2 32.8 mm, RT/RS 4734/3571 um cut the
mismatch sigma from 5.1..5.4 to 3.7..3.9 mV (full gate: vth_rise worst margin +13.0 mV instead of +11.4 mV) but
the 10 ms start-up ramp then gave a false PG (PG = rail below vth_fall) at tt/ff/sf/fs 125 C (start-up row margin
-0.50, 4 of 45 runs), and the extracted start-up at ff -40 C / 100 us reached 0.24 of the rail. Not adopted; the
circuit stays as committed with this report. The start-up lock at 125 C would need rework before that step.

## Numerics of the threshold ramp
The 3 s ramp runs with method=gear and a maximum step of tr/4000; a few mismatch draws still stopped with
"Timestep too small" (node n1) at the PG edge, so `run_ramp` runs such a case again with tr/40000 and the
summary of the report counts them. reports/monitor.md predates these two settings (same circuit; not re-run
in this session).

## What is left
1. Accuracy margin: 11 mV of 96 mV. Further steps, in order of cost: larger MN1 (the PTAT dVgs error is now the
   largest mismatch term), beta_ratio 16 with R2 scaled by ln 8 / ln 16, comparator pair area without slowing the
   second stage (more tail current).
2. Speed: on a 0.16 V/ms rail edge the extracted cell trips ~85 mV late (INFO table). Shorter routing of o1/o2
   (they cross the whole channel) or more comparator current would help; not a spec row.
3. Area: R2's 3.2 mm segment sets the block width; more rhigh bends need a measured RHIGH_LVS_OFFSETS row.
4. Start-up with the resistor/capacitor corners (res_bcs/wcs, cap_bcs/wcs) and with mismatch is not run; a
   brown-out dip to ~0.8 V that does not re-arm the delay is not simulated. Post-layout mismatch runs use the
   kit's mismatch models on the extracted device instances (10 per condition, 3 conditions).
