# Ankora build and checks

PDK_ROOT ?= /opt/pdk
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
PYTHON ?= python3
CORNER ?= tt_1v20_27c

.PHONY: all rtl gates gmid test logic flow audio signoff full check clean

all: rtl gates

# Icarus elaboration of the control logic
rtl: build/rtl/ankora_ctrl.vvp

build/rtl/ankora_ctrl.vvp: rtl/ankora_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

# Gate-level control logic: kit cells for power, XSPICE gates for the long transients
# Every output port leaves through a kit-cell buffer, larger where it runs across the macro or to a pin.
CTRL_BUFFERS := --buffer dout=sg13g2_buf_2 --buffer rst=sg13g2_buf_2 --buffer pd=sg13g2_buf_2

gates: build/gates/ankora_ctrl.spice build/gates/ankora_ctrl_xspice.spice

build/gates/stdcell_typ.lib: $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build/gates
	cp $< $@

build/gates/ankora_ctrl.json: rtl/ankora_ctrl.sv tools/synth_ctrl.ys build/gates/stdcell_typ.lib
	TMPDIR=/tmp yosys -q -l build/gates/synth.log -s tools/synth_ctrl.ys

build/gates/ankora_ctrl.spice: build/gates/ankora_ctrl.json tools/ctrl_netlist.py
	$(PYTHON) tools/ctrl_netlist.py kit $< $@ --kit-spice $(KIT_CELLS)/spice/sg13g2_stdcell.spice $(CTRL_BUFFERS)

build/gates/ankora_ctrl_generic.json: rtl/ankora_ctrl.sv tools/synth_ctrl_xspice.ys
	mkdir -p build/gates
	TMPDIR=/tmp yosys -q -l build/gates/synth_xspice.log -s tools/synth_ctrl_xspice.ys

build/gates/ankora_ctrl_xspice.spice: build/gates/ankora_ctrl_generic.json tools/ctrl_netlist.py
	$(PYTHON) tools/ctrl_netlist.py xspice $< $@ $(CTRL_BUFFERS)

# gm/ID tables for sizing
gmid:
	$(PYTHON) tools/gmid.py

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Self-checking logic bench and reset test
logic:
	$(PYTHON) benches/logic/run.py

# Control logic through the OpenROAD flow, timed routed at the slow and fast corners
flow:
	$(PYTHON) tools/flow.py

# Main job: the typical audio transient and its SNDR
audio: all
	signoff sim full/ankora.toml tran_audio --corner $(CORNER)

signoff: all
	signoff run signoff/ankora.toml

# Full sign-off: every CI bench and the long whole-modulator records at every corner.
# It takes many hours; start it in the background (nohup make full &). Its results, failures
# too, go to full/results.md, which is committed.
FULL_REPORT := build/signoff/ankora-full
full: all
	mkdir -p build
	status=0; signoff run full/ankora.toml > build/full.log 2>&1 || status=$$?; \
	$(PYTHON) tools/full_results.py --report $(FULL_REPORT) --log build/full.log \
	    --commit "$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- circuits benches rtl ankora tools signoff full/ankora.toml || echo ' with uncommitted changes')" \
	    --date "$$(date -u +%Y-%m-%dT%H:%MZ)" --out full/results.md || status=1; \
	tail -n 1 build/full.log; exit $$status

clean:
	rm -rf build

# Tests, then every sign-off configuration, then the open items
check: all
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    echo "check: signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "check: open items in signoff/pending"; cat signoff/pending; exit $$status
