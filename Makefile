# IF channel: build, test and sign-off
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
SC_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SEQ := build/seq
PACKAGES := build/.packages

.PHONY: all packages gmid seq gds antenna flow test signoff crossings model-corners model-mismatch \
	model-spread blocking ibias pd-edge amplitudes clean

all: packages seq gmid gds

# Python packages from requirements.txt, installed again only when the list changes
packages: $(PACKAGES)

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# gm/ID tables from kit sweeps
gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: ifc/gmid.py ifc/kit.py | $(PACKAGES)
	$(PYTHON) -m ifc.gmid --out build/gmid

# sequencer: Yosys onto sky130_fd_sc_hd, then the SPICE netlist the benches include
seq: $(SEQ)/ifc_seq.spice

$(SEQ)/ifc_seq.json: rtl/ifc_seq.sv
	mkdir -p $(SEQ)
	TMPDIR=/tmp yosys -q -l $(SEQ)/synth.log -p "read_liberty -lib $(SC_LIB); \
	  read_slang -D IFC_KIT_CELLS rtl/ifc_seq.sv; synth -top ifc_seq -flatten; \
	  dfflibmap -liberty $(SC_LIB); \
	  abc -liberty $(SC_LIB) -dont_use *lpflow* -dont_use *clkinv* -dont_use *probe*; \
	  opt_clean -purge; stat; check -assert; \
	  write_json $(SEQ)/ifc_seq.json; write_verilog -noattr $(SEQ)/ifc_seq.v"

$(SEQ)/ifc_seq.spice: $(SEQ)/ifc_seq.json ifc/seqnet.py | $(PACKAGES)
	$(PYTHON) -m ifc.seqnet $(SEQ)/ifc_seq.json $@

# drawn transconductor array of the core, and its fill blockage beside it
gds: build/gds/ifc_gmc.gds

build/gds/ifc_gmc.gds: layout/core.py | $(PACKAGES)
	$(PYTHON) layout/core.py --out $@

# Magic's antenna check on the array, at the kit's ratios and at half of them
antenna: gds
	$(PYTHON) layout/antenna.py --gds build/gds/ifc_gmc.gds --out build/antenna --scan

# sequencer through the stock OpenROAD flow, figures on the routed block
flow:
	$(PYTHON) -m ifc.flow --out build/flow

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/ifchannel.toml

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) -m ifc.crossings --out work/crossings

# untrimmed and trimmed f0 spread from the model bench, outside CI
model-corners: all
	$(PYTHON) -m ifc.spread corners --out work/spread

model-mismatch: all
	$(PYTHON) -m ifc.spread mismatch --out work/spread

model-spread: model-corners model-mismatch
	$(PYTHON) -m ifc.spread report --out work/spread --summary doc/design-notes/f0_spread.md

# conditions of use for the datasheet, outside CI; each rewrites its own
# section of the conditions note
blocking: all
	$(PYTHON) -m ifc.conditions blocking --out work/conditions/blocking

ibias: all
	$(PYTHON) -m ifc.conditions ibias --out work/conditions/ibias

pd-edge: all
	$(PYTHON) -m ifc.conditions pd-edge --out work/conditions/pd-edge

# DATA's pulse widths against the input at both GAIN levels, outside CI,
# and the datasheet's plot of them
amplitudes: all
	$(PYTHON) -m ifc.amplitudes --out work/amplitudes --jobs 3
	$(PYTHON) -c "from ifc import plots; plots.plot_pulses('work/amplitudes', 'doc/img')"

clean:
	rm -rf build
