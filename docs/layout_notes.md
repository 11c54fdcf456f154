# Layout notes (generator state)

Flow: `stagerect gds <variant> -o build/<v>` writes `build/<v>/leaves/spec.json` (distinct kit devices of
the netlister's circuit), runs `pdk/leaves.py` under `klayout -zz -r` (KLAYOUT_PATH from `$PDK_ROOT`;
override the binary with `$KLAYOUT`), reads the leaf GDS + `leaves.json` (bbox, S/D Metal1 strips, gate
poly, cmim plates) and writes `build/<v>/<v>.gds`, top cell `<v>_rect`. Same parameters, same bytes
(fixed GDS dates; cargo test `gds_bytes_are_deterministic`).

Manufacturing grid (5 nm, the deck's `*_Offgrid` rules): every coordinate the generator computes is a
grid multiple. Centres (`Rect::cx/cy`) round down to the grid and contact/via rows (`Shapes::cut_row`)
place their first cut on grid, so odd spans no longer put cuts 2.5 nm off (the substrate ring of the
2026-12-16 [aux] sizes had 2998 Cont 2 nm off: `cont_drw_Offgrid` 11992). `layout::to_bytes` refuses a
library with any vertex, placement origin or label off grid (or a rotation that is not a multiple of
90 degrees), and `leaf_of` refuses device sizes the PCells would snap (W per finger, L, cap and rhigh W/L
not on the grid, e.g. lim_w_um = 317 with ng = 7: 45.2857 um per finger), naming the nearest sizes; such
a size would fail LVS on the device size. `verify/offgrid.py` checks the flattened GDS in every sign-off
target (texts only on x/25 label layers: the PCells' annotation texts are not mask data). Checked DRC 0 /
LVS match with `--set` alternatives: aux.diode_w_um=0.3 diode_l_um=20; lim_ng=32 sink_w_um=1.0;
diode_w_um=0.33 lim_w_um=317.1 lim_ng=7; sink 1.37/3.33 main 31.5/ng 7; caps 24.33/21.17, gate caps
7.77 x 5.13; lim_sink_l 1.13, startup_w 2.21, lim_diode_l 7.77. Cargo tests:
`every_shape_on_grid_for_any_leaf_size`, `cut_rows_and_centres_snap_to_grid`, `off_grid_layout_is_refused`,
`device_sizes_between_grid_points_are_refused`.

Drawn by the generator (crates/stagerect/src/layout/):
- MOS row in netlist order; per device a tile: gate poly bar + poly contact (PCells draw none), S strips
  extended down to a Metal2 bar, D strips up to a Metal2 bar, tap ring (Activ + Cont + Metal1, width
  0.5 um). PMOS: n-tap ring in its own NWell + ThickGateOx (ring + 0.7 um), one well per device.
  NMOS: p-tap ring (Activ + pSD) inside ThickGateOx. Tiles 3 um apart (NW.b1 1.8 um).
- cmim row in netlist order; MINUS via a Metal5 tab, PLUS via a TopMetal1 tab to a Metal5 island
  (TopVia1, >= 2 um from MIM), Via4 to Metal4.
- Channel between the rows: one Metal3 track per net with >= 2 terminals or a port; Metal2 verticals from
  the MOS row, Metal4 verticals from the caps. Single-terminal nets (gates in ideal mode) get no track.
- p+ substrate guard ring around all, tied to vss; port tracks run out to Metal3 pins (30/2 + 30/25 label).

Verification: `verify/drc.sh X.gds TOP` (full deck, `--no_density`: density/fill belong to a finished
tile), `verify/lvs.sh X.gds X.cdl TOP` (reads the Outcome line), `klayout -b -r verify/area.py -rd gds=X.gds`.

Added (aux network support):
- rhigh leaves: the PCell rotated 90 degrees at the end of the cap row; each contact pad gets a Metal1 stub
  and a Via1..Via3 stack to a Metal4 landing, routed like a cap terminal. Bulk = substrate (vss ring).
- caps narrower than 8 um: MINUS tab out of the bottom plate's left edge, PLUS TopMetal1 tab up to a Metal5
  island (DRC-clean and LVS-matching with 5x5 and 3x3 um caps: `--set aux.gate_cap_w_um=5 ...`).
- `m > 1` devices are drawn as m copies (LVS combines them). Gate nets with >= 2 terminals get tracks.
- Still one cap row: on tag the MOS row (45 tiles, 769 um) is the longer one; cap-row wrapping is not done.

State on variants/tag.toml (aux) when the aux network was first laid out: 0.0764 mm2 (768.98 x 99.40 um); DRC 0
(full deck, --no_density); guard-ring check 35 wells ok; LVS failed only on the rhigh (see below, since fixed).
State of 2026-12-16 (session 11, after the RF-path work): 0.08819 mm2 (841.5 x 104.8 um), DRC 0, LVS match,
28 wells with closed rings, off-grid 0 (reports/tag_layout.md).

**rhigh LVS (netlister, not layout):** the kit's LVS measures a bent rhigh as `l = l_pcell + d(w, b)` and
`ps = 0.18u` (b > 0), and compares w, l, ps, b exactly. Measured (kit extraction on PCells, l = 20/50/184u):
d = 0 (b=0), 0.5 / 0.845 / 1.055 um (w=0.5u, b=1/3/9), 1.0 / 1.595 / 1.955 um (w=1u, b=1/3/9), independent
of l; ps = 0 when b = 0. Our CDL writes `l=184u b=9` without ps, so RREF mismatches. With the CDL line
`l=185.055u ps=0.18u b=9` the tag layout matches (checked on a patched copy under build/).

Sign-off: `make signoff-tag` (netlist, gds, lef, DRC, LVS, guard ring, area); `make layout-png`
writes docs/img/layout_tag.png. `verify/guardring.py` (klayout -b -r, or $PYTHON_EXE with the klayout
module) checks per NWell: closed n-tap ring (Activ, no pSD) around all P+, Metal1 closed on it, no point of
the ring > 2.5 um from a Cont; `verify/plant_fault.py IN OUT ring_removed|ring_gap [WELL]` plants the
fault on a copy (both caught, exit 1, message names the well's box in um).
LEF: `stagerect lef` (lef21 3.0.0-pre.2; its writer emits `MACRO name ;`, dropped by us): pins rf, vout,
vss on Metal3, one OBS rectangle per metal layer (Metal3 cut back 1 um clear of the pins).
Planted layout faults (`tests/test_layout_faults.py`, in `make test`, ~50 s): on copies under
build/layout_faults/ made by `verify/plant_fault.py`: `short_tracks I J` (Metal3 bridge a1-b1 ->
lvs.sh NO MATCH, one extracted net fewer, MM2 with drain == source; unfaulted MATCH), `mim_space K GAP`
(MIM #2 moved to 0.40 um of MIM #1 -> drc.sh reports MIM.b (+ MIM.c, the moved MIM leaves its Metal5
plate); unfaulted 0), `ring_removed 3` (guardring.py FAIL naming NWell #3's box; unfaulted all ok).

Magic PEX: `make pex-tag` -> `verify/pex.sh X.gds TOP OUT.spice c|rc` (verify/pex.tcl: gds read, flatten,
extract all, ext2spice lvs/ngspice, cthresh 0; rc adds extract do resistance + extresist all +
ext2spice extresist on; ~2 s / ~7 s), then the n-well junctions (below), then `verify/pex_bench.py
--no-bench` renames the chain nets (a1..b4/g*/vbn, walk from vout over the main bulk-to-drain fingers) into
`build/tag/pex/tag_rect_pex_named_{c,c_wells,wells}.spice`. Ports rf vout vss from the Metal3 pin labels.
`make pex-bench` adds one settled bench point (tt 27 C, A = 0.4 V) on the schematic and the three
extracted netlists side by side (`--json build/tag/pex/pex_bench.json`, read by the layout report).

What Magic's netlist has / lacks (kit 0.3.0 extract tech), and what we add:
- cmim bottom plate: **present** in Magic's output, as linear C from the MINUS net to vss (Metal5 area
  7.136 aF/um2 + fringe; substrate = vss). Checked by `tests/test_pex.py` (every cap whose MINUS is not
  vss has C to vss; e.g. the gate caps' MINUS nets g7, g9, g10 carry 17 fF each) and listed in the report.
- n-well-to-substrate junction: **absent** (no D elements; the tech file says "TBD ... model as a diode").
  **Added** by `verify/wells.py` + `verify/pex_wells.py` (in `make pex-tag`):
  1. `wells.py` measures every merged NWell polygon of the flattened GDS: area, perimeter, bbox, P+ gates.
  2. Each well's net is the substrate node of the PMOS fingers inside it in Magic's `.ext`
     (`device msubckt sg13_hv_pmos x y ... "<bulk>"`); all fingers of a well must agree (checked).
  3. Per well `Xnwsub<k> <well net> vss ddnwpsub_pex ab=<area>p pb=<perimeter>u`. The kit ships no plain
     NWell/p-substrate diode (dantenna is n+/p-sub, dpantenna p+/n-well, dpwdnw is inside a deep n-well);
     `ddnwpsub` of `libs.tech/ngspice/models/diodes.lib` is the NWell/bn (substrate) junction of the
     isolbox, with area (`dsub_mod`, `doutcaparea_mod`) and perimeter (`dsubedge0_mod`) current and
     capacitance and a T range of -40..125 C: the nearest model, used with the well's own area and
     perimeter (xd = 0). `ddnwpsub_pex` is that subckt read from $PDK_ROOT at run time with one numerical
     change: the fixed corner term (`doutcapcorner`, cjsw * 14.4 um) in the equivalent area form, because
     the kit's sidewall form stops ngspice's transient ("Timestep too small") as soon as the junction is
     driven forward (checked on a one-diode deck). The model text is appended after the top subckt.
  4. In the R+C netlist the junction sits on the bulk subnode of a PMOS finger of the well's net.
  On tag (variants/tag.toml of 2026-12-16, first_gate diode, 0.6u/14u aux diodes): 28 wells, 3539.7 um2,
  1332.6 um perimeter, on 25 nets; all junctions together 1.03 pF at 0 V (27 C), reverse current 0.07 pA
  at 27 C and 7.0 nA at 125 C (1-2 V, gmin off). 7 nA is about 0.3 % of the 2 uA load current at 2 V but
  of the order of the aux network's nA bias currents: that is what the 125 C post-layout rows must show.
- The 1 TOhm tie stays: the only capacitor-only node is Magic's node of the substrate under the rhigh body
  (`a_111000_40#`, 0.13 pF to vss), not a well, so the junctions do not remove the need for it.
  `pex_bench.py` puts it inside the top subckt (it used to land in the first `.ends` of the file).
Inventory (tag_rect, 2026-12-16): 91 sg13_hv_pmos + 56 sg13_hv_nmos fingers (one X per finger), 20 cap_cmim,
1 rhigh; C only: 180 C, 32 to vss (954 fF); R+C: 1081 C (888 fF to vss), 5108 R; + 28 junctions.
Bench point tt 27 C, A = 0.4 V (`make pex-bench`, 200 recorded cycles, all settled; layout of 2026-12-16
after the RF-path work below):

| netlist | Vout (V) | Pin (dBm) | PCE (%) |
|---|---|---|---|
| schematic | 2.116 | -21.18 | 58.7 |
| extracted C | 1.799 | -22.71 | 60.4 |
| extracted C + junctions | 1.660 | -23.19 | 57.5 |
| extracted R + C + junctions (reduced, 0.05 Ohm) | 1.778 | -21.21 | 41.8 |

**Wiring resistance in the RF current path (session 11).** The rectifier's input is high-Q (input
reactance of tens of Ohm against a real part of kOhm), so the RF current in the feed is about 1 mA rms and in
each pumped node a few 0.1 mA rms at -20 dBm, and tenths of an Ohm cost microwatts. Measured by saving every
resistor's current in the R + C bench and taking mean i^2 R per net (scratch scripts, not committed):
before this work 3.6 uW of 9.2 uW input went into wiring (rf bus 1.7 uW, a2..a5 about 0.35 uW each, gate
nets g3..g9 about 0.06 uW each, vss 0.14 uW); after it 2.0 uW of 7.6 uW (rf 0.53, a2..a5 0.24..0.28 each, vss
0.13, g-nets 0.22 together). What was changed in the generator: 3 Via1 per drain strip and 2 per source strip
(one before), 2 x 3 cut arrays at every vertical/track crossing, channel verticals of the chain and gate
nets widened to 1.3 um where the neighbours allow, 0.8 um tracks for the chain nets, strap risers as wide as
their vertical with 2-row Via3/Via4 arrays and 2 TopVia1 (joined at the vertical's top for Metal2
verticals), the cap MINUS tab with 8 x 3 Via4, and the rf feed: a 6.6 um TopMetal2 bus that also covers every
coupling cap's TopMetal1 plate (which is rf itself) with a 12 x 12 TopVia2 array, and a via-stack feed column
from the cap-row bottom to the rf track. Area unchanged (0.08819 mm2).
What still dominates: the pumped nodes (about 1.0 uW together), 13-15 Ohm from a coupling cap to a
transistor finger, about half of it inside the device tile (Via1 + the PCell's 0.16 um Metal1 strip +
contacts). Placing each coupling cap under its two transistors would remove the track run. Magic models
large via arrays as a coarse mesh of 9-Ohm cuts, so its figure for our arrays is probably pessimistic.
The measurement itself had a blind spot: `verify/pex_rmerge.py` merged resistors below 1 Ohm, which shorted
the TopMetal2 bus segments (0.3-0.6 Ohm at 1 mA rms) and read 35 % where the unreduced netlist gave about
30 %; the threshold is now 0.05 Ohm (about 1400 of 5400 resistors kept, parallel capacitors joined).
The C-only rows do not show any of this: a post-layout figure from C + junctions alone overstates PCE by
about 15 %-points at this point. `tests/test_pex.py` (CI) extracts R + C too and runs the schematic, the
C + junction and the R + C + junction benches side by side: all must settle, C + junctions within 10 % of the
schematic's PCE, R + C + junctions at least half of it (a guard against new series resistance in the RF path).
Post-layout spec rows at corners: `make report-layout GATE=1` (reports/tag_layout.md).

## Rail monitor `tag_mon` and top cell `tag` (issue 5)

`stagerect gds|lef <variant> -o D --cell mon|top` (default `--cell rect` is the rectifier, unchanged: same
bytes as before). `mon` writes `D/<v>_mon.gds` (leaves in `D/leaves_mon/`), `top` writes `D/<v>_top.gds`
with cells `<v>_rect`, `<v>_mon` and the top `<v>`. `stagerect netlist` also writes `D/<v>_top.cdl`
(the full CDL + `.subckt <v> rf vout vss pg` with `XRECT rf vout vss <v>_rect`, `XMON vout pg vss <v>_mon`)
when the variant has a `[monitor]`; `<v>.cdl` and `<v>.spice` are unchanged.
Code: `crates/stagerect/src/layout/mon.rs` (`build_block`, `build_top`); device tiles are the rectifier's
(`mos_core` split out of `mos_tile`, `cap_tile`, `res_tile`), so the monitor follows `[monitor]`.

Monitor block (`build_block`), bottom to top:
- MOS groups: every MOS of one kind and bulk net in netlist order (m copies side by side, 3.32 um leaf gap)
  inside one tap ring: all monitor pmos (bulk vdd) share one NWell + ThickGateOx with one n-tap ring, all
  nmos one p-tap ring in ThickGateOx. Bulk tie: Via1 at the ring's bottom-left corner.
- the cmim (CD) mirrored about x (tabs face the channel), after the MOS groups;
- rhigh leaves lying along x (as in the rectifier; CDL lengths through RHIGH_LVS_OFFSETS): widest first, every
  one that fits beside the MOS groups and cap in the upper row goes there, the rest into shelves under the
  channel (nearer shelves keep 1.5 um clear of Metal4 verticals from farther ones; a tile that cannot fit
  widens the block instead of failing).
- channel of Metal3 tracks at 0.8 um pitch, p+ substrate ring tied to vss, pins vdd/pg/vss at the left.
- block width = max(longest rhigh, MOS + cap row). With res_bends = 9 one rhigh segment is total/10, so
  R2 (31.9 mm total -> 3190 um segment) alone sets the width; more bends (needs a measured
  RHIGH_LVS_OFFSETS row for that b) would shrink it almost proportionally.

Top (`build_top`): `<v>_rect` at the origin, `<v>_mon` 12 um to its right, bottoms aligned; from each child
pin a Metal3 stub to a Metal4 column just left of it, down to one Metal3 lane per top net under both cells
(lanes 1.5 um apart); top pins rf, vout, vss, pg (Metal3 x/2 + x/25) at the lanes' left ends.
Same-name leaves of the two children (e.g. nmos_w1_l4_ng1) are checked to have the same shapes.

LVS of the top runs in the kit's deep (hierarchical) mode (`LVS_RUN_MODE=deep verify/lvs.sh ...`): in the
default flat mode the monitor's `vdd` label joins the top net `vout` and the strict port check reports
`Port mismatch 'vdd,vout' vs. 'VOUT'` although every device matches. Checked that deep mode still fails on
a swapped monitor pin (pg/vss) and on one pmos width changed in the CDL.

Sign-off (`make signoff-mon`, `make signoff-top`, own dirs build/<v>_mon, build/<v>_top; both in `make test`,
together 79 s with `taskset -c 0,1`), on variants/tag.toml with the monitor parameters of 2026-12-16
(r2_l_um 31900, bias devices 4/20 um):
- tag_mon: DRC 0 (full deck, --no_density), LVS MATCH vs `tag.cdl` (flat, strict ports), guard ring
  1 well ok, **3204.52 x 78.74 um = 0.2523 mm2**.
- tag (top): DRC 0, LVS MATCH vs `tag_top.cdl` (deep), guard ring 36 wells ok,
  **3992.20 x 107.15 um = 0.4278 mm2**. LEF `build/<v>_top/<v>_top.lef` (pins on Metal3 at the left edge).
Not done: the monitor is long and thin (3.2 mm, set by R2's segment length); no extraction of the monitor.
