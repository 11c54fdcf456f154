# Layout notes (generator state)

Flow: `stagerect gds <variant> -o build/<v>` writes `build/<v>/leaves/spec.json` (distinct kit devices of
the netlister's circuit), runs `pdk/leaves.py` under `klayout -zz -r` (KLAYOUT_PATH from `$PDK_ROOT`;
override the binary with `$KLAYOUT`), reads the leaf GDS + `leaves.json` (bbox, S/D Metal1 strips, gate
poly, cmim plates) and writes `build/<v>/<v>.gds`, top cell `<v>_rect`. Same parameters, same bytes
(fixed GDS dates; cargo test `gds_bytes_are_deterministic`).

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

State on variants/tag.toml (aux): 0.0764 mm2 (768.98 x 99.40 um); DRC 0 (full deck, --no_density);
guard-ring check 35 wells ok; LVS fails only on the rhigh (see below), all MOS and caps match.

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
ext2spice extresist on; ~2 s / ~7 s). Ports rf vout vss from the Metal3 pin labels. Devices: 98
sg13_hv_pmos + 32 sg13_hv_nmos fingers (one X per finger, w per finger), 19 cap_cmim, 1 rhigh (as
l = unfolded length 1850.6 um, b = 0; kit leff for l=184u b=9 is 1846.1 um). C mode: 206 C, 40 of them to
vss (980 fF); rc: 917 C, 4751 R. `verify/pex_bench.py` renames the chain nets to a1..b4/g*/vbn (walk
from vout over the main bulk-to-drain fingers), ties capacitor-only nodes (the rhigh body node) to vss
with 1 TOhm (else the OP is singular and the .ic is lost), runs analysis.rectbench on both.
What Magic's netlist has / lacks (kit 0.3.0 extract tech):
- cmim bottom plate: yes, as linear C to vss (Metal5 area 7.136 aF/um2 + fringe, substrate = vss).
- n-well-to-substrate junction: NO (no D elements; the tech file says "TBD ... model as a diode").
  To add: per NWell polygon (35 wells) an `X<k> <well net> vss ddnwpsub w= l=` (kit diodes.lib, the
  NWell-bn junction of `isolbox`; area/perimeter from the GDS; it is a deep-n-well model, the nearest
  the kit ships) or the `dantenna`-style area/perimeter diodes; not done yet.
Not yet: cap-row wrapping, the n-well junction diodes, post-layout rows at corners through the spec gate.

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
