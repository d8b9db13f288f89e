CONFIG := signoff/legrms.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= wake
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/gds/tl_core.gds

.PHONY: signoff test pytest sim layout picture records datasheet

layout: $(GDS)

# Magic carries on past a script error, so the old GDS is removed first. It also crashes
# when HOME is unset, so the build folder stands in for it.
$(GDS): layout/tl_core.tcl layout/rhigh_layers.py
	rm -f $@
	mkdir -p $(@D)
	cd $(@D) && HOME="$${HOME:-$(CURDIR)/build}" magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/tl_core.tcl < /dev/null > magic.log 2>&1
	test -s $@
	klayout -b -r layout/rhigh_layers.py -rd gds=$@

picture: doc/tl_core_layout.png

doc/tl_core_layout.png: $(GDS) layout/picture.py
	$(PYTHON_EXE) layout/picture.py $(GDS) $@

signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

sim: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Long sweeps outside CI, at most three ngspice runs at once (CORNERS=tt,ss_cold for fewer)
records: layout
	$(PYTHON) -m records.run $(if $(CORNERS),--corner $(CORNERS))

datasheet:
	$(PYTHON) doc/datasheet.py
