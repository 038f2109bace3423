# pohsi: common jobs
SIGNOFF ?= signoff
CONFIG := signoff/pohsi.toml
PYTHON ?= python3

.PHONY: sim check test signoff headroom blocks pending

# main job: ac and thd at the typical corner
sim:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt
	$(SIGNOFF) sim $(CONFIG) thd --corner tt

# what CI runs
check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

headroom:
	for corner in tt slow fast; do $(SIGNOFF) sim $(CONFIG) headroom --corner $$corner; done
