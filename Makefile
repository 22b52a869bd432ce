# LOGIC
RTL_SOURCES = rtl/cal_ctrl_cosim.sv rtl/cal_ctrl.sv

.PHONY: rtl
rtl: build/rtl/cal_ctrl.vvp

build/rtl/cal_ctrl.vvp: $(RTL_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s cal_ctrl_cosim -o $@ $(RTL_SOURCES)

# Self-checking bench and reset test, as the rtl bench runs them
.PHONY: logic
logic:
	bash benches/logic/run.sh

# MODELS AND TABLES
PYTHON ?= python3
CONFIG = signoff/smidgenull.toml

.PHONY: gmid
gmid: build/gmid/done

build/gmid/done: tools/gmid.py
	$(PYTHON) tools/gmid.py
	touch $@

# LAYOUT
.PHONY: layout layout-picture
layout: build/layout/ab_core.gds

build/layout/ab_core.gds: layout/ab_core.py
	mkdir -p $(@D)
	$(PYTHON) layout/ab_core.py $@

layout-picture: build/layout/ab_core.gds
	$(PYTHON) tools/plot_layout.py build/layout/ab_core.gds doc/ab_core_layout.png

# FLOW
.PHONY: flow
flow:
	$(PYTHON) flow/run.py build/flow

# BENCHES
BENCH ?= top
CORNER ?= tt

.PHONY: sim top
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(SIM_FLAGS)

top: rtl
	signoff sim $(CONFIG) top --corner tt $(SIM_FLAGS)
	$(PYTHON) tools/plot_top.py build/signoff/smidgenull.sim.top/spec/top/tt/top_wave.txt doc/top_tt.png

# DATASHEET CURVES
# Each signoff sim writes its own folder under build/datasheet. THD runs at every corner at
# the corner's own supply. Levels past the rows' own miss them, so a sim's verdict is
# ignored here; the plot script stops on any run that printed no figure.
LEVELS = 0.01,0.03,0.1,0.2,0.3,0.5,0.7
DATASHEET = build/datasheet
SIM_FLAGS ?=

.PHONY: datasheet-runs datasheet-plots
datasheet-runs:
	rm -rf $(DATASHEET) && mkdir -p $(DATASHEET)
	-signoff sim $(CONFIG) thd --corner tt --at vdd=3.3 --at arms=$(LEVELS) --out $(DATASHEET)/thd_tt $(SIM_FLAGS)
	-signoff sim $(CONFIG) thd --corner ss_cold --at vdd=2.7 --at arms=$(LEVELS) --out $(DATASHEET)/thd_ss_cold $(SIM_FLAGS)
	-signoff sim $(CONFIG) thd --corner ff_hot --at vdd=3.6 --at arms=$(LEVELS) --out $(DATASHEET)/thd_ff_hot $(SIM_FLAGS)
	-signoff sim $(CONFIG) thd --corner ss_hot --at vdd=2.7 --at arms=$(LEVELS) --out $(DATASHEET)/thd_ss_hot $(SIM_FLAGS)
	-signoff sim $(CONFIG) ac --out $(DATASHEET)/ac $(SIM_FLAGS)
	-signoff sim $(CONFIG) noise --out $(DATASHEET)/noise $(SIM_FLAGS)

datasheet-plots:
	$(PYTHON) tools/plot_datasheet.py doc

# QUIESCENT SPREAD
# The iq bench with 40 mismatch samples at the three corners that bound it; a sim's verdict
# is ignored here, and the script fails on a missing sample or a spread outside 150 to 600 uA.
IQ_SAMPLES = 40

.PHONY: iq-spread
iq-spread:
	rm -rf build/iq_spread
	-signoff sim $(CONFIG) iq --corner ss_cold --samples $(IQ_SAMPLES) --out build/iq_spread/ss_cold $(SIM_FLAGS)
	-signoff sim $(CONFIG) iq --corner ff_hot --samples $(IQ_SAMPLES) --out build/iq_spread/ff_hot $(SIM_FLAGS)
	-signoff sim $(CONFIG) iq --corner ss_hot --samples $(IQ_SAMPLES) --out build/iq_spread/ss_hot $(SIM_FLAGS)
	$(PYTHON) tools/iq_spread.py build/iq_spread $(IQ_SAMPLES)

# OUTPUT STAGE TRANSCONDUCTANCE
# ab_core's output current against drv with out held at vdd/2, on its schematic, at tt
# (3.3 and 2.7 V) and ss_cold (2.7 V). Each run takes about 5 minutes on one thread.
GM = build/gm

.PHONY: gm
gm:
	rm -rf $(GM) && mkdir -p $(GM)
	signoff sim $(CONFIG) gm_sweep --corner tt,ss_cold --schematic --out $(GM)/schematic $(SIM_FLAGS)
	signoff sim $(CONFIG) gm_sweep --corner tt --at vdd=2.7 --schematic --out $(GM)/schematic_2v7 $(SIM_FLAGS)
	$(PYTHON) tools/plot_gm.py $(GM) doc/gm_sweep.png

# TESTS
.PHONY: build test signoff pytest
build: rtl gmid layout

# Both configurations run even when the first fails, and either failure fails the target.
signoff: build
	status=0; \
	signoff run signoff/smidgenull.toml || status=1; \
	signoff run signoff/ab_core.toml || status=1; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

test: signoff pytest
