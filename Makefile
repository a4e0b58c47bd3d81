# selsar build, benches and tests
SHELL := /bin/bash
CONFIG := signoff/selsar.toml
CORNER ?= tt
NGSPICE_SCRIPTS := $(dir $(realpath $(shell command -v ngspice)))../share/ngspice/scripts
BENCHES := convert idle dc8 midscale power comp_noise comp_headroom dac_settle droop ladder soa track tap_kick

.PHONY: all cosim logic layout sim test signoff crossings spectrum clean $(BENCHES)

STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

all: cosim logic layout

# controller compiled for d_cosim
cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: rtl/sar_logic.sv rtl/sar_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b $(NGSPICE_SCRIPTS)/vlnggen $(CURDIR)/rtl/sar_logic.sv $(CURDIR)/rtl/sar_cosim.v > vlnggen.log 2>&1
	test -f $@ || { tail -20 build/cosim/vlnggen.log; exit 1; }

# controller as unplaced kit gates
logic: build/logic/sar_logic_gates.spice

build/logic/sar_logic.json: rtl/sar_logic.sv
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -p "read_slang $<; synth -top sar_logic -flatten; \
	  dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; \
	  stat -liberty $(LIBERTY); write_json $@"

build/logic/sar_logic_gates.spice: build/logic/sar_logic.json scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py $< --library $(STDCELL)/spice/sg13g2_stdcell.spice -o $@

spice/cdac_array.spice: scripts/gen_cdac_array.py
	python3 $<

# three conversions at typical from the operating point, printing inputs and codes
sim: cosim layout
	signoff sim $(CONFIG) sim --corner tt
	@grep '^vin ' build/signoff/selsar.sim.sim/spec/sim/tt/command.log

# one bench at one corner: make droop CORNER=ff_hot
$(BENCHES): cosim logic layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test: cosim logic layout
	python3 -m pytest -q tests

signoff: cosim logic layout
	signoff run $(CONFIG)

clean:
	rm -rf build

# block benches at the crossings of the specification's ranges, then their table
# The run's verdict is kept so that a miss still gets into the table and still fails the target.
crossings: cosim layout
	signoff run signoff/crossings.toml; status=$$?; \
	python3 scripts/crossings_table.py build/signoff/crossings -o doc/crossings.rst || exit 1; \
	exit $$status

# a -1 dBFS sine on transistors beside the model, for the datasheet (a record, not a gate):
# make spectrum SPECTRUM_CORNERS=tt,ss_cold,ff_hot
SPECTRUM_CORNERS ?= tt
comma := ,
spectrum: cosim layout
	signoff sim signoff/records/spectrum.toml spectrum --corner $(SPECTRUM_CORNERS)
	python3 scripts/spectrum_record.py $(foreach corner,$(subst $(comma), ,$(SPECTRUM_CORNERS)),build/signoff/spectrum.sim.spectrum/spec/spectrum/$(corner)) \
	  -o doc/spectrum.rst --plot doc/img/spectrum.png

# the drawn capacitor array, with the unit counts of its schematic
layout: build/gds/cdac_array.gds

build/gds/cdac_array.gds: layout/cdac_array.py scripts/gen_cdac_array.py
	mkdir -p build/gds
	python3 layout/cdac_array.py -o $@

# datasheet plots and characteristics from the sign-off runs in build/signoff
.PHONY: datasheet timing
datasheet:
	python3 scripts/datasheet_plots.py -o doc/img
	python3 scripts/datasheet_tables.py -o doc/characteristics.rst

# CPU and wall minutes of the sign-off runs, bench by bench, for the README
timing:
	python3 scripts/signoff_time.py build/signoff/selsar build/signoff/crossings build/signoff/cdac_array --readme README.md

# controller: cocotb bench and reset test, and the routed layout from the stock flow
.PHONY: logic-bench flow
FLOW_RESULTS := build/flow/results/ihp-sg13g2/sar_logic/base

logic-bench:
	signoff sim $(CONFIG) logic --corner tt --out build/signoff/logic

flow: $(FLOW_RESULTS)/6_final.odb

$(FLOW_RESULTS)/6_final.odb: rtl/sar_logic.sv flow/config.mk flow/sar_logic.sdc $(wildcard flow/*.tcl) flow/orfs_run.py
	python3 flow/orfs_run.py --work build/flow

# spread of ideal trim codes at tt, the model's dies against the midscale bench's samples
SPREAD_RUN ?= build/signoff/selsar
.PHONY: trim-spread
trim-spread:
	python3 scripts/trim_spread.py $(SPREAD_RUN)

# OpenSTA's power of the controller against the power bench (a report, not a gate)
POWER_RUN ?= build/signoff/selsar/spec/power/tt
.PHONY: power-sta
power-sta:
	python3 scripts/power_sta.py --run $(POWER_RUN)
