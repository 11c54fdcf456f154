# stagerect: the single entry point.
#   make tag     build the generator, write the tag netlists, run the hand analysis (milestone 1)
#   make test    cargo tests + pytest + gates + sign-offs (CI runs this via .ci/run); ends with the
#                list of unmet figures and unbuilt items (spec/unmet.toml), pass or fail
#   make release refuses while spec/unmet.toml holds an entry not shown out of reach
SHELL := /bin/bash
PY    := .venv/bin/python
BIN   := target/release/stagerect
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must point at the open PDKs holding ihp-sg13g2)
endif

.PHONY: all setup tag tag-netlist hand sweeps report-m1 faults test test-rust test-py clean check-tag check-tag-short check-tag-ci mc \
        unmet release

# pytest's exit 5 (no test collected) is a failure, not a pass
define pytest
	$(PY) -m pytest $(1); rc=$$?; if [ $$rc -eq 5 ]; then echo "pytest: no tests ran (exit 5): failing"; exit 1; fi; exit $$rc
endef

all: tag

.venv/.stamp: requirements.txt
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -r requirements.txt
	touch $@

$(BIN): $(shell find crates -name '*.rs' -o -name Cargo.toml) Cargo.toml
	cargo build --release --locked --quiet

setup: .venv/.stamp $(BIN)

tag-netlist: setup
	$(BIN) netlist variants/tag.toml -o build/tag

hand: setup
	$(PY) -m analysis.handcalc

sweeps: setup
	$(PY) -m analysis.sweeps

# main job: netlists, hand analysis and sweeps (milestone 1; sweeps ~15 min on 8 cores),
# the generated report docs/milestone1.md, and the layout sign-off of the tag rectifier
tag: tag-netlist hand sweeps report-m1 signoff-tag

report-m1: setup
	$(PY) -m analysis.report_m1

# every stage runs even when an earlier one fails (CI shows all that fails), then the unmet list is printed;
# the exit code is non-zero when any stage failed
TEST_STAGES := test-rust test-py test-gate signoff-tag check-monitor-short signoff-mon check-monitor-pex-short signoff-top \
               test-xcheck
test: setup
	@rc=0; for t in $(TEST_STAGES); do \
	    echo "=== make $$t"; $(MAKE) --no-print-directory $$t || { rc=1; failed="$$failed $$t"; }; \
	done; \
	echo; echo "=== make test: $$([ $$rc -eq 0 ] && echo 'every stage passed' || echo "FAILED:$$failed")"; \
	echo; $(PY) -m analysis.unmet || rc=1; exit $$rc

test-rust:
	cargo test --release --locked --quiet

test-py:
	@$(call pytest,-q -m 'not gate and not xcheck' tests)

# the independent cross-check decks (verify/xcheck/) against the gates' figures of the stages before (issue 12)
.PHONY: test-xcheck xcheck
test-xcheck: setup
	@$(call pytest,-q -s -m xcheck tests/test_xcheck.py)

# the committed cross-check report with the long settling proof (reports/xcheck.md, stamped with the netlist)
xcheck: setup
	$(PY) verify/xcheck/xcheck.py --long --report reports/xcheck.md

# the one list of what is not met and not built (spec/unmet.toml)
unmet: setup
	$(PY) -m analysis.unmet

# a release is cut only when the list holds nothing but rows shown out of reach (three recorded attempts)
RELEASE ?=
release: setup
	$(PY) -m analysis.unmet --release
	@test -n "$(RELEASE)" || { echo "release: give RELEASE=<name>"; exit 1; }
	git tag -a "$(RELEASE)" -m "stagerect $(RELEASE)"

# tag spec gate, CI form, in make test (tests/test_tag_gate.py: the committed heavy run reports/tag_gate_ci.json,
# stamp checked, its deciding points simulated again; failing rows must agree with spec/unmet.toml form "ci")
# and the planted circuit faults (tests/test_faults.py, started from the stored settled states)
.PHONY: test-gate
test-gate: setup
	@$(call pytest,-q -s -m gate tests)
faults: test-gate

# spec gate (issue 3): full = all corners x temperatures + 40-run MC, 1 dB step, writes the committed report;
# check-tag-short = the CI form: spec ci_conditions (tt 27, ss 125, ff -40) + 40-run MC, 3 dB step, CI bench
# budget (the form make test runs through tests/test_tag_gate.py)
check-tag: setup
	$(PY) -m analysis.checktag --full --variant variants/tag.toml --report reports/tag_schematic.md

check-tag-short: setup
	$(PY) -m analysis.checktag --ci --variant variants/tag.toml

# the CI form as a heavy run (about 40 min on 8 cores: every point settled by Newton shooting on every node),
# committed as reports/tag_gate_ci.json (stamped with the netlist's and the bench code's hashes) and
# reports/tag_gate_ci.md; make test refuses a stale stamp and runs its short form (tests/test_tag_gate.py)
check-tag-ci: setup
	$(PY) -m analysis.checktag --ci --variant variants/tag.toml --out build/checktag/ci \
	    --json reports/tag_gate_ci.json --report reports/tag_gate_ci.md

# the gate's CI form on the tag with other stage counts (issue 13: a different topology runs through the
# same code): spec/tag.toml [meta] stages_alt (counts, condition), no MC, one process per count, side by side;
# committed as reports/tag_stages/s<N>.json / .md (stamped as check-tag-ci); make test refuses a stale stamp
# and re-simulates one point of each
.PHONY: check-tag-stages
check-tag-stages: setup
	$(PY) -m analysis.checktag --stages-alt

# rail monitor spec gate (issue 5): full = 5 corners x -40/27/125 C, 40 mismatch runs at each of them,
# start-up ramps 1 us/100 us/10 ms at every condition, plus the post-layout gate (check-monitor-pex), all in
# the committed report reports/monitor.md; short = ci_conditions + 10 mismatch runs at each + start-up at
# tt 27 (run by make test)
.PHONY: pex-point check-monitor check-monitor-short pex-mon check-monitor-pex check-monitor-pex-short
MON_PEX_D = build/$(SIGNOFF_V)_mon/pex
MON_PEX = $(MON_PEX_D)/$(SIGNOFF_V)_mon_pex_c_wells.spice
check-monitor: setup
	rc=0; $(MAKE) --no-print-directory check-monitor-pex || rc=$$?; \
	$(PY) -m analysis.checkmon --full --pex-json $(MON_PEX_D)/checkmon_pex.json --report reports/monitor.md \
	    --json build/checkmon/full.json || rc=$$?; \
	exit $$rc

# short forms in make test: the gate's verdicts are held against spec/unmet.toml (a FAIL must be listed,
# a listed row must fail); exit 2 of the gate (simulation error) fails at once
check-monitor-short: setup
	rc=0; $(PY) -m analysis.checkmon --short --json build/checkmon/short.json || rc=$$?; \
	if [ $$rc -gt 1 ]; then exit $$rc; fi; $(PY) -m analysis.unmet --check monitor:ci build/checkmon/short.json

# post-layout monitor: GDS of <v>_mon, Magic C extraction (verify/pex.sh; wire R is irrelevant against
# the MOhm rhigh bodies and Magic's extresist did not finish on this block), the NWell/substrate junction
# (verify/wells.py + pex_wells.py), then the same benches at the spec ci_conditions with 10 mismatch runs
# each and start-up at each (check-monitor-pex, JSON for the report); the short form (make test) runs the
# three ramps and the tt 27 start-up on the extracted netlist
pex-mon: setup
	mkdir -p $(MON_PEX_D)
	$(BIN) netlist variants/$(SIGNOFF_V).toml -o $(MON_D)
	$(BIN) gds variants/$(SIGNOFF_V).toml -o $(MON_D) --cell mon
	verify/pex.sh $(MON_D)/$(SIGNOFF_V)_mon.gds $(SIGNOFF_V)_mon $(MON_PEX_D)/$(SIGNOFF_V)_mon_pex_c.spice c
	klayout -b -r verify/wells.py -rd gds=$(MON_D)/$(SIGNOFF_V)_mon.gds -rd top=$(SIGNOFF_V)_mon -rd out=$(MON_PEX_D)/wells.json
	$(PY) verify/pex_wells.py --wells $(MON_PEX_D)/wells.json --ext $(MON_PEX_D)/magic_c/$(SIGNOFF_V)_mon.ext \
	    --spice $(MON_PEX_D)/$(SIGNOFF_V)_mon_pex_c.spice --out $(MON_PEX)
# conditions, mismatch runs and start-up conditions of an extracted cell: spec/monitor.toml postlayout_*
check-monitor-pex: pex-mon
	$(PY) -m analysis.checkmon --cell $(MON_PEX) --startup-conds postlayout --json $(MON_PEX_D)/checkmon_pex.json
check-monitor-pex-short: pex-mon
	rc=0; $(PY) -m analysis.checkmon --cell $(MON_PEX) --mc 0 --startup-conds ci --rate-ms "" \
	    --json $(MON_PEX_D)/checkmon_pex_short.json || rc=$$?; \
	if [ $$rc -gt 1 ]; then exit $$rc; fi; $(PY) -m analysis.unmet --check monitor:layout $(MON_PEX_D)/checkmon_pex_short.json

# N runs (default: the spec row's 40, seeds from spec/tag.toml); make mc N=500 runs more
N ?=
mc: setup
	$(PY) -m analysis.mc $(if $(N),--n $(N)) --variant variants/tag.toml

clean:
	rm -rf build

# layout sign-off (issue 4): netlist, GDS, LEF, KLayout DRC (full deck, --no_density: density/fill
# belong to a finished tile), LVS (outcome parsed), guard-ring check, area
.PHONY: signoff-tag layout-png
SIGNOFF_V := tag
# the area row's limit [mm2] of the rectifier, read from spec/tag.toml (the monitor and top cell have no area row)
AREA_LIMIT := $(shell python3 -c 'import tomllib; print(next(r["limit"] for r in tomllib.load(open("spec/tag.toml", "rb"))["row"] if r["id"] == "area"))')
signoff-tag: setup
	$(BIN) netlist variants/$(SIGNOFF_V).toml -o build/$(SIGNOFF_V)
	$(BIN) gds variants/$(SIGNOFF_V).toml -o build/$(SIGNOFF_V)
	$(BIN) lef variants/$(SIGNOFF_V).toml -o build/$(SIGNOFF_V)
	klayout -b -r verify/offgrid.py -rd gds=build/$(SIGNOFF_V)/$(SIGNOFF_V).gds -rd top=$(SIGNOFF_V)_rect
	verify/drc.sh build/$(SIGNOFF_V)/$(SIGNOFF_V).gds $(SIGNOFF_V)_rect build/$(SIGNOFF_V)/drc
	verify/lvs.sh build/$(SIGNOFF_V)/$(SIGNOFF_V).gds build/$(SIGNOFF_V)/$(SIGNOFF_V).cdl $(SIGNOFF_V)_rect build/$(SIGNOFF_V)/lvs
	klayout -b -r verify/guardring.py -rd gds=build/$(SIGNOFF_V)/$(SIGNOFF_V).gds -rd top=$(SIGNOFF_V)_rect
	klayout -b -r verify/area.py -rd gds=build/$(SIGNOFF_V)/$(SIGNOFF_V).gds -rd top=$(SIGNOFF_V)_rect -rd limit=$(AREA_LIMIT)
	@python3 verify/png_stale.py build/$(SIGNOFF_V)/$(SIGNOFF_V).gds docs/img/layout_$(SIGNOFF_V).png || true

# monitor and top-cell layout sign-off (issue 5): <v>_mon alone (flat LVS vs <v>.cdl), then the top
# cell <v> = <v>_rect + <v>_mon (hierarchical LVS vs <v>_top.cdl); own build dirs
.PHONY: signoff-mon signoff-top
MON_D := build/$(SIGNOFF_V)_mon
TOP_D := build/$(SIGNOFF_V)_top
signoff-mon: setup
	$(BIN) netlist variants/$(SIGNOFF_V).toml -o $(MON_D)
	$(BIN) gds variants/$(SIGNOFF_V).toml -o $(MON_D) --cell mon
	$(BIN) lef variants/$(SIGNOFF_V).toml -o $(MON_D) --cell mon
	klayout -b -r verify/offgrid.py -rd gds=$(MON_D)/$(SIGNOFF_V)_mon.gds -rd top=$(SIGNOFF_V)_mon
	verify/drc.sh $(MON_D)/$(SIGNOFF_V)_mon.gds $(SIGNOFF_V)_mon $(MON_D)/drc
	verify/lvs.sh $(MON_D)/$(SIGNOFF_V)_mon.gds $(MON_D)/$(SIGNOFF_V).cdl $(SIGNOFF_V)_mon $(MON_D)/lvs
	klayout -b -r verify/guardring.py -rd gds=$(MON_D)/$(SIGNOFF_V)_mon.gds -rd top=$(SIGNOFF_V)_mon
	klayout -b -r verify/area.py -rd gds=$(MON_D)/$(SIGNOFF_V)_mon.gds -rd top=$(SIGNOFF_V)_mon
signoff-top: setup
	$(BIN) netlist variants/$(SIGNOFF_V).toml -o $(TOP_D)
	$(BIN) gds variants/$(SIGNOFF_V).toml -o $(TOP_D) --cell top
	$(BIN) lef variants/$(SIGNOFF_V).toml -o $(TOP_D) --cell top
	klayout -b -r verify/offgrid.py -rd gds=$(TOP_D)/$(SIGNOFF_V)_top.gds -rd top=$(SIGNOFF_V)
	verify/drc.sh $(TOP_D)/$(SIGNOFF_V)_top.gds $(SIGNOFF_V) $(TOP_D)/drc
	LVS_RUN_MODE=deep verify/lvs.sh $(TOP_D)/$(SIGNOFF_V)_top.gds $(TOP_D)/$(SIGNOFF_V)_top.cdl $(SIGNOFF_V) $(TOP_D)/lvs
	klayout -b -r verify/guardring.py -rd gds=$(TOP_D)/$(SIGNOFF_V)_top.gds -rd top=$(SIGNOFF_V)
	klayout -b -r verify/area.py -rd gds=$(TOP_D)/$(SIGNOFF_V)_top.gds -rd top=$(SIGNOFF_V)

layout-png: signoff-tag
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r verify/png.py \
	    -rd gds=build/$(SIGNOFF_V)/$(SIGNOFF_V).gds -rd png=docs/img/layout_$(SIGNOFF_V).png

# Magic RC extraction of the tag layout (issue 4): C-only and R+C netlists under build/tag/pex/, the
# n-well/p-substrate junctions Magic does not extract added per NWell (verify/wells.py + pex_wells.py:
# kit ddnwpsub, area/perimeter from the GDS), the R+C netlist reduced (pex_rmerge: sub-ohm resistors merged,
# wire-only subnodes eliminated), chain nets renamed for the benches (pex_bench --no-bench)
PEX_D := build/$(SIGNOFF_V)/pex
.PHONY: pex-tag pex-bench report-layout
pex-tag: signoff-tag
	mkdir -p $(PEX_D)
	verify/pex.sh build/$(SIGNOFF_V)/$(SIGNOFF_V).gds $(SIGNOFF_V)_rect $(PEX_D)/$(SIGNOFF_V)_rect_pex_c.spice c
	verify/pex.sh build/$(SIGNOFF_V)/$(SIGNOFF_V).gds $(SIGNOFF_V)_rect $(PEX_D)/$(SIGNOFF_V)_rect_pex.spice rc
	klayout -b -r verify/wells.py -rd gds=build/$(SIGNOFF_V)/$(SIGNOFF_V).gds -rd top=$(SIGNOFF_V)_rect -rd out=$(PEX_D)/wells.json
	$(PY) verify/pex_wells.py --wells $(PEX_D)/wells.json --ext $(PEX_D)/magic_c/$(SIGNOFF_V)_rect.ext \
	    --spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_c.spice --out $(PEX_D)/$(SIGNOFF_V)_rect_pex_c_wells.spice
	$(PY) verify/pex_wells.py --wells $(PEX_D)/wells.json --ext $(PEX_D)/magic_rc/$(SIGNOFF_V)_rect.ext \
	    --spice $(PEX_D)/$(SIGNOFF_V)_rect_pex.spice --out $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells_full.spice
	$(PY) verify/pex_rmerge.py --series --in $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells_full.spice \
	    --out $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells.spice
	$(PY) verify/pex_bench.py --no-bench --variant variants/$(SIGNOFF_V).toml --schematic build/$(SIGNOFF_V)/$(SIGNOFF_V).spice \
	    --raw $(PEX_D)/$(SIGNOFF_V)_rect_pex_c.spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_c_wells.spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells.spice \
	    --out $(PEX_D)

# one settled bench point at spec/tag.toml [postlayout] ci_point (tt 27 C, A = 0.55 V): schematic vs extracted C, C + junctions, R + C + junctions
pex-bench: pex-tag
	$(PY) verify/pex_bench.py --variant variants/$(SIGNOFF_V).toml --schematic build/$(SIGNOFF_V)/$(SIGNOFF_V).spice \
	    --raw $(PEX_D)/$(SIGNOFF_V)_rect_pex_c.spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_c_wells.spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells.spice \
	    --out $(PEX_D) --json $(PEX_D)/pex_bench.json

# the post-layout CI point as a heavy run (about 25 min on 2 cores: the R + C netlist starts from the C + junction
# netlist's settled state; 50 points per cycle for the runs and the Jacobians, whose columns agree then), committed
# as reports/tag_pex_point.json, stamped with each netlist's hash and the bench code's; tests/test_pex.py checks
# the stamps against the netlists it extracts and runs the short form (each row's record again from its state)
pex-point: pex-tag
	$(PY) verify/pex_bench.py --variant variants/$(SIGNOFF_V).toml --schematic build/$(SIGNOFF_V)/$(SIGNOFF_V).spice \
	    --raw $(PEX_D)/$(SIGNOFF_V)_rect_pex_c_wells.spice $(PEX_D)/$(SIGNOFF_V)_rect_pex_wells.spice \
	    --record-ppc 50 --probe-ppc 50 --out $(PEX_D)/point --json reports/$(SIGNOFF_V)_pex_point.json

# generated layout report reports/<v>_layout.md (DRC per rule, LVS, guard ring, areas, LEF pins, extraction
# inventory, junction C/leakage); GATE=1 adds the spec gate on schematic and extracted netlists side by side
# (--reuse: a gate result of the same netlist text and conditions is not run again). GATE_PEX=rc runs the
# extracted gate on R + C + junctions (default: the wiring resistance costs PCE that C alone hides, see
# docs/layout_notes.md), GATE_PEX=c on C + junctions (~3x faster per bench); GATE_FORM=ci runs the gate's CI
# form (3 dB, CI bench budget) instead of the short form (2 dB, default budget)
GATE ?=
GATE_PEX ?= rc
GATE_FORM ?= short
report-layout: pex-tag signoff-mon signoff-top layout-png
	$(PY) verify/report_layout.py --variant variants/$(SIGNOFF_V).toml --out reports/$(SIGNOFF_V)_layout.md \
	    $(if $(GATE),--gate --reuse --pex $(GATE_PEX) --form $(GATE_FORM))
