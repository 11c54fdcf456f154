# Rail monitor (brown-out detector): design notes, status after the first design pass

Spec: `spec/monitor.toml` (issue 5). Cell: `benches/monitor_cell.cir`. Sizes are in `analysis/monitor.py::Sizes`.
Benches: `benches/monitor_ramp.cir` and `benches/monitor_startup.cir`, run with `python -m analysis.monitor`.
Kit devices only: sg13_hv_nmos, sg13_hv_pmos, rhigh. No capacitors yet. Everything runs from the rail.
The Rust netlister does not have the monitor yet.

## Topology
1. **Bias**: a subthreshold beta multiplier. MN1 is a diode, MN2 is 8x and has R1 in its source, and MP1/MP2 form a
   PMOS mirror. I = n*UT*ln(8)/R1, about 4 nA at 27 C, and it is PTAT. R1 is rhigh, 5.4 mm x 0.5 um (~16 MOhm).
   Start-up: the inverter MS1A/B+MS2 senses n1 (MS1 is two 0.3/200 um PMOS in series, and MS2 is 2 x 10/0.5 um,
   so MS2 wins once n1 is up, even at a 3.3 V rail). MS3 pulls pb down while n1 is low.
2. **Reference**: vr = Vgs(MN3 at I) + I*R2, a CTAT term plus a PTAT term. R2/R1 = 5.4 (29 mm of rhigh,
   ~86 MOhm) sets the slope near zero: at tt, vr = 0.779 / 0.778 / 0.764 V at -40 / 27 / 125 C.
3. **Divider**: RT / RA / RS, rhigh, ~50 MOhm in all (~24 nA at 1.2 V). NMOS MH (gate pgb) shorts RS while
   PG is low. Rising threshold = vr*(RT+RA)/RA. Falling threshold = vr*(RT+RA+RS)/(RA+RS).
   `divider_for()` computes the lengths. They were then corrected once for the comparator's systematic offset,
   measured at tt 27 C.
4. **Comparator**: NMOS pair (2 x 2/10 um, vr vs tap) with a PMOS mirror load and a tail mirrored from MN1 (~4 nA).
   Second stage: PMOS CS MP6 with NMOS sink MN7, also ~4 nA. o2 high means the rail is good. Then two
   inverters (0.5/1 um) give pgb and pg.
   Polarity: when the bias is dead, no current path can make o2 high, so PG stays low.
5. **Reference-ready lock**: MPR (bias mirror, about I/2) works against MNR (0.5/20 um, gate at vr). Node nr
   stays high until vr has charged, and while it is high MNQ holds o2 low. This lock is needed because vr
   charges slowly: R2 has pF of body capacitance and is charged by 4 nA, about 0.4 ms at 27 C. Without the
   lock, PG went high at 0.69 V on a slow ramp.

## Measured (ngspice, kit 0.3.0, slow ramp 0 -> 1.6 V -> 0.6 V at 0.16 V/ms; `build/monitor/results.json`)
| condition | vth_rise V | vth_fall V | hyst mV | Iq@1.2 V up / down nA | PG@0.7 V (worst of up/down) mV |
|---|---|---|---|---|---|
| tt -40 C | 1.2052 | 1.0859 | 119.3 | 36.4 / 34.5 | **153** (rising ramp) |
| tt 27 C | 1.2001 | 1.0848 | 115.3 | 51.4 / 43.1 | 2.0 |
| tt 125 C | 1.1746 | 1.0662 | 108.4 | 55.0 / 60.6 | 0.0 |
| ss -40 C | 1.2744 | 1.1489 | 125.5 | 35.2 / 33.6 | **186** (rising ramp) |
| ss 27 C | 1.2684 | 1.1470 | 121.4 | 43.4 / 42.3 | 0.0 |
| ss 125 C | 1.2418 | 1.1273 | 114.4 | 59.9 / 59.9 | 0.6 |
| ff -40 C | 1.1326 | 1.0199 | 112.6 | 34.4 / 35.5 | 0.0 |
| ff 27 C | 1.1282 | 1.0195 | 108.7 | 24.5 / 43.9 | 0.4 |
| ff 125 C | 1.1040 | 1.0021 | 101.9 | 61.4 / 61.3 | 0.0 |
| tt mismatch (MOS+res) 27 C, seeds 1-6 | 1.1685 .. 1.2564 | 1.0555 .. 1.1384 | 113.0 .. 118.2 | 41.7 .. 46.0 (down) | <= 0.6 |

The "up" Iq is read on the rising ramp at 1.2 V, which is right at the rising threshold. The odd values there
(10.8, 90.9, 24.5 nA) are the comparator switching, not quiescent current. Use the "down" column (PG high) as Iq.
The sf and fs corners have not been run.

Against the spec rows:
- **vth_rise** (1.104..1.296 V): within limits at tt/ss/ff x 3 temperatures, but ff 125 C sits exactly on the
  lower limit (1.1040). The corner spread is ±7.3 % around 1.189 V, and nearly all of it is the Vth shift of
  Vgs(MN3). Mismatch over 6 seeds spans -2.6 % .. +4.7 %. Adding mismatch on top of the ff/ss corners will
  exceed 8 %. The 40-seed × corner run has not been done.
- **hyst** (80..150 mV): 102..126 mV. Passes.
- **iq** (<= 100 nA at 1.2 V): 34..61 nA. Passes. The 50 nA aim is missed at 125 C.
- **pg_low_0v7** (<= 70 mV): **fails at -40 C on the rising ramp** (tt 153 mV, ss 186 mV). The cause is the same
  as the start-up failure below.
- **startup** (PG/rail <= 0.5 below vth_fall; ramps to 3.3 V):
  - **Fails on the 10 ms ramp** at tt -40, ss -40, ff -40 and ss 125 C: PG goes fully high at a rail of
    0.77..0.98 V.
  - The 100 us ramp at tt and ss -40 gives 0.56 and 0.64 of the rail.
  - The cause is that vr lags the tap. The ready lock trips at about Vgs(MNR), well below the final vr, so a
    lagging vr can still be below the tap.
  - The bench holds the rail only max(tr, 100 us) after the ramp, which is shorter than vr's settling. So
    "final PG = 0 at 3.3 V" after the 1 us and 100 us ramps only means the bench did not wait long enough. It
    needs a hold of about 2 ms.
- **Ratings**: no node can exceed the rail, so |Vgs| and |Vds| stay <= 3.3 V at the 3.3 V clamp. This has not
  been swept explicitly.

## What is left
1. Fix the start-up and low-rail false PG. Options, in order of preference:
   - make the ready lock compare vr against a fraction of itself, or trip closer to the final vr (a longer MNR,
     or MNR driven from a tap of R2);
   - speed up vr with a start-up boost current that ends when the lock releases;
   - slow the divider tap with a small MIM capacitor on it.
   Then re-run the 10 ms, 100 us and 1 us ramps with a 2 ms hold.
2. Accuracy. Reduce the Vgs(Vth) share of vr: use a larger PTAT share (larger kb or stacked ΔVgs) with a smaller
   CTAT share. Run sf/fs and the 40 mismatch seeds at every corner. Re-centre the divider on the corner midpoint.
3. Area: 29 mm of R2 plus ~17 mm of divider and 5 mm of R1, all 0.5 um wide rhigh. Roughly 0.05 mm² of resistor
   before spacing.
4. The Rust netlister (`netlist/monitor.rs`, the `[monitor]` table) has not been started.
