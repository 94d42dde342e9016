# olrowaudit: the library and its QA kit.
#   make        build every cell, run the whole sign-off, the QA kit and the routed block, printing summaries
#   make test   run every test (cargo test over the workspace), closing with "N passed, N failed"
#   make unmet  the figures not met yet (UNMET.md); make release refuses while it has a row
# One-tool targets on any GDS: make drc-magic|drc-klayout GDS=... TOP=...,
#   make extract GDS=... TOP=... MODE=lvs|c|rc, make lvs LAYOUT=... LCELL=... SCH=... SCELL=...,
#   make spice DECK=...

export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
OLROW := target/release/olrow
NPROC := $(shell nproc)
SHELL := /bin/bash

# Liberty sanity check (olrow-libcheck, its own program: liberty-io is AGPL) on the committed
# Liberty and, as the control, on the kit's own.
.PHONY: all setup olrow build views signoff qa block libcheck test release unmet drc-magic drc-klayout extract lvs spice clean

all: signoff qa block

# Everything this project needs that a fresh machine of this kind may lack.
setup:
	@for t in magic netgen klayout ngspice openroad sta iverilog vvp cargo; do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -d $(PDK_ROOT)/$(PDK) || { echo "missing process kit: no $(PDK) at $(PDK_ROOT)/$(PDK); install sky130A there or set PDK_ROOT to the folder that holds it" >&2; exit 1; }
	@test -f /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf || { apt-get update -qq && apt-get install -y -qq fonts-dejavu-core >/dev/null; } || { echo "missing font for the datasheet plots: apt-get install fonts-dejavu-core" >&2; exit 1; }

olrow: setup
	cargo build --release -q -p olrow

build: olrow
	$(OLROW) build

views: olrow
	$(OLROW) views

signoff: olrow
	$(OLROW) signoff

# The routed blocks: OpenROAD place and route of the PFAL adders (4-bit CI block, 16-bit at
# 65 %), merged-GDS DRC/LVS, STA, simulations (build/block*/, reports/block.md).
block: olrow
	$(OLROW) block
	$(OLROW) block --design radder --every-pair
	$(OLROW) block --bits 16 --util 0.65 --seed 7
	$(OLROW) block --design radder --bits 16 --util 0.6 --seed 3

KIT_HD := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
libcheck: setup
	cargo build --release -q -p olrow-libcheck
	target/release/olrow-libcheck --power-clock VPC --drive-load 0.015 --lef lef/olrow_pfal.lef lib/*.lib
	-target/release/olrow-libcheck --lef $(KIT_HD)/lef/sky130_fd_sc_hd.lef $(KIT_HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib $(KIT_HD)/lib/sky130_fd_sc_hd__ss_100C_1v60.lib $(KIT_HD)/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The QA kit on our library (build/gds from `signoff` or `build`).
qa: build
	$(OLROW) qa all

test: setup
	@mkdir -p build
	@cargo test --workspace --release --no-fail-fast -- --test-threads=$(NPROC) 2>&1 | tee build/test.log; rc=$${PIPESTATUS[0]}; \
	echo "time per test binary (over 1 s):"; awk '/Running / { t = $$3; sub(/-[0-9a-f]+\)$$/, "", t); sub(/.*\//, "", t); t = $$2 " (" t ")" } /^test result:/ { sub(/s$$/, "", $$NF); if ($$NF > 1) printf "  %-45s %7.1f s\n", t, $$NF }' build/test.log; \
	awk '/^test result:/ { p += $$4; f += $$6 } END { printf "%d passed, %d failed\n", p, f }' build/test.log; exit $$rc

# The figures the library does not meet yet (UNMET.md).
unmet: olrow
	@$(OLROW) unmet

# Tag a release with notes from the reports; refused while UNMET.md holds a row.
release: olrow
	@mkdir -p build
	@flow/release.sh $(OLROW)

drc-magic: olrow
	$(OLROW) tool magic-drc $(GDS) $(TOP)
drc-klayout: olrow
	$(OLROW) tool klayout-drc $(GDS) $(TOP)
extract: olrow
	$(OLROW) tool extract $(GDS) $(TOP) $(MODE)
lvs: olrow
	$(OLROW) tool lvs $(LAYOUT) $(LCELL) $(SCH) $(SCELL)
spice: olrow
	$(OLROW) tool spice $(DECK)

clean:
	rm -rf build
