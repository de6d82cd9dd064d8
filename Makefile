PYTHON ?= python3
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIG := signoff/rodwakesar.toml
CORNER ?= tt_1p20V_27C

RTL := rtl/sar_ctrl.sv

.PHONY: all deps rtl netlists layout layout_picture signoff convert crossings carries levels mismatch sine sine48 plots model_plots logic flow test clean

all: rtl netlists layout

rtl: build/rtl/sar_ctrl.vvp build/rtl/sar_ctrl_gates.spice

build/rtl/sar_ctrl.vvp: $(RTL) rtl/sar_ctrl_cosim.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

build/rtl/sar_ctrl_synth.json: $(RTL) scripts/synth.ys
	mkdir -p $(@D)
	sed 's#{LIB}#$(LIBERTY)#' scripts/synth.ys > build/rtl/synth.ys
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log build/rtl/synth.ys

build/rtl/sar_ctrl_gates.spice: build/rtl/sar_ctrl_synth.json scripts/netlist_to_spice.py
	$(PYTHON) scripts/netlist_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

netlists: scripts/gen_dac.py scripts/gen_ctrl_boundary.py
	$(PYTHON) scripts/gen_dac.py
	$(PYTHON) scripts/gen_ctrl_boundary.py
	git diff --exit-code -- circuits/dac.spice benches/lib/

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON) layout/refbuf.py build/layout/refbuf.gds

layout_picture: layout
	GDS=build/layout/refbuf.gds PNG=doc/refbuf_layout.png klayout -zz -r layout/picture.py

deps:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

convert: deps rtl layout
	signoff sim $(CONFIG) adc --corner $(CORNER) --samples 0 --out build/convert

signoff: rtl layout
	signoff run $(CONFIG)
	signoff run signoff/refbuf.toml

crossings: layout
	signoff run sweeps/crossings.toml

carries: rtl layout
	signoff run sweeps/carries.toml

levels: rtl layout
	signoff run sweeps/levels.toml

mismatch: rtl layout
	signoff run sweeps/mismatch.toml


logic:
	$(PYTHON) benches/logic.py

flow:
	bash benches/flow.sh

sine: rtl layout
	signoff sim sweeps/sine.toml sine --corner tt_1p20V_27C

sine48: rtl layout
	signoff sim sweeps/sine.toml sine48 --corner tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C

LOOP_RUN ?= build/signoff/rodwakesar.sim.loop/spec/loop
WAKE_RUN ?= build/signoff/rodwakesar.sim.wake/spec/wake/tt_1p20V_27C
SINE_RUN ?= build/signoff/sine.sim.sine/spec/sine/tt_1p20V_27C
SINE48_RUN ?= build/signoff/sine.sim.sine48/spec/sine48/tt_1p20V_27C
MODEL_RUN ?= build/signoff/rodwakesar.sim.model/spec/model/tt_1p20V_27C

plots: layout_picture
	$(PYTHON) doc/plots/loop.py doc/plots/loop_gain.png $(LOOP_RUN)/tt_1p20V_27C $(LOOP_RUN)/ss_1p08V_0C $(LOOP_RUN)/ff_1p32V_70C
	$(PYTHON) doc/plots/wake.py doc/plots/wake.png $(WAKE_RUN)/wake_waves.txt
	$(PYTHON) doc/plots/spectrum.py doc/plots/sine_spectrum.png $(SINE_RUN)/sine_codes.txt --title "transistors, tt_1p20V_27C"
	$(PYTHON) doc/plots/spectrum.py doc/plots/sine48_spectrum.png $(SINE48_RUN)/sine_codes.txt --title "transistors, tt_1p20V_27C"

model_plots:
	$(PYTHON) doc/plots/spectrum.py doc/plots/model_spectrum.png $(MODEL_RUN)/sine_codes.txt --title "model, tt_1p20V_27C"
	$(PYTHON) doc/plots/linearity.py doc/plots/model_linearity.png $(MODEL_RUN)/linearity.txt --title "model with mismatch, tt_1p20V_27C"

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

.PHONY: model
model: deps layout
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/model
