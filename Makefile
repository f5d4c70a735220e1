CELLS := vco div2 c2c div8 refbuf pfd cp_prop cp_int lpf bias
CORNER ?= tt
PYTHON ?= python3
SIGNOFF_CONFIG := signoff/rimtank.toml

NETLISTS := $(CELLS:%=build/xschem/%.spice)

BEHAVIOURAL ?= all

BENCHES := vco pump divider buffer pfd bias lpf loop

.PHONY: all netlists test signoff lock clean loop-behavioural loop-mixed $(BENCHES:%=bench-%)

all: netlists

netlists: $(NETLISTS)

build/xschem/xschemrc: $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
	mkdir -p $(dir $@)
	cp $< $@

# xschem exits 1 without a netlist when the user folder is missing
build/xschem/%.spice: xschem/%.sch build/xschem/xschemrc
	mkdir -p $(HOME)/.xschem
	xschem --rcfile build/xschem/xschemrc -n -s -q -x --no_x --tcl 'set undo_type memory' -o build/xschem $<
	test -s $@

schematics:
	for cell in $(filter-out __init__,$(basename $(notdir $(wildcard tools/cells/*.py)))); do $(PYTHON) -m tools.cells.$$cell || exit 1; done

$(BENCHES:%=bench-%): bench-%: netlists
	signoff sim $(SIGNOFF_CONFIG) $* --corner $(CORNER)

# whole loop on behavioural blocks, outside signoff
loop-behavioural:
	$(PYTHON) -m benches.loop --corner $(CORNER) --behavioural all --workdir build/loop-behavioural

# transistor cells with the blocks named in BEHAVIOURAL swapped out, e.g. BEHAVIOURAL=vco,div2
loop-mixed: netlists
	RIMTANK_BEHAVIOURAL=$(BEHAVIOURAL) signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

lock:
	rsync -rl --exclude pending ../shared/lock/ .

signoff: netlists
	signoff run $(SIGNOFF_CONFIG)

clean:
	rm -rf build
