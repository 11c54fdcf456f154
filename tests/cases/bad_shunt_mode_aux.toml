# test case (must be rejected): tag.toml with one fault: a [shunt] table with compensation.mode = "aux" (the [aux] network has its own limiter)
# stagerect variant: one Dickson rectifier for the IHP SG13G2 kit.
# Float fields accept integers too (w_um = 16 is fine); stages and ng must be integers.
# Unknown keys are errors.

name = "tag"                 # [a-z][a-z0-9_]*, used for subckt name "<name>_rect" and file names
description = "5-stage 920 MHz Dickson for RFID tag, 1 MOhm load"   # free text
stages = 5                   # number of Dickson stages N, integer 1..=20 (2N devices, N coupling caps, N-1 storage caps)
freq_hz = 920.0e6            # RF carrier frequency in Hz, > 0

[operating]                  # operating temperature range (benches / corners)
temp_min_c = -40.0           # minimum temperature in deg C
temp_max_c = 125.0           # maximum temperature in deg C, must be > temp_min_c

[load]                       # testbench load (ideal, bench only; not part of the block)
r_ohm = 1.0e6                # load resistance on vout in Ohm, > 0
c_out_pf = 10.0              # output (last storage) capacitor on vout in pF, > 0

[main]                       # main-chain sg13_hv_pmos, bulk tied to drain
w_um = 32.0                  # total width in um, > 0; w_um/ng >= 0.30 (model minimum width per finger)
l_um = 0.40                  # gate length in um, >= 0.40 (kit rule Gat.a4 / model minimum for hv pmos)
ng = 8                       # number of gate fingers, integer >= 1

[first]                      # first device of the chain (from vss to node a1)
device = "nmos"              # "nmos" (sg13_hv_nmos, bulk=drain=vss) or "pmos" (sg13_hv_pmos, bulk=drain=a1)
w_um = 8.0                   # total width in um, > 0; w_um/ng >= 0.30
l_um = 0.45                  # gate length in um: nmos >= 0.45 (rule Gat.a3), pmos >= 0.40 (rule Gat.a4)
ng = 2                       # number of gate fingers, integer >= 1

[caps]                       # cap_cmim, w and l in um; each >= 1.14 (MIM.a) and w*l <= 5625 (MIM.g)
coupling_w_um = 25.0         # coupling caps CC1..CCN (rf to pumped node a_k): width
coupling_l_um = 25.0         # coupling caps: length
storage_w_um = 25.0          # storage caps CS1..CS(N-1) (b_k to vss): width
storage_l_um = 25.0          # storage caps: length

[compensation]               # threshold compensation of the gates
mode = "aux"                 # "aux": auxiliary Vx network of [aux] (kit devices only). "ideal": ideal Vx sources, hand analysis only (variants/tag_ideal.toml)
# vx_v = 0.44                # only with mode = "ideal": compensation voltage in V, 0 <= vx_v <= 1.0


[aux]                        # auxiliary Vx network, reference, limiter (mode = "aux"); see docs/aux_chain_design.md. MOS are ng = 1.
diodes = 1                   # diode-connected sg13_hv_pmos (bulk = drain) per main gate, drain -> gate; integer 1..=8 (docs/aux_chain_design.md sec. 0.5)
diode_w_um = 0.6             # aux diode width (>= 0.30)
diode_l_um = 14.0            # aux diode length (>= 0.40, Gat.a4)
gate_cap_w_um = 25.0         # cap_cmim gate-to-drain per compensated device (MIM.a / MIM.g)
gate_cap_l_um = 25.0
sink_w_um = 3.0              # sg13_hv_nmos sink per gate, mirrored from MRN1 (>= 0.30); 3u/4u = 3/8 of MRN1 (~6 nA)
sink_l_um = 4.0              # (>= 0.45, Gat.a3)
first_gate = "diode"         # M1 (nmos) gate: "vbn" (reference Vgs) | "diode": one aux diode above vss, fed at the sink current (same Vx as the pmos gates)
ref_n_w_um = 4.0             # beta multiplier nmos MRN1 (diode, vbn = gate of M1 and the sinks); MRN2 = ref_ratio x
ref_n_l_um = 2.0
ref_ratio = 8                # beta multiplier ratio K, integer 2..=64: I = n VT ln(K) / R
ref_p_w_um = 2.0             # beta multiplier pmos mirror (bulk = source = vout)
ref_p_l_um = 4.0
ref_res_w_um = 0.5           # rhigh of the beta multiplier (>= 0.50, Rhi.a)
ref_res_l_um = 1840.0        # total length; segment = l / (bends + 1) >= 0.50 (Rhi.f)
ref_res_bends = 9
bias_cap_side_um = 25.0      # cap_cmim vbn -> vss (square side)
startup_w_um = 20.0          # start-up nmos MSU (zero-Vgs leakage pull-up of su, W/L ~ 44 x that of MSD: su rises while the reference is dead) and MS1 (kick)
startup_l_um = 0.45
lim_diodes = 6               # shunt limiter: pmos diodes (bulk = drain) vout -> lg; integer 1..=20
lim_diode_w_um = 2.0
lim_diode_l_um = 6.0
lim_sink_w_um = 4.0          # limiter sink on lg (gate vbn); 4u/4u = 1/2 of MRN1
lim_sink_l_um = 4.0
lim_w_um = 160.0             # shunt sg13_hv_nmos ML vout -> vss (gate lg)
lim_l_um = 0.45
lim_ng = 32

[monitor]                    # optional rail monitor (brown-out detector), subckt "<name>_mon vdd pg vss"; see docs/monitor_design.md
nmos_w_um = 2.0              # sg13_hv_nmos mirrors, pair, reference diode: width (>= 0.30)
nmos_l_um = 10.0             # ... length (>= 0.45, Gat.a3)
pmos_w_um = 2.0              # sg13_hv_pmos mirrors: width (>= 0.30)
pmos_l_um = 10.0             # ... length (>= 0.40, Gat.a4)
bias_nmos_w_um = 8.0         # bias core + reference nmos MN1, MN2 (per unit), MN3: width (W/L = nmos_w/nmos_l)
bias_nmos_l_um = 40.0        # ... length (area 16x the mirrors: mismatch of the PTAT current and of Vgs(MN3))
bias_pmos_w_um = 3.0         # bias core pmos MP1, MP2, MP3: width
bias_pmos_l_um = 150.0       # ... length: W/L 1/50, moderate inversion, so the mirror matches (docs/monitor_design.md)
beta_ratio = 8               # beta-multiplier area ratio (MN2 multiplier), integer 2..=64
startup_l_um = 200.0         # start-up pull-up pmos (two in series, w 0.3 um): length of each
ready_pmos_l_um = 50.0       # reference-ready lock: pmos mirror (w 0.3 um) length (about I/2)
ready_nmos_l_um = 20.0       # reference-ready lock: nmos (w 0.5 um, gate vr) length
delay_pmos_l_um = 90.0       # start-up delay: pmos mirror (w 0.3 um) length (about I/5 into the delay cap)
delay_cap_side_um = 31.6     # start-up delay cap_cmim side (square, ~1.5 pF); MIM.a / MIM.g
res_w_um = 0.5               # rhigh width (>= 0.50, Rhi.a)
res_bends = 9                # rhigh bends per resistor body; segment = total / (bends + 1) >= 0.50 (Rhi.f)
r1_l_um = 5400.0             # total rhigh length of R1 (PTAT bias current)
r2_l_um = 32000.0            # total rhigh length of R2 (PTAT part of the reference)
rt_l_um = 4756.0             # divider top
ra_l_um = 9378.0             # divider bottom (always in)
rs_l_um = 3556.0             # divider hysteresis segment (shorted while PG is low)

[shunt]                      # shunt limiter of a hand-analysis variant (mode = "ideal" only): diode-connected sg13_hv_pmos vout -> vss, bulk = source
diodes = 4                   # integer 1..=20
w_um = 40.0                  # width (w_um/ng >= 0.30)
l_um = 0.4                   # length (>= 0.40, Gat.a4)
ng = 10                      # integer >= 1
