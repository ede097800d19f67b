SIGNOFF ?= signoff
CONFIG := signoff/asdm.toml
CORNER ?= tt_1v80_27C
PYTHON ?= python3

.PHONY: all rtl test main signoff logic flow layout crossings overrange clean

all: rtl

# CONTROLLER FOR THE CO-SIMULATED BENCHES
rtl: build/rtl/asdm_ctrl.vvp

build/rtl/asdm_ctrl.vvp: rtl/asdm_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# PROJECT TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# MAIN BENCH AT ONE CORNER
main: rtl layout
	$(SIGNOFF) sim $(CONFIG) main --corner $(CORNER)

# WHOLE SIGN-OFF
signoff: rtl layout
	$(SIGNOFF) run $(CONFIG)

# DRAWN BLOCKS
LAYOUTS := build/gds/steer.gds build/gds/hysdac.gds build/gds/schmitt.gds
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS)

build/gds/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< </dev/null

logic:
	bash tb/run_logic.sh

flow:
	bash flow/run_flow.sh

clean:
	rm -rf build

# CROSSING CORNERS
# Outside CI: each block's shortest bench at the crossings of the ranges.
crossings: rtl layout
	$(SIGNOFF) sim crossings/crossings.toml main startup ratio hyst qdelay loop -j 4 --out build/signoff/crossings

# OVER-RANGE
# Outside CI: no row reads its figures, so signoff run leaves it out.
overrange: rtl layout
	$(SIGNOFF) sim $(CONFIG) overrange --corner tt_1v80_27C,ss_1v70_m20C,ff_1v90_85C -j 3 --out build/signoff/overrange
