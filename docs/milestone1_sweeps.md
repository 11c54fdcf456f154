## Design sweeps of the ideal-Vx chain (920 MHz, tt 27 C, 1 MOhm unless stated)

Produced by `python -m analysis.sweeps` (full run) into `build/sweeps/*.json` and `docs/img/*.png`.
`--quick` is the CI subset: 5 stages, W = 32u, -15 dBm, Vx in {0.15, 0.45, 0.75}, plus one 1 V
sensitivity point. `--replot` redraws the PNGs from the JSON files.

**Setup.** Variant `tag_ideal` with overrides: coupling and storage caps 25u x 25u, first device
sg13_hv_nmos 8u/0.45u (gate at vss + Vx), main sg13_hv_pmos with L = 0.4u and ng = W/4 um. The bench
load is RL with CL = 10 pF. Every point is a `rectbench` transient: Vout is settled, then the bench
records 200 RF cycles and measures the last 50. All benches settled (drift criterion of `rectbench`).
**Pin is the power delivered at the port** (mean v*i; the source is an ideal sine). The amplitude
for a target Pin comes from a **secant on ln A** that stops within 0.2 dB of the target (a few
benches per config, each seeded from the nearest simulated point). The reported values are then
**interpolated linearly in dBm (log Pin)** between the simulated points that bracket the target.
PCE = Vout^2/RL/Pin.

### (a) Stage count and W/L (Vx = 0.45 V, the value the corrected hand formula gives within 15 mV)

![PCE vs stages and W](img/pce_stages_w.png)

| N | PCE -15 dBm, W = 8/16/32/64/128 um [%] | PCE -10 dBm, W = 8/16/32/64/128 um [%] |
|---|---|---|
| 3 | 70.5 / 73.0 / **73.2** / 67.8 / 52.3 | 77.7 / **79.7** / 79.2 / 75.0 / 61.1 |
| 4 | 63.3 / 68.5 / **70.1** / 66.0 / 51.9 | 72.2 / 75.8 / **76.9** / 73.3 / 60.8 |
| 5 | 57.8 / 64.7 / **67.3** / 64.8 / 51.9 | 66.8 / 72.2 / **74.2** / 72.0 / 60.4 |
| 6 | 53.6 / 60.9 / **64.9** / 63.3 / 51.6 | 63.1 / 69.3 / **72.3** / 70.4 / 60.2 |
| 7 | 49.8 / 57.4 / **62.3** / 61.9 / 51.7 | 59.4 / 66.5 / **70.3** / 69.7 / 60.0 |
| 8 | 46.6 / 54.1 / **59.9** / 59.7 / 50.6 | 56.4 / 63.7 / 68.2 / **68.4** / 59.7 |

At 1 MOhm, Vout follows from the PCE alone (Vout = sqrt(PCE Pin RL)): 4.0-4.8 V at -15 dBm and
7.5-8.9 V at -10 dBm for every config. At 5 stages and W = 32u: A = 0.71 V, Vout = 4.61 V at -15 dBm;
A = 1.20 V, Vout = 8.61 V at -10 dBm. The full table is in `build/sweeps/stages_w.json`.

- **Best W/L: 32u/0.4u (ng = 8)** for N = 3..7, with 64u level with it at N = 8. Narrower devices
  lose on forward drop. Wider devices lose on reverse leakage and capacitance; 128u is 9-21 points down. Because Is scales with W, the best W moves with Vx: the pair (W, Vx) matters, not W alone.
- **Stage count: fewer stages win** in this regime. N = 3 is best in PCE at -15/-10 dBm (73 / 79-80 %)
  and also in 1 V sensitivity (table (c): -27.3 dBm at N = 3 against -26.6 dBm at N = 5). Each added
  stage adds a device drop and leakage. The voltage gain is not needed, because the 1 MOhm load reaches
  1 V at A of only 0.24-0.31 V. The 5-stage design costs about 6 points of PCE and 0.7 dB of sensitivity
  against 3 stages. The case for 5 stages would have to come from a heavier load or from the
  aux-chain's Vx, not from this sweep.

### (b) Vx sweep (5 stages, W = 32u): simulated and computed optimum

![PCE vs Vx](img/pce_vx.png)

| Vx [V] | 0.15 | 0.20 | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 M, -15 dBm | 50.6 | 53.3 | 56.3 | 59.3 | 62.5 | 65.6 | **67.3** | 64.6 | 51.1 | 27.1 | 8.6 | 2.0 | 0.4 |
| 1 M, -10 dBm | 63.0 | 65.1 | 67.2 | 68.8 | 71.0 | 73.0 | **74.2** | 72.4 | 63.1 | 43.7 | 21.6 | 7.8 | 2.4 |
| 300 k, -15 dBm | 29.8 | 32.4 | 35.5 | 38.7 | 42.2 | 46.3 | 50.0 | **51.5** | 47.7 | 33.6 | 15.6 | 4.8 | 1.3 |
| 300 k, -10 dBm | 43.5 | 45.9 | 48.7 | 51.5 | 54.2 | 57.2 | 59.9 | **61.6** | 58.7 | 48.6 | 31.9 | 15.7 | 6.0 |

The simulated optimum comes from a parabola through the grid maximum and its two neighbours.
`handcalc` values use parameters extracted at W = 32u/ng = 8: n = 1.505, Vth = 0.584 V,
I0 = 8.83e-7 A, bulk=drain shift dVth_bd = 51 mV.

| RL, Pin | sim. opt. Vx | PCE at opt. | eq. (6) printed | corrected, 1 stage | numeric (3)-(5), 1 stage | corrected, chain (RL/2N) | numeric, chain | corrected chain - dVth_bd |
|---|---|---|---|---|---|---|---|---|
| 1 M, -15 dBm | **0.444** | 67.3 % | 1.047 | 0.463 | 0.461 | 0.553 | 0.541 | 0.501 |
| 1 M, -10 dBm | **0.446** | 74.2 % | 1.047 | 0.463 | 0.462 | 0.553 | 0.545 | 0.501 |
| 300 k, -15 dBm | **0.489** | 51.6 % | 1.094 | 0.510 | 0.507 | 0.599 | 0.582 | 0.548 |
| 300 k, -10 dBm | **0.493** | 61.6 % | 1.094 | 0.510 | 0.508 | 0.599 | 0.588 | 0.548 |

How to read the columns. "chain" maps the single-stage model onto one of the 2N devices: each carries
IL = Vout/RL across a DC step of about Vout/(2N), so RL_eff = RL/(2N) and Pin_dev = Pin/(2N). That
shifts the optimum by +nVT ln(2N) = +90 mV. The last column also subtracts the lower forward
threshold of the bulk=drain connection.

- **Eq. (6) as printed is wrong by exactly Vth:** 1.05/1.09 V. At those Vx values the simulated chain
  has PCE below 1 %.
- **The corrected single-stage form, evaluated with the real RL, lands 15-20 mV above the simulation**
  (0.463 against 0.444-0.446; 0.510 against 0.489-0.493). The RL dependence matches exactly: the
  simulation moves +45-47 mV from 1 M to 300 k, and nVT ln(10/3) = +47 mV. The optimum hardly moves
  with Pin (+2-4 mV from -15 to -10 dBm), as the log corrections predict. The numeric single-stage
  optimum is within 3 mV of the closed form.
- **The chain mapping overestimates by 0.1 V** (0.553/0.599). Adding the bulk=drain forward boost
  (-51 mV) closes about half of that gap (0.501/0.548). The remaining 55 mV comes from effects that
  eqs. (3)-(5) do not contain:
  - Capacitance across each device: the source to n-well junction (bulk = drain) and Cgs through the
    Vx source. It pumps charge back on every cycle, independent of Vx, and acts like extra reverse
    current, which favours a lower Is.
  - Reverse subthreshold current at |Vds| up to about 2A, which is 1.4-2.4 V here. DIBL is
    8.9 mV/V, so this is above the model's saturation current Is.
  - Forward conduction peaks reaching moderate inversion.
  - PCE is taken at fixed delivered Pin, so the amplitude differs at each Vx.

  These effects are named but not separated by simulation here. One candidate was tested and ruled
  out: the nmos first device (its own Vth at the same Vx). With an sg13_hv_pmos first device of the
  main size, the optimum stays at 0.45 V (PCE 63.4 / 65.3 / 62.6 % at Vx = 0.40 / 0.45 / 0.50, -15 dBm,
  1 M), 2 points below the nmos-first chain.
- **Practical rule for this chain:** Vx = Vth + nVT ln(nVT/(I0 RL)) - 0.02 V with the real RL, i.e.
  0.44 V at 1 MOhm and 0.49 V at 300 kOhm. The PCE curve is flat on the low side (-5 points at
  -0.1 V) and steep on the high side (-16 points at +0.1 V at 1 M, -15 dBm). Any error in the aux
  network's Vx should therefore fall low, not high.

### (c) 1 V sensitivity (5 stages, W = 32u, Vx = 0.44 V)

![sensitivity](img/sensitivity.png)

Pin (delivered) at which Vout = 1.0 V. It comes from a secant on ln A against 20 log Vout (within
0.15 dB), then interpolation.

| condition | RL = 1 MOhm | RL = 300 kOhm |
|---|---|---|
| tt 27 C | **-26.6 dBm** (A = 0.237 V, PCE 45 %) | **-20.6 dBm** (A = 0.295 V, PCE 38 %) |
| ss 125 C | -25.0 dBm (PCE 31 %) | -20.3 dBm (PCE 36 %) |
| ff -40 C | -26.6 dBm (PCE 46 %) | -20.6 dBm (PCE 39 %) |
| tt 27 C with limiter k = 4 (below) | -26.5 dBm | - |

Against stage count (tt 27 C, 1 M, Vx = 0.45 V): N = 3..8 give -27.3, -26.9, -26.6, -26.2, -25.8,
-25.4 dBm. The worst corner is ss 125 C at 1 MOhm, 1.6 dB worse than tt. Presumably the cause is leakage at a
fixed Vx: the hot optimum should be lower, because nVT and the leakage floor rise. This was not simulated. At 300 k the
corners are within 0.3 dB. All of these are ideal-Vx numbers and ignore the aux network, the layout
parasitics (well and MIM bottom-plate capacitance) and matching.

### (d) Device stress and shunt limiter (5 stages, W = 32u, Vx = 0.44 V, 1 MOhm)

Max over the recorded 100 cycles of |Vds| and |Vgs| for every device (`build/sweeps/stress.json`).

| chain | Pin | A | Vout | max chain \|Vds\| | max chain \|Vgs\| | limiter \|Vds\| per device | PCE -14 dBm (Vout) | PCE -10 dBm (Vout) | Pin for Vout = 1 V |
|---|---|---|---|---|---|---|---|---|---|
| unprotected | -0.06 dBm | 3.50 V | **28.8 V** | **6.36 V** (XM10; all 10 devices 6.2-6.4 V) | **5.92 V** | - | 68.6 % (5.2 V) | 74.1 % (8.6 V) | -26.6 dBm |
| limiter k = 4 | -0.15 dBm | 1.00 V | 3.36 V | 1.33 V | 1.16 V | 0.84 V | 14.3 % (2.38 V) | 6.8 % (2.60 V) | -26.5 dBm |
| limiter k = 6 | +0.13 dBm | 1.16 V | 4.94 V | 1.64 V | 1.20 V | 0.82 V | 29.2 % (3.41 V) | 14.4 % (3.78 V) | - |

Limiter = k diode-connected sg13_hv_pmos, W = 40u/ng = 10, L = 0.4u, from vout to vss. Each has
gate = drain and bulk = source, so each needs its own n-well. It is inserted into a copy of the
generated subckt.

- **The unprotected chain cannot stand 0 dBm.**
  - Every device sees |Vds| = 6.2-6.4 V and |Vgs| = 5.8-5.9 V. That is 1.75x the 3.6 V row and above
    the BVDSS of -5.3..-6.3 V (the model has no breakdown, so the number is an extrapolation).
  - Vout = 28.8 V. The wells of the output devices and CL would then sit at 29 V against substrate,
    beyond the -12 V p+/n-well and 15 V MIM ratings.
  - Device stress scales as |Vds|max ~ 1.8 A. The 3.6 V row is therefore crossed near A = 2.0 V,
    about -5 dBm (interpolated).
  - Vout crosses 3.6 V already near -17 dBm (estimated from Vout = sqrt(PCE Pin RL)). This is the
    load's problem rather than the chain's.
- **Limiter k = 4 (about 3.4 V clamp) keeps everything inside the row at 0 dBm.** Chain |Vds| is
  1.33 V or less, |Vgs| 1.16 V or less, 0.84 V per limiter device, Vout 3.36 V, node maximum 3.94 V.
  It costs nothing at sensitivity: -26.54 dBm against -26.55 dBm, because its DC leakage at 1 V is
  about 1 nA, 0.1 % of the 1 uA load.
- **The "PCE cost" at -14..-10 dBm is the clamp working, not a loss mechanism.** From -14 dBm up,
  Vout is pinned near 2.4-2.6 V, so the power into 1 MOhm is capped at about 5.7-6.8 uW. The rest is
  shunted, which gives PCE 14 % at -14 dBm and 7 % at -10 dBm, against 69 % and 74 % unprotected. The
  knee is soft: between -14 and -10 dBm, Vout only moves from 2.38 to 2.60 V.
- k = 6 clamps near 4.9 V. It protects the chain devices (1.64 V) but lets Vout exceed 3.6 V, so it
  is not sufficient for a 3.3 V load.
- **Recommendation:** a k = 4 diode stack (bulk = source, W = 40u) or an equivalent clamp with its
  knee at about 3.0-3.3 V. It keeps Vout at 3.6 V or below and the chain devices below 1.4 V up to
  0 dBm. The knee should be sharpened, for example with a stack driving a wide shunt nmos as in the
  aux variant, so that Vout between 2.5 and 3.3 V is not clamped early.
- Only tt 27 C was simulated. The stack's knee falls by about 2 mV/K per device, so at 125 C the k = 4
  knee moves down by about 0.8 V (an estimate, not simulated). This should be checked at ss/ff corners before adoption.

### Runtime

- Full run: 15.3 min wall (a 356 s, b 294 s, c+d 267 s) and 59 min of CPU. It shared the 8 cores with
  other sessions' ngspice and cargo jobs, at load average 10-14. On 8 idle cores the CPU time
  corresponds to about 8-9 min.
- `--quick`: 104 s with `STAGERECT_JOBS=2`. `tests/test_sweeps.py` (quick run plus helper tests)
  takes 81 s with 2 jobs.
