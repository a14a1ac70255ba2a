SIGNOFF  ?= signoff
PYTHON   ?= python3
CONFIG   := signoff/icentra.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEED     ?= 7
CORNER   ?= tt
JOBS     ?= $(shell nproc)

.PHONY: typical trim test pytest signoff pending gmid diffuser tia_step bench

# one spot stepped across the sixteen pixels at typical
typical:
	$(SIGNOFF) sim $(CONFIG) scan --corner tt

# trim search on one mismatch sample at typical
trim:
	$(PYTHON) -m icentra.trim_bench --seed $(SEED) --corner tt

# one bench at one corner while designing, e.g. make bench BENCH=two_spot CORNER=ss_cold
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

# design aids, not part of the test
gmid:
	$(PYTHON) tools/gmid.py -j 2

diffuser:
	$(PYTHON) tools/diffuser_sweep.py -j 3 --plot doc/plots/pair_transfer.png | tee build/diffuser.txt

tia_step:
	$(SIGNOFF) sim $(CONFIG) tia_step --corner tt
