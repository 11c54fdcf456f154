# stagerect

Rust generator of threshold-compensated Dickson RF-energy-harvesting rectifiers on IHP SG13G2
thick-oxide devices (sg13_hv_pmos, cap_cmim, rhigh), after zareianjahromi2022: a 5-stage PMOS Dickson
with every PMOS bulk tied to its drain and a gate compensation voltage Vx.

On a fresh machine (with `$PDK_ROOT` holding `ihp-sg13g2`, cargo, python3, ngspice), these two commands do
all set-up (Python venv with numpy, scipy, scikit-rf, pytest, matplotlib; `cargo build --release`):

```
make tag     # main job: build, write the tag netlists, run the hand analysis (milestone 1)
make test    # the tests (CI runs exactly this through .ci/run)
```

## Layout of the repository
| path | what |
|---|---|
| `crates/stagerect/` | library + CLI: typed variants (`params.rs`), our SPICE netlister (`netlist/`) |
| `variants/*.toml` | one typed parameter set per variant (`tag.toml`) |
| `analysis/` | Python: ngspice runner with job pool (`runner.py`), rectifier bench (`rectbench.py`), hand analysis (`handcalc.py`), sweeps (`sweeps.py`) |
| `benches/` | ngspice deck templates (rendered into `build/`, runnable by hand there) |
| `spec/` | specification tables: brief figure, adopted limit, reason for any revision |
| `docs/` | milestone reports |
| `tests/` | pytest; `tests/cases/` inputs we wrote, `tests/fixtures/` inputs taken from elsewhere |

## CLI
```
stagerect netlist variants/tag.toml -o build/tag [--set main.w_um=40 ...]   # tag.spice (simulation), tag.cdl (LVS)
stagerect check variants/tag.toml
```
A bad variant file exits non-zero with one message naming the file, the field and the rule, and writes nothing.

## Benches
Every ngspice run happens in its own directory under `build/` with the kit's `.spiceinit` copied in and
`set num_threads=1` appended (several ngspice processes with default OpenMP threads collapse a pool); the pool
size is `nproc` (override with `STAGERECT_JOBS`). Rectifier benches start from `.ic` near the settled state
(a secant on the output slope finds it), record 200 RF cycles and measure the last 50; delivered power is the
mean of v(t)*i(t) at the RF port. A bench whose residual settling error |dVout/dt|*RL*CL exceeds 0.5 % of Vout
is reported as not settled.

## Packages
The brief names gds21 and lef21 (Rust) and numpy, scipy, scikit-rf, pytest (Python); all are served by the
registries here. The Rust netlister uses serde, toml and serde_path_to_error (for field names in errors).
