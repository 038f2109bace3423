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

.PHONY: sim check test signoff headroom blocks pending layout extracted layout-png mismatch crossings

# main job: ac and thd at the typical corner
sim:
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

headroom:
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner --samples 0; done

# every block bench at every corner, while designing
blocks:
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
MISMATCH_SAMPLES ?= 200
mismatch:
	mkdir -p build/mismatch
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --samples $(MISMATCH_SAMPLES) -j 4 --out build/mismatch/slow
	$(PYTHON) tools/mismatch.py build/mismatch/slow/spec/ac --samples $(MISMATCH_SAMPLES) \
		> build/mismatch/slow.txt
	cat build/mismatch/slow.txt
	$(SIGNOFF) sim $(CONFIG) ac --corner slow --at temp=70 --samples $(MISMATCH_SAMPLES) -j 4 \
		--out build/mismatch/slow_70
	$(PYTHON) tools/mismatch.py build/mismatch/slow_70/spec/ac --samples $(MISMATCH_SAMPLES) \
		> build/mismatch/slow_70.txt
	cat build/mismatch/slow_70.txt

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
	splitter_step integrator_tails integrator_headroom output_dc junctions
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

crossings:
	rm -rf build/crossings
	mkdir -p build/crossings/logs
	@for crossing in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		echo $$crossing/$$bench; done; done | xargs -P $(CROSSING_JOBS) -n 1 sh -c "$$CROSSING_JOB" job
	$(PYTHON) tools/crossings.py build/crossings/logs --out build/crossings/table
