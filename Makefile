CONFIG := signoff/legrms.toml
BENCH ?= wake
CORNER ?= tt
PYTHON ?= python3

.PHONY: signoff test pytest sim

signoff:
	signoff run $(CONFIG)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)
