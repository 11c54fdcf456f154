# Settling every slow node, and the independent cross-check (issue 12)

## 1. What was wrong

The gate settled a bench point by a secant on the output slope only: every other node started from a
DC operating point without RF (`rectbench.dc_ic`), and a point counted as settled when
|dVout/dt| x RL x CL was below 0.5 % of Vout over a 200-cycle record. Two assumptions failed:

- the bias nodes (the ten compensated gates on 0.94 pF each, the reference `vbn` on 0.94 pF with nA
  currents, the mirror and the limiter stack) relax over 1e3 .. 2e4 RF cycles, and their state under RF is
  not their DC state;
- RL x CL is not an upper bound of the output's time constant: the chain's capacitors add to CL.

Measured at the point the layout report quotes (tt 27 C, A = 0.40 V, `build/tag/tag.spice`):

| how | Vout [V] | note |
|---|---|---|
| old gate (Vout secant, 200 cycles) | 2.1156 | "settled" |
| plain transient from that state, 30000 cycles | 2.0996 (1k) -> 1.8561 (10k) -> 1.7239 (20k) -> 1.6346 (30k) | still falling ~7 mV per 1000 cycles; `vbn`, the gates and `pb` drift with it |
| Newton shooting on every node (this issue) | 1.5365 | predicted distance 0.3 mV (Vout), 1.1 mV worst node; a 3000-cycle transient from it drifts 0.24 mV |

A start from half of every node (`vbn` at 0.23 V) went elsewhere: after 30000 cycles Vout 0.73 V and
still falling, with the reference stuck near its start (`vbn` 0.226 V). The reference has a second, dead
or nearly dead state that the start-up circuit does not leave within tens of microseconds. This is a
design finding for the reference (not fixed here; see the closing note of issue 12).

## 2. The method: Newton shooting on every node (`analysis/rectbench.py`, `bench_wave`)

- State x: every node of the block and vout at phase 0 of the RF source (the nodes of the subckt as the
  DC operating point prints them; Magic's auto-named nets and the subnodes of an R + C net are not state:
  they follow their net through milliohms).
- Map Phi: 100 RF cycles of the bench from `.ic` = x (all nodes), the end state read at exactly 100
  periods (the stop time printed to 12 digits: at 6 digits the period error of 0.03 % kicked the fast
  nodes by ~0.7 mV at every restart).
- **Restart error.** Phi(Phi(x)) differs from the 200-cycle run from x: +77 uV on `vbn`, +31 uV on `rs`,
  +40..60 uV on the gates, the same at reltol 1e-4, 1e-5 and 1e-6 and at 50..200 points per cycle, so
  not integration error but state that node voltages do not carry. Small, but the slowest mode (~2e4
  cycles, 0.006 of its distance per 100 cycles) integrates it: uncorrected, the fixed point sat ~20 mV
  above the continuous run. It is measured once per point (`restart_error`) and subtracted from Phi.
- Jacobian by finite differences (4 mV per node): the 50-cycle map differentiated at 25..50 points per
  cycle and squared. The map is smooth to about 1 uV, so the finite differences are clean.
- Damped Newton: the full step (at most 1 V on a node) is kept when the predicted distance shrinks,
  else a fresh Jacobian (budgeted) or a third of the step.
- **Settled** when the predicted distance of every node, d = -(J - I)^-1 F, is at most 1 mV + 0.5 % of
  Vout, with a Jacobian from within 10 % of the amplitude (a stale one underestimates the slow modes).
  This is the linearised form of "started from above and from below, the runs meet": it covers each slow
  node whatever its time constant. The record is one more run from the best estimate x + d (its last 50
  cycles are measured): the cross-check found that a record from the last iterate x, up to the
  tolerance away, put Pin 3.4..4.3 % high and Vx 7 mV high at -14 dBm in the limiter's clamp (section 7).
- First point from the quasi-static guess after a 2000-cycle warm-up transient (the limiter stack and the
  mirror relax, Newton then acts on the slow nodes). A Broyden update instead of fresh Jacobians was
  tried and diverged on large steps.
- Sweeps by continuation (`checktag.sweep_segment`): the first point mid-range (-15 dBm), then steps down
  and up, each from the nearest settled point moved along its tangent (the state's derivative in ln A, one
  extra run) with the previous Jacobian, at most 0.08 in ln A per step, halved when a point does not
  settle.

Cost: a point from a good neighbour takes 4..6 runs of 100 cycles; one that needs a fresh Jacobian
about 40 runs (the Jacobian's are a quarter of the cost). The CI form of the gate is therefore a heavy
run (`make check-tag-ci`, reports/tag_gate_ci.json, stamped with the netlist's and the bench code's
hashes); `make test` refuses a stale stamp and simulates its deciding points again (the short form).

## 3. The independent cross-check (`verify/xcheck/`)

Plain decks that share only the generated netlist and the kit with the harness:

- `rect.cir`: two copies of the rectifier, started above and below a given state, the same drive; Vout,
  Pin (mean of -v*i at the port), PCE, Vx of M2 and M7 (mean drain minus gate), max |Vds| / |Vgs| and max
  forward source-bulk bias of the chain, by `meas ... avg` and `vecmax`; the last-window mean of every
  slow node of both copies (XN lines).
- `monitor.cir`: one triangular rail ramp 0 -> 1.6 -> 0.6 V (3 s each way); thresholds from
  `when v(pg)=v(vdd)/2` (last rise, last fall), hysteresis, Iq at 1.2 V, PG at 0.7 V.
- `area.py`: the bounding box of the GDS top cell, KLayout, its own script.

`verify/xcheck/xcheck.py` compares (tolerances in `spec/xcheck.toml`, one reason each) and writes
`reports/xcheck.md`; `tests/test_xcheck.py` runs it last in `make test` and feeds it four planted harness
errors (power doubled, thresholds swapped, max for min, Vx sign), each of which must fail.

## 4. Post-layout point (tests/test_pex.py, verify/pex_bench.py)

At the old CI point A = 0.40 V (the knee) the post-layout benches, each from the quasi-static guess, did
not settle reliably with every node (C + junctions: 0.81 V, predicted distance 19.6 mV, not settled;
R + C + junctions 1.174 V, 21.2 %; schematic 1.541 V, 36.4 %). The spec's `ci_point` moved to A = 0.55 V
(mid-range, -15 dBm at tt 27 C), where all three settle (2026-12-17):

| netlist | Vout [V] | Pin [dBm] | PCE [%] |
|---|---|---|---|
| schematic | 2.8292 | -15.33 | 27.31 |
| C + junctions | 2.6079 | -18.98 | 53.75 |
| R + C + junctions | 2.7481 | -17.14 | 39.12 |

The extracted netlists take less power at the same amplitude and sit below the limiter's knee, hence
their higher PCE at this amplitude. In an R + C netlist Magic's own nets exist only as subnodes
(`a_17792_14834.t19`); one subnode per such net is part of the shooting state (else the net's slow
state, e.g. the first gate's, would be reset to its DC value at every restart).

## 5. The CI-form gate with every node settled (2026-12-17, `reports/tag_gate_ci.md`)

`make check-tag-ci`: 153 points over the three CI conditions (tt 27, ss 125, ff -40 C), 40-run MC, 51.6 min
on 8 jobs. Against the earlier CI form (Vout-only settle):

| row | tt 27C | ss 125C | ff -40C | before (tt / ss / ff) |
|---|---|---|---|---|
| vout_at_m14 [V] | 2.823 | 2.373 | 3.004 | 2.825 / 2.363 (unsettled) / 2.966 (unsettled) |
| pce_span [dB] | 10.70 | 8.537 | 11.52 | 11.07 / 10.22 / 12.13 |
| pce_peak [%] | 51.89 | 57.94 | 75.86 | 60.9 / 50.28 / 66.85 |
| vx_error [V] | 0.538 | 0.569 | 0.454 | 0.100 / 0.151 / 0.165 |
| stress [V] | 3.077 | 2.781 | 3.161 | 3.597 / 3.741 / 3.68 (unsettled) |
| fwd_sb [V] | 0.963 | 0.894 | 0.930 | 0.706 / 0.799 / 0.627 |
| mc_pce_m10 [%] | 7.664 (3 of 40 unsettled) | | | 5.427 (40 unsettled) |

- vx_error: M3 (drain a2) holds 0.31 .. -0.23 V of Vx over -20..-5 dBm where M4..M10 hold 0.39..0.46 V:
  with every node settled the first pumped node's gate sits near ground. The Vout-only settle had left
  every gate at its DC state.
- stress passes now at all three conditions: the earlier failures were unsettled clamp-region points.
- The knee (-22..-19 dBm at tt 27 C) is steep: the output moves about 8 V per unit ln A there; the
  continuation halves its step there, and several points take a fresh Jacobian.

## 6. The long settling proof, and the knee's unstable fixed point

`make xcheck` runs the rectifier deck for 20000 RF cycles at the three tt 27 C points, its two copies
started 0.5 % of Vout above and below the gate's settled state on every node (reports/xcheck.md):

| point | start gap [mV] | end gap [mV] (node) | copies' Vout [V] | gate's Vout [V] |
|---|---|---|---|---|
| A 0.3996 V, -21.86 dBm | 15.3 | 34.5 (vout) | 1.5419 above, 1.5074 below | 1.5323 |
| A 0.5830 V, -13.57 dBm | 28.3 | 5.0 (a5) | 2.8266, 2.8217 | 2.8331 |
| A 0.7120 V, -8.01 dBm | 28.7 | 5.1 (g3) | 2.8778, 2.8734 | 2.8734 |

At -13.6 and -8.0 dBm the copies met. At -21.9 dBm, on the knee, they moved apart, each away from the
gate's state: the gate's Newton shooting converged there to an **unstable** fixed point. The rectifier with
its Vx network is bistable on the knee (more output -> more reference current -> larger Vx -> a better
chain -> more output), and Newton finds fixed points whether they are stable or not. The harness does not
yet test stability (the eigenvalues of the map's Jacobian at the fixed point; a physical operating point
needs all inside the unit circle); until it does, points on the knee may be unstable states that the
circuit never sits in. Listed in spec/unmet.toml (the settling proof not built at -22 dBm).

## 7. Disagreements the cross-check found, and their fixes

| found | figure | root | fix |
|---|---|---|---|
| first CI-form run of the decks | Pin at -14 dBm 3.4 % (tt 27 C) and 4.3 % (ss 125 C) above the deck's, PCE 4.5 % below at ss 125 C, Vx of M2/M7 7-8 mV above | the harness measured its record from the last Newton iterate x, which lies up to the settling tolerance (1 mV + 0.5 % of Vout) from the fixed point; the deck started from the best estimate x + d. In the clamp 14 mV of Vout moves the shunt's current, hence Pin, by several per cent. A 50 vs 100 points-per-cycle difference was ruled out (the deck at 50 gives the same). | `rectbench.bench_wave` records a settled point from x + d (one more run). The stored CI-form gate was re-recorded from its stored x + d with that code (the Newton paths are deterministic and unchanged) and its MC rerun. |
| the long form at -21.9 dBm | the copies move apart | an unstable fixed point on the knee (section 6) | listed; a stability test of the fixed point is the next step |

## 8. A verified settled verdict, the fold, and a deterministic extraction (session 14)

**What CI found.** The clean-clone CI run of session 13 failed three tests, each on a settled flag that did not
hold up: the short form of the stored gate (ff -40 C, A = 0.552 V: stored "settled", a fresh Jacobian
predicted 48 mV on g5), the post-layout R + C point (929 mV off after 22 runs), and with it the cross-check's
post-layout row. The rule behind the first was that a Jacobian from within 10 % of the amplitude could declare
a point settled: a chord Jacobian that puts a slow mode at 0.95 where it is 0.995 predicts a tenth of the true
distance.

**The verified verdict** (`rectbench.bench_wave`). When the predicted distance d = -(J - I)^-1 F meets the
tolerance, one more run from x + d verifies it and is the record. Its own step dv gives the chord's
contraction rho = |dv| / |d|; the distance of x + d from the fixed point is at most |dv| / (1 - rho), which
must meet the same tolerance (1 mV + 0.5 % of Vout). rho >= 0.9 certifies nothing: Newton goes on from x + d
with a fresh Jacobian. Below 0.2 mV the step is the map's noise and counts as is. This costs no run where the
old code already made a record run. A fixed point whose map has an eigenvalue beyond 1.001 is not settled:
Newton finds unstable fixed points as readily as stable ones, and the circuit never holds them.
`tests/test_settling.py` holds both rules on known linear maps (a neighbour's Jacobian hiding a slow mode:
settled only after a fresh Jacobian, at the true fixed point; an eigenvalue of 1.02: not settled).

The stored ff -40 C point again, with the new rule and the CI budget: Vout 2.979 V (stored 3.001 V, 22 mV
off), PCE 24.1 % (stored 25.2 %), verified at 11.0 mV (tolerance 15.9 mV) after 8 runs and one Jacobian.

**The fold.** With unstable fixed points refused, the continuation down from -15 dBm at tt 27 C stops at the
upper branch's fold, -18.92 dBm (A = 0.4775 V): five halved steps found no stable settled point below it.
The rectifier with its Vx network is bistable there (section 6). Below a fold the sweep now takes a fresh
point a little lower (ln A 0.05, then 0.1; the first point's budget) and goes on from the branch the circuit
falls to: at tt 27 C the output falls from 2.58 V to 2.345 V at -19.57 dBm (A = 0.4542 V). A tag that loses
power follows the upper branch down to the fold and then falls; one that gains power from zero follows the
lower branch up to its own fold, which lies higher: the sweep reports the falling path.

**The post-layout point** (`make pex-point`, `reports/tag_pex_point.json`). The R + C netlist needs four
Jacobians to verify: its map has an eigenvalue of 0.9999991 (a near-floating net, tau about 1e8 RF cycles;
the C + junction netlist has it too, the schematic's largest is 0.989), and Jacobian columns at 25 points per
cycle against records at 100 did not contract. At 50 points per cycle for both, and started from the C +
junction netlist's settled state, it settles in about 23 min on 2 cores: beyond CI's budget, so it is a heavy
run, stamped with each netlist's hash and the bench code's. `tests/test_pex.py` checks the stamps against the
netlists it extracts and runs each row's record again from its stored state (the short form); the
cross-check deck re-measures the R + C row from the same state.

**Magic's net names.** The stamps found that Magic names the nets it has no label for after a tile of the net,
chosen by heap-pointer order: the same GDS gave permuted names in about one run of six, and with any other
caller path or environment (four of four). The circuit was the same; the names, and so the stored states
keyed by them, were not. `verify/pex.sh` now runs Magic in a fixed frame (address-space randomisation off,
an empty environment but for fixed-length values, a fixed work folder holding a copy of the GDS, one
extraction at a time): five callers with different paths and environments and two R + C runs agreed.
Labels on the internal nets in the generator's layout would remove the cause (issue 13's manifest knows every
net's role); noticed and left for then.

**The long proof again** (`make xcheck`, 20000 cycles, copies 0.5 % of Vout either side, reports/xcheck.md).
At -13.96 and -7.71 dBm the copies meet (gap 5.17 / 4.89 mV, tolerance 15.1 / 15.4 mV) and agree with
the gate (PCE 19.91 vs 19.76 %, 4.92 vs 4.90 %): the 5.5 % PCE gap of section 6 at -13.7 dBm is gone
with the verified settle. At -22.01 dBm (A = 0.3975 V, the lower branch) the copies end 34.97 mV apart
on vout (tolerance 8.41 mV) while their mean agrees with the gate (Vout 1.4759 vs 1.4823 V). A fresh
Jacobian there: largest eigenvalue 0.9913 at 25 points per cycle, 0.9932 at 50, a complex pair, so the
point is linearly stable with a slowest time constant of 1.2e4..1.5e4 cycles; 20000 cycles is 1.4..1.6 of
it, and a 7.4 mV kick on every node grows through the Vx loop before it decays. The gate's own stability
test there used a neighbour's Jacobian (0.9921): near a fold a fresh one per point would be the safer
test. The proof at that point needs about 1e5 cycles: listed as not built.
