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
2. **Reference**: vr = Vgs(MN3 at I) + I*R2, a CTAT term plus a PTAT term. R2 = 33 mm of rhigh (R2/R1 = 6.1)
   puts the temperature curvature's maximum at 27 C: at tt, vth_rise = 1.199 / 1.205 / 1.197 V at -40/27/125 C.
3. **Divider**: RT / RA / RS = 4366 / 9378 / 2913 um of rhigh, ~49 MOhm in all (~24 nA at 1.2 V). NMOS MH (gate pgb)
   shorts RS while PG is low. Rising threshold = vr*(RT+RA)/RA, falling = vr*(RT+RA+RS)/(RA+RS).
   `analysis.monitor.divider_for()` gives the first lengths; the last centring scaled both thresholds by
   1.2/1.2151 (RT' = (s(1+RT/RA) - 1) RA, RS from the falling ratio), which put the corner midpoint at 1.1995 V.
4. **Comparator**: NMOS pair (2 x 2/10 um, vr vs tap) with a PMOS mirror load and a tail mirrored from MN1.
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

## Measured (reports/monitor.md, `make check-monitor`: 15 corner conditions x 40 mismatch runs each)
- vth_rise (1.104..1.296 V): corners 1.1279..1.2711 V (+-6.0 %, mid 1.1995 V); 600 mismatch runs
  1.1194..1.2839 V (-6.7 / +7.0 %). Worst margin **+12.1 mV** (ss_mismatch 27 C, seed 6); low side +15.4 mV
  (ff_mismatch -40 C). PASS, but thin: a 5 mV sigma and 12 mV of margin.
- hyst (80..150 mV): 106.9..131.0 mV (mismatch runs 106.3..133.1 mV). Margin 19 mV (ss -40 C).
- iq (<= 100 nA at 1.2 V): 34.1..63.6 nA (mismatch runs <= 74.5 nA). The PG switching transient (~2 us) is left
  out of the figure (it landed on 1.2 V in one mismatch run and read 301 nA).
- pg_low_0v7 (<= 70 mV): <= 0.85 mV at the corners, <= 11.4 mV in the mismatch runs.
- startup (<= 0.5 of the rail below vth_fall): worst 0.069 (sf 125 C, 100 us ramp) over 45 runs; every run ends
  with PG = rail (gate extra startup_end). The ~0.05 floor is PG/rail in the first 100-200 mV of the ramp.
- ratings (INFO): rail 0 -> 3.6 V: max |Vds|, |Vgs| = the rail at ss -40, tt 27, ff 125 C, no node outside it.
- Iq at a 3.3 V rail is ~0.1-0.17 uA (divider 66 nA plus MS1's ~0.1 uA at -40 C); not a spec row.

## What is left
1. Accuracy margin: 12 mV. Further steps, in order of cost: larger MN1 (the PTAT dVgs error is now the largest
   mismatch term), beta_ratio 16 with R2 scaled by ln 8 / ln 16, comparator pair area without slowing the second
   stage (more tail current).
2. Area: R2's 3.3 mm segment sets the block width (3.3 mm x 79 um = 0.26 mm2); more rhigh bends need a measured
   RHIGH_LVS_OFFSETS row (layout).
3. Start-up with the resistor/capacitor corners (res_bcs/wcs, cap_bcs/wcs) and with mismatch is not run; a
   brown-out dip to ~0.8 V that does not re-arm the delay is not simulated.
