BUILD ?= build
NGSPICE ?= ngspice
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
PYTHON_EXE ?= /opt/eda/bin/python
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# one script a drawn leaf under layout/, beside the shared drawing helpers
LEAVES := $(sort $(basename $(notdir $(filter-out layout/draw.py,$(wildcard layout/*.py)))))

RTL_SOURCES := rtl/sar_cal.sv rtl/sar_cal_cosim.sv
COSIM_DIR := $(BUILD)/rtl
COSIM_LIB := $(COSIM_DIR)/sar_cal.so

.PHONY: all cosim channel test test-model test-logic test-measure test-benches test-layout test-flow logic-bench logic-checks sar-search signoff plots layout layout-plots extracted crossings kit-rules flow model-calibration model-trim model-noise

all: cosim

# the whole channel at typical: power-up, its own calibration, then the 10 kHz tone
channel: cosim extracted
	signoff sim signoff/giebra.toml channel --corner typical

test: test-logic test-measure test-benches test-layout test-flow test-model

test-measure:
	python3 -m unittest discover -s tests/measure -p 'test_*.py' -v

# giebra_model, its response bench and the model bench's own parsing; needs Icarus and ngspice
test-model:
	python3 -m unittest discover -s tests/model -p 'test_*.py' -v

# benches whose figures we compute in the deck, against known inputs
test-benches:
	python3 -m unittest discover -s tests/benches -p 'test_*.py' -v

# the flow's report reader, on short reports of known figures; runs no flow
test-flow:
	python3 -m unittest discover -s tests/flow -p 'test_*.py' -v

# the stock ORFS flow on sar_cal under build/flow, with its violations and slack; about a minute
flow:
	flow/run.sh

# needs klayout.db, and klayout with the kit for the PCell case
test-layout:
	$(PYTHON_EXE) -m unittest discover -s tests/layout -p 'test_*.py' -v

# LU.b and the wide-metal spacing rules on every drawn leaf
kit-rules:
	@status=0; for leaf in $(LEAVES); do \
		echo "== $$leaf"; $(PYTHON_EXE) scripts/kit_rules.py build/gds/$$leaf.gds $$leaf || status=1; \
	done; exit $$status

signoff: cosim extracted
	signoff run signoff/giebra.toml

# The kit's PCell library writes its preprocessed bondpad code to a fixed name in the temporary
# folder and deletes it after loading, so two klayout runs that start together (the fault builds
# that signoff runs side by side) can lose it. Each run here gets a temporary folder of its own.
KIT_TMP = $(CURDIR)/build/tmp

# build/gds/LEAF.gds for every leaf, drawn from the sizes in cells/LEAF.spice
layout:
	@test -d $(KIT_KLAYOUT) || { echo "make layout: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT); set PDK_ROOT to the folder that holds ihp-sg13g2"; exit 1; }
	@for leaf in $(LEAVES); do \
		echo "KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$$leaf.py"; \
		mkdir -p $(KIT_TMP)/$$leaf && \
		TMPDIR=$(KIT_TMP)/$$leaf KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r layout/$$leaf.py || exit 1; \
	done

# doc/plots/LEAF_layout.png for every drawn leaf
layout-plots: layout
	mkdir -p $(KIT_TMP)/plots
	TMPDIR=$(KIT_TMP)/plots KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r scripts/plot_layout.py

# Magic's extraction of the drawn OTA core and trim DAC with their parallel fingers merged, which
# the channel's rows simulate (extracted keys in signoff/giebra.toml). Unmerged, the OTA's 486
# fingers make transients 3 times slower and the DAC's 257 devices the calibration 1.6 times.
# Each merged device keeps the whole area in w and ng, so it keeps the mismatch of all its units.
extracted: layout
	signoff extract signoff/ota.toml ota
	python3 scripts/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice
	signoff extract signoff/trim_dac.toml trim_dac
	python3 scripts/merge_fingers.py build/extracted/trim_dac.spice build/extracted/trim_dac_merged.spice

# Each block's shortest benches at the crossings that the locked corners miss; writes doc/crossings.md.
# Outside CI; its run time is in the README.
crossings: cosim extracted
	python3 scripts/crossings.py

# doc/plots from the ac bench at every corner and the channel bench at typical; needs matplotlib
# The offset plot reads the calibration samples of the last make signoff and the model-calibration
# record, and the noise plot the model-noise record.
plots: cosim extracted
	signoff sim signoff/giebra.toml ac
	signoff sim signoff/giebra.toml channel --corner typical
	signoff sim signoff/giebra.toml model
	python3 scripts/plot_datasheet.py

cosim: $(COSIM_LIB)

# vlnggen names its output after the first argument ending in .v, so a one-file shim that
# includes copies of the sources gives sar_cal.so. Only relative names go on the ngspice
# command line, so the build does not depend on how ngspice treats the case of a path.
$(COSIM_LIB): $(RTL_SOURCES)
	rm -rf $(COSIM_DIR)/sar_cal_obj_dir $(COSIM_DIR)/sar_cal.v $@
	mkdir -p $(COSIM_DIR)
	cp $(RTL_SOURCES) $(COSIM_DIR)/
	printf '`include "%s"\n' $(notdir $(RTL_SOURCES)) > $(COSIM_DIR)/sar_cal.v
	cd $(COSIM_DIR) && $(NGSPICE) vlnggen -- --top-module sar_cal_cosim -Wall sar_cal.v > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

test-logic: logic-bench logic-checks sar-search

logic-bench:
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o $(BUILD)/logic/sar_cal_tb.vvp \
		rtl/sar_cal.sv tests/logic/sar_cal_tb.sv
	$(VVP) -n $(BUILD)/logic/sar_cal_tb.vvp

# known answers for the checks of the logic and reset command benches
logic-checks:
	python3 -m unittest discover -s tests/logic -p 'test_*.py' -v

sar-search: $(COSIM_LIB)
	BUILD=$(BUILD) tests/logic/run_sar_search.sh

# Long records on the model, outside CI; each writes doc/records/, failures too.
# The calibration record first runs the calibration bench's transistor samples at each corner.
RECORD_JOBS ?= 8

model-calibration: cosim extracted
	python3 scripts/model_records.py calibration -j $(RECORD_JOBS)

model-trim: extracted
	python3 scripts/model_records.py trim -j $(RECORD_JOBS)

model-noise: extracted
	python3 scripts/model_records.py noise -j $(RECORD_JOBS)
