# stagerect

Rust generator of threshold-compensated Dickson RF-energy-harvesting rectifiers on IHP SG13G2
thick-oxide devices (sg13_hv_pmos, cap_cmim, rhigh), after zareianjahromi2022: a 5-stage PMOS Dickson
with every PMOS bulk tied to its drain and a gate compensation voltage Vx.

On a fresh machine these two commands do all set-up (a Python venv from the pinned `requirements.txt`;
`cargo build --release --locked`):

```
make tag     # main job: build, netlists, hand analysis + sweeps, docs/milestone1.md, layout sign-off of 'tag'
make test    # the tests (CI runs exactly this through .ci/run): cargo, pytest, the tag spec gate (CI form)
             # with the planted circuit faults, layout sign-offs and layout faults, monitor gates; it ends
             # with the list of what is not met and not built (spec/unmet.toml), pass or fail
```

Tools the two commands rely on: `make`; `cargo` (a rustup toolchain); `python3` >= 3.11 with `venv`;
`ngspice` (45); KLayout (`klayout`, and `$PYTHON_EXE` - default `python3` - with the `klayout` Python module
for the kit's run_drc.py / run_lvs.py); Magic (`magic`, for the extraction); and the IHP kit under
`$PDK_ROOT/ihp-sg13g2` (the Makefile and `.ci/run` export `PDK=ihp-sg13g2`). `.ci/run` checks each of them,
installs a missing Debian package (`make`, `ngspice`, `klayout`, `magic`, `python3`, `python3-venv`, `cargo`)
with apt-get, derives `RUSTUP_HOME`/`CARGO_HOME` from the `cargo` on PATH (never from HOME), makes
`$HOME/.xschem`, and fails with a message where it cannot (no `$PDK_ROOT`, no klayout module); `bash .ci/run
--check-only` does all but `make test`. It passes with `HOME` pointing at an empty folder.

**What is not met yet:** `spec/unmet.toml` is the one list (`make unmet` prints it; `make test` ends with it):
every spec row that fails at a condition (CI form, full form, post-layout), every planted fault the gate does
not catch, and every row, view and item of the brief not built yet, each with its best figure, the limit
and margin from `spec/*.toml`, and the attempts made. CI holds it both ways against what it measures (a FAIL
not listed, or a listed row that passes, fails CI). `make release RELEASE=<name>` refuses while it holds an
entry not shown out of reach.

Other entries: `make signoff-tag` (GDS, LEF, KLayout DRC with the kit's full deck, LVS, guard-ring check,
area), `make check-tag` (full spec gate: 5 corners x 3 temperatures, 1 dB step, 40-run MC; writes
`reports/tag_schematic.md`), `make check-tag-ci` (the CI form: the spec's ci_conditions tt 27 / ss 125 / ff -40 C,
3 dB step, 40-run MC; every bench point settled by Newton shooting on every node (docs/settling.md), a heavy run
of about 60 min on 6 cores committed as `reports/tag_gate_ci.json` / `.md`, stamped with the netlist's and the
bench code's hashes), `make mc N=500`, `make test-gate` (part of `make test`: refuses a stale
`reports/tag_gate_ci.json`, simulates its deciding points again, holds its verdicts against `spec/unmet.toml`,
and the planted circuit faults), `make pex-point` (the post-layout CI point on the schematic, C + junction and R + C + junction netlists, every node settled and verified: a heavy run of about 25 min on 2 cores committed as `reports/tag_pex_point.json`, stamped per netlist; `tests/test_pex.py` checks the stamps and runs each row's record again), `make xcheck` (independent ngspice decks and a KLayout script re-measure every
figure kind of the reports, with the long settling proof from above and below: `reports/xcheck.md`;
`make test-xcheck`, the last stage of `make test`, runs its CI form and the four planted harness errors). Every figure a gate runs at (Pin ranges and points, levels,
MC runs, seeds and mismatch sections, conditions, post-layout pairs) is read from `spec/*.toml`.
Layout: `make signoff-mon` / `make signoff-top` (monitor and top cell), `make pex-tag` (Magic C and R+C
extraction + the n-well junctions Magic lacks), `make pex-bench` (one tt 27 C bench point, schematic vs
extracted), `make report-layout [GATE=1]` (generated `reports/tag_layout.md`: DRC per rule, LVS, guard
rings, areas, LEF pins, extraction inventory; GATE=1 adds the spec gate on schematic and extracted
netlists side by side, slow: GATE_PEX=rc|c picks R + C + junctions (default) or C + junctions, GATE_FORM=short|ci
the gate's form), `make layout-png` (`docs/img/layout_tag.png`).

## Status (see docs/ and the issues)
- Milestone 1 (hand analysis, fixed spec tables): `docs/milestone1.md`, `spec/*.toml`.
- Tag rectifier with its own Vx network (`compensation.mode = "aux"`, every aux and limiter diode bulk =
  drain): layout DRC 0 / LVS match / guard rings ok, schematic vs post-layout (Magic R + C + n-well
  junctions) gate at tt 27 / ss 125 / ff -40 C in the CI form (`reports/tag_layout.md`; the wiring resistance
  of the RF path: docs/layout_notes.md); full spec gate over 5 corners x 3 temperatures + 40-run MC
  (`reports/tag_schematic.md`, `make check-tag`); rows not met are listed with figure, margin and reason in
  `spec/unmet.toml` and `docs/aux_chain_design.md` 0.5-0.7 (Vx tracking of bulk-to-drain
  diodes, forward S-B of the main devices at high drive, MC at -10 dBm against the 3.6 V clamp). DC screen
  of the network: `python -m analysis.auxscreen` (`reports/tag_aux_dc.md`).
  `variants/tag_ideal.toml` is the ideal-Vx hand-analysis variant (not for sign-off).
- Rail monitor: `docs/monitor_design.md`, `reports/monitor.md` (schematic and post-layout gate).

```
# layout
stagerect gds variants/tag.toml -o build/tag     # leaves from SG13_dev PCells via klayout -zz, wells/rings/routing by us
stagerect lef variants/tag.toml -o build/tag
```

## Layout of the repository
| path | what |
|---|---|
| `crates/stagerect/` | library + CLI: typed variants (`params.rs`), our SPICE netlister (`netlist/`) |
| `variants/*.toml` | one typed parameter set per variant (`tag.toml`) |
| `analysis/` | Python: ngspice runner with job pool (`runner.py`), rectifier bench (`rectbench.py`), hand analysis (`handcalc.py`), sweeps (`sweeps.py`) |
| `benches/` | ngspice deck templates (rendered into `build/`, runnable by hand there) |
| `pdk/` | KLayout leaf generator (SG13_dev PCells -> leaf GDS + terminal JSON), run by `stagerect gds` |
| `verify/` | DRC, LVS (outcome parsed: the kit's run_lvs.py exits 0 on mismatch), guard-ring check, area, PNG |
| `spec/` | specification tables: brief figure, adopted limit, reason for any revision |
| `docs/` | milestone reports |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs taken from elsewhere |

## CLI
```
stagerect netlist variants/tag.toml -o build/tag [--set main.w_um=40 ...]   # tag.spice (simulation), tag.cdl (LVS),
                                                                           # tag.manifest.json (what was built)
stagerect check variants/tag.toml
```
A bad variant file exits non-zero with one message naming the file, the field and the rule, and writes nothing.

## The manifest: the generator says what it built
`stagerect netlist` writes `<name>.manifest.json` from the same circuit model as the netlists (the tag's is
committed as `tests/cases/tag.manifest.json`): every device with its kit model, sizes, terminals, **role**
(`chain`, `first`, `aux_diode`, `gate_cap`, `gate_sink`, `first_gate_source`, `reference`, `bias_cap`,
`startup`, `limiter`, `coupling_cap`, `storage_cap`, `vx_source`, `monitor` with its section), the gate net
that compensates it, its bulk and the rule that allows it (bulk = drain; bulk = source or another net only with
the builder's stated reason); every net with its role (`rf`, `pumped` a_k, `storage` b_k, `vout`, `vss`,
`gate`, `aux_stack`, `bias`, `startup`, `limiter`; the monitor's `supply`, `output`, `internal`), its stage and
its quasi-static anchor; the n-well groups of the layout; the variant's parameters as validated. The layout
reads the net roles from the model; the Python side reads the manifest through `analysis/circuit.py`, which is
also the package's one SPICE parser: the gates' compensated set and stress device list, the benches' ladder
start and tied nodes, the fault tests' faulted devices and the extraction's chain walk
(`verify/pex_bench.py`) come from roles, never from names. `make check-tag-stages` runs the gate's CI form
unchanged on the tag at 3 and 8 stages (`reports/tag_stages/`).

## Benches
Every ngspice run happens in its own directory under `build/` with the kit's `.spiceinit` copied in and
`set num_threads=1` appended (several ngspice processes with default OpenMP threads collapse a pool); the pool
size is `nproc` (override with `STAGERECT_JOBS`). Rectifier benches start from `.ic` near the settled state
(a secant on the output slope finds it), record 200 RF cycles and measure the last 50; delivered power is the
mean of v(t)*i(t) at the RF port. A bench whose residual settling error |dVout/dt|*RL*CL exceeds 0.5 % of Vout
is reported as not settled.

## Packages
The brief names gds21 and lef21 (Rust) and numpy, scipy, scikit-rf, pytest (Python); all are served by the
registries here. `requirements.txt` pins what the Python code imports (numpy, scipy, matplotlib) and pytest;
scikit-rf joins it with the input match (use case 4), which is not built yet. The Rust crate also uses serde,
toml, serde_json and serde_path_to_error (field names in errors); gds21 and lef21 are pinned to 3.0.0-pre.2,
and `Cargo.lock` is used as is (`--locked`). lef21's writer emits `MACRO name ;`, which LEF does not allow;
`stagerect lef` strips the `;`.

## Sign-off refuses ideal elements
`stagerect gds`, `stagerect lef` and the CDL writer refuse a circuit holding an ideal element (an ideal source,
or an R/C that is not a kit device), such as the hand-analysis variant `variants/tag_ideal.toml`; `stagerect
netlist` still writes its simulation netlist (no CDL). The DC ties that the post-layout bench needs for
floating extracted nodes stand in the bench, outside the extracted block's subckt.
