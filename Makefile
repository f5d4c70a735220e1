CELLS := vco div2 c2c div8 refbuf pfd cp_prop cp_int lpf bias
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/rimtank.toml

NETLISTS := $(CELLS:%=build/xschem/%.spice)

BEHAVIOURAL ?= all

BENCHES := vco bank pump gain divider buffer pfd bias lpf loop phasenoise

.PHONY: all netlists layout model test packages signoff lock clean loop-behavioural loop-mixed noise-budget plots unshaped area $(BENCHES:%=bench-%)

all: netlists layout

# the drawn div2 is simulated as extracted from its GDS
netlists: $(NETLISTS) model cosim-logic layout

# behavioural oscillator and the logic's shared object for the loop model
model: build/model/vco.osdi build/logic/rimtank_logic_cosim.so

# drawn blocks, built headless by the kit's own device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/div2.gds

# magic exits 0 whatever the script met, so the log is searched and the GDS must exist
build/layout/div2.gds: layout/div2.tcl
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout-div2.log 2>&1
	! grep -i -E 'error|not found|invalid' build/layout-div2.log | grep -v -F "Cell div2 couldn't be read"
	test -s $@

doc/div2_layout.png: build/layout/div2.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

build/model/vco.osdi: model/vco.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

build/xschem/xschemrc: $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
	mkdir -p $(dir $@)
	cp $< $@

# xschem exits 1 without a netlist when the user folder is missing
build/xschem/%.spice: xschem/%.sch build/xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem --rcfile build/xschem/xschemrc -n -s -q -x --no_x --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

$(BENCHES:%=bench-%): bench-%: netlists
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

# whole loop on behavioural blocks, outside signoff
loop-behavioural:
	$(PYTHON) -m benches.loop --corner $(CORNER) --behavioural all --workdir build/loop-behavioural

# transistor cells with the blocks named in BEHAVIOURAL swapped out, e.g. BEHAVIOURAL=vco,div2
loop-mixed: netlists
	RIMTANK_BEHAVIOURAL=$(BEHAVIOURAL) signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

# datasheet plots from a finished run, named on each plot by RUN_NAME, e.g. "sign-off run of 4a5cb2c, 2026-12-23"
RUN ?= build/signoff/rimtank
PLOTS := tuning lock phase_noise

plots:
	@test -n "$(RUN_NAME)" || { echo "plots: RUN_NAME must name the run, its revision and date" >&2; exit 1; }
	for plot in $(PLOTS); do $(PYTHON) -m doc.plots.$$plot $(RUN) doc/$$plot.png --run-name "$(RUN_NAME)" || exit 1; done

# device area of the cells that have no layout
area: $(NETLISTS)
	$(PYTHON) -m rimtank.area

# the sheet test reads the netlists
test: $(NETLISTS)
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

packages:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the main job: every configuration in signoff/, each to its verdict
signoff: packages netlists
	status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf build

# logic
LOGIC_RTL := $(wildcard rtl/rimtank_logic*.sv)
LOGIC_COSIM := build/logic/rimtank_logic_cosim.so

.PHONY: lint-logic synth-logic cosim-logic reset-logic standin-logic flow

lint-logic:
	verilator --lint-only -Wall --top-module rimtank_logic $(LOGIC_RTL)

# the cell list must hold no latch
synth-logic:
	mkdir -p build/logic
	yosys -p 'read_slang $(LOGIC_RTL); synth -top rimtank_logic; check -assert; tee -o build/logic/cells.txt stat' > build/logic/synth.log
	grep -q -E '[0-9]+ +cells' build/logic/cells.txt
	! grep -i -E 'latch|[$$]_?sr' build/logic/cells.txt

cosim-logic: $(LOGIC_COSIM)

# vlnggen names the library after the first .v file and exits 0 on failure
$(LOGIC_COSIM): rtl/rimtank_logic_cosim.v $(LOGIC_RTL)
	mkdir -p build/logic
	rm -rf $@ build/logic/rimtank_logic_cosim_obj_dir
	cd build/logic && ngspice -b /usr/local/share/ngspice/scripts/vlnggen $(addprefix ../../,$^) > vlnggen.log 2>&1
	test -s $@

# every output known after reset, with fb running and stopped
reset-logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset.vvp benches/logic_reset_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/reset.vvp | tee build/logic/reset.log
	grep -q '^reset_unknowns = 0$$' build/logic/reset.log

# the sequence against a counter model of the oscillator
standin-logic:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/standin.vvp benches/logic_standin_tb.sv $(LOGIC_RTL)
	vvp -n build/logic/standin.vvp | tee build/logic/standin.log
	grep -q '^failures = 0$$' build/logic/standin.log

# jitter budget at one corner, outside the sign-off configuration (an estimate)
noise-budget: netlists
	mkdir -p build
	printf 'include = "$(SIGNOFF_CONFIG)"\n\n[[bench]]\nname = "budget"\ncommand = "$(PYTHON) -m benches.noise_budget"\ncell = ["vco", "div2", "c2c", "lpf", "bias", "cp_prop", "cp_int"]\n' > build/noise-budget.toml
	signoff sim build/noise-budget.toml budget --corner $(CORNER) -j 1 --out build/signoff/noise-budget-$(CORNER)

# the stock OpenROAD flow on the logic, from a clean build/flow, figures as the flow bench prints them
flow:
	$(PYTHON) -m benches.flow --workdir build/flow-bench

# the loop with the oscillator's tail capacitor left out of a copy of the netlist, at one corner, outside the sign-off configuration
unshaped: netlists
	mkdir -p build
	printf 'include = "$(SIGNOFF_CONFIG)"\n\n[[bench]]\nname = "unshaped"\ncommand = "$(PYTHON) -m benches.unshaped"\ncell = ["vco", "div2", "c2c", "div8", "refbuf", "pfd", "cp_prop", "cp_int", "lpf", "bias"]\nminutes = 120\n' > build/unshaped-$(CORNER).toml
	signoff sim build/unshaped-$(CORNER).toml unshaped --corner $(CORNER) -j 1 --out build/signoff/unshaped-$(CORNER)
