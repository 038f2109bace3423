# pohsi: common jobs
SIGNOFF ?= signoff
CONFIG := signoff/pohsi.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BLOCK_BENCHES := bias_op bias_vref splitter_dc splitter_step splitter_ac integrator_ac \
	integrator_tails integrator_headroom output_dc
PYTHON ?= python3
PYTHON_EXE ?= python3
GDS := build/gds/pohsi_integrator.gds
WELLS := build/gds/pohsi_integrator_wells.txt

.PHONY: sim check test signoff headroom blocks pending layout extracted layout-png mismatch crossings \
	datasheet offset

# main job: ac and thd at the typical corner, on the drawn integrator's extracted netlist
sim: extracted
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 0

# what CI runs
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; stops at the first that fails
signoff: extracted
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

headroom: extracted
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner --samples 0; done

# every block bench at every corner, while designing
blocks: extracted
	for bench in $(BLOCK_BENCHES); do for corner in tt slow fast; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --samples 0 || exit 1; done; done

# drawn integrator: GDS and well report, extracted netlist with the wells' edges, picture
layout:
	mkdir -p build/gds
	$(PYTHON_EXE) layout/pohsi_integrator.py ip/pohsi_integrator.sp $(GDS) $(WELLS)

extracted: layout
	$(SIGNOFF) extract -D wells= --to build/extracted/magic signoff/pohsi_integrator.toml
	$(PYTHON) tools/wells.py build/extracted/magic/pohsi_integrator.spice $(WELLS) \
		build/extracted/pohsi_integrator_wells.spice

layout-png: layout
	$(PYTHON_EXE) layout/picture.py $(GDS) doc/pohsi_integrator.png

# 200 mismatch samples of the ac bench at slow and at its hot crossing, where f3db is lowest
# The slow run names temp=0 so that it leaves out the hot crossing row's own samples.
MISMATCH_SAMPLES ?= 200
MISMATCH_JOBS ?= 4
# a sample that the simulator fails is a miss: tools/mismatch.py names it, and fails on a missing sample
MISMATCH_NOTE := signoff sim: some runs failed; tools/mismatch.py counts each as a miss
mismatch: extracted
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --at temp=0 --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
		--out build/mismatch/slow || echo "$(MISMATCH_NOTE)"
	$(PYTHON) tools/mismatch.py build/mismatch/slow/spec/ac --samples $(MISMATCH_SAMPLES) \
		> build/mismatch/slow.txt
	cat build/mismatch/slow.txt
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --at temp=70 --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) \
		--out build/mismatch/slow_70 || echo "$(MISMATCH_NOTE)"
	$(PYTHON) tools/mismatch.py build/mismatch/slow_70/spec/ac --samples $(MISMATCH_SAMPLES) \
		> build/mismatch/slow_70.txt
	cat build/mismatch/slow_70.txt

# output offset at rest: 24 mismatch samples of the startup bench at tt and at slow
# bench/offset.toml holds the sampled row, so that CI does not run it.
OFFSET_SAMPLES ?= 24
OFFSET_JOBS ?= 3
offset: extracted
	mkdir -p build/offset
	@for corner in tt slow; do \
		$(SIGNOFF) sim bench/offset.toml startup --corner $$corner --samples $(OFFSET_SAMPLES) -j $(OFFSET_JOBS) \
			--out build/offset/$$corner > build/offset/$$corner.log 2>&1 \
			|| echo "signoff sim exited non-zero at $$corner, see build/offset/$$corner.log"; \
		$(PYTHON) tools/offset.py build/offset/$$corner/spec/startup --samples $(OFFSET_SAMPLES) \
			> build/offset/$$corner.txt || exit 1; \
		echo "$$corner:"; cat build/offset/$$corner.txt; done

# crossed corners, outside CI
# Each entry is name/configuration/corner/settings, with + between settings. The locked processes
# at another supply or temperature run on the locked corners, the others on pohsi_crossings.
CROSSINGS := \
	ss_low_hot/pohsi/slow/temp=70 \
	ff_low_cold/pohsi/fast/vdd=1.62+temp=0 \
	ff_low_hot/pohsi/fast/vdd=1.62 \
	ss_low_cold_cap_low/pohsi_crossings/ss_low_cold_cap_low/- \
	ff_high_hot_cap_high/pohsi_crossings/ff_high_hot_cap_high/- \
	sf_low_cold/pohsi_crossings/sf_low_cold/- \
	sf_high_hot/pohsi_crossings/sf_high_hot/- \
	fs_low_cold/pohsi_crossings/fs_low_cold/- \
	fs_high_hot/pohsi_crossings/fs_high_hot/- \
	tt_low_cold/pohsi_crossings/tt_low_cold/- \
	tt_high_hot/pohsi_crossings/tt_high_hot/-
CROSSING_BENCHES := ac thd/mi=10 thd/mi=30 step startup headroom bias_op bias_vref splitter_dc \
	splitter_step integrator_tails integrator_headroom output_dc junctions \
	ac/bw=1 thd/bw=1+mi=10 startup/bw=1 powerdown wake/bw=0 wake/bw=1 toggle
CROSSING_JOBS ?= 4

define CROSSING_JOB
IFS=/; set -- $$1; unset IFS; \
label=$$5$$(echo "$${6:+_$$6}" | tr -d =); settings=""; \
for setting in $$(echo "$$4+$${6:--}" | tr + " "); do \
	[ "$$setting" = - ] || settings="$$settings --at $$setting"; done; \
$(SIGNOFF) sim signoff/$$2.toml $$5 --corner $$3 $$settings --samples 0 -j 1 \
	--out build/crossings/runs/$$1__$$label > build/crossings/logs/$$1__$$label.log 2>&1; true
endef
export CROSSING_JOB

crossings: extracted
	rm -rf build/crossings
	mkdir -p build/crossings/logs
	@for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo $$crossing/$$bench; done; done | xargs -P $(CROSSING_JOBS) -n 1 sh -c "$$CROSSING_JOB" job
	$(PYTHON) tools/crossings.py build/crossings/logs --out build/crossings/table
	{ echo '# Crossed corners'; echo; echo 'Generated by make crossings (tools/crossings.py) at commit '"$$(git rev-parse --short HEAD)"'. Bias, splitter and output on their schematics, the integrator from its own extracted netlist.'; echo; cat build/crossings/table.md; } > doc/crossings.md

# datasheet plots from fresh runs, three simulations at a time
# Each entry is name/bench/corner/setting. --corner puts every row on that corner, so the rows for
# tt alone read as missed at slow and fast, and signoff sim then exits non-zero. The exit status is
# only logged: a run that fails leaves no data, and tools/datasheet.py then stops with its name.
DATASHEET := build/datasheet
DATASHEET_RUNS := thd_m300/thd/tt/mi=300 thd_m100/thd/tt/mi=100 thd_m30/thd/tt/mi=30 thd_m10/thd/tt/mi=10 \
	ac_slow/ac/slow/- ac_tt/ac/tt/- ac_fast/ac/fast/- startup_tt/startup/tt/- step_tt/step/tt/- \
	noise_tt/noise/tt/- model_tt/model/tt/-
DATASHEET_JOBS ?= 3
MODEL_THD := $(DATASHEET)/model_thd.txt

define DATASHEET_JOB
IFS=/; set -- $$1; unset IFS; \
settings=""; [ "$$4" = - ] || settings="--at $$4"; \
$(SIGNOFF) sim $(CONFIG) $$2 --corner $$3 $$settings --samples 0 -j 1 --out $(DATASHEET)/$$1 \
	> $(DATASHEET)/logs/$$1.log 2>&1 || echo "$$1: signoff sim exited non-zero, see $(DATASHEET)/logs/$$1.log"
endef
export DATASHEET_JOB

datasheet: extracted layout-png
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)/logs
	@for run in $(DATASHEET_RUNS); do echo $$run; done | xargs -P $(DATASHEET_JOBS) -n 1 sh -c "$$DATASHEET_JOB" job
	$(PYTHON) model/pohsi_model.py $(DATASHEET)/model_tt/spec/model/tt/model.json $(MODEL_THD)
	$(PYTHON) tools/datasheet.py --out doc/plots \
		--ac $(DATASHEET)/ac_tt/spec/ac/tt $(DATASHEET)/ac_slow/spec/ac/slow $(DATASHEET)/ac_fast/spec/ac/fast \
		--thd $(foreach m,10 30 100 300,$(DATASHEET)/thd_m$(m)/spec/thd/tt_mi_$(m).0) \
		--noise $(DATASHEET)/noise_tt/spec/noise/tt --step $(DATASHEET)/step_tt/spec/step/tt \
		--startup $(DATASHEET)/startup_tt/spec/startup/tt --model-thd $(MODEL_THD)
