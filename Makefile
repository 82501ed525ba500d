# a target whose recipe fails is removed, so the next make builds it again
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= ihp-sg13g2
export PDK
# a Python with the klayout module, for the layout scripts
PYTHON_EXE ?= /opt/eda/bin/python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := lna_core lna_bypass gain_switch follower mixer if_buffer bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout pictures probes model signoff test crossed mismatch-schematic clean

all: netlist layout probes model

layout: build/gds/lna_core.gds

# The kit's PCell library writes and deletes a fixed file in the temporary folder as it loads, so two builds at once
# (signoff's fault copies) would race for it; each build keeps its own.
build/gds/%.gds: layout/%.py
	@mkdir -p $(@D) build/tmp
	TMPDIR=$(abspath build/tmp) $(PYTHON_EXE) $< $@

# committed picture of the drawn core
pictures: build/gds/lna_core.gds
	$(PYTHON_EXE) layout/picture.py build/gds/lna_core.gds doc/lna_core_layout.png

netlist: $(NETLISTS)

model: build/model/pegrin.osdi

build/model/pegrin.osdi: model/pegrin.va
	@mkdir -p $(@D)
	openvaf $< -o $@

probes: build/probes/pegrin.save build/probes/wakeup_tails.save build/probes/channel_guesses.sp build/probes/startup_guesses.sp

# xschem exits 0 even when it writes nothing, so the netlist is checked for its .subckt line
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { cat $@.log; echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# .save lines for the collector, base and emitter of every npn13G2 of the channel, as the benches name it (xdut)
build/probes/pegrin.save: $(NETLISTS) $(wildcard circuits/*.sp) benches/measure.tcl
	@mkdir -p $(@D)
	{ echo '* channel as the benches hold it'; \
	  for file in $(wildcard circuits/*.sp); do echo ".include ../../$$file"; done; \
	  for file in $(NETLISTS); do echo ".include ../../$$file"; done; \
	  echo 'xdut rf_p rf_n lo_p lo_n if_p if_n code0 code1 code2 code3 pd iref vcc 0 pegrin'; } > build/probes/top.sp
	tclsh benches/measure.tcl saves build/probes/top.sp > $@.new
	@mv $@.new $@

# The lna benches' starting guesses, named as the channel benches hold the channel (xdut). The conversion and model
# benches need them under KLU at ss_hot. A run with uic must not include them, because ngspice starts it from them.
build/probes/channel_guesses.sp: benches/lna_load.sp
	@mkdir -p $(@D)
	{ echo '* made by make from benches/lna_load.sp'; \
	  awk '/^\.nodeset/ { on = 1 } on && !/^(\.nodeset|\+)/ { on = 0 } on { gsub(/v\(/, "v(xdut."); print }' $<; } > $@
	@grep -q '^\.nodeset v(xdut\.' $@ || { echo "no starting guesses in $<"; rm -f $@; exit 1; }

# The same guesses for the start-up bench, scaled by 1 - power_on: zero for its power-on run, which starts from them
# under uic and must start from an empty circuit, and whole for its run from the operating point, which Sparse lost
# at ff_hot without them while the power-on hold was being designed.
build/probes/startup_guesses.sp: benches/lna_load.sp
	@mkdir -p $(@D)
	{ echo '* made by make from benches/lna_load.sp'; \
	  awk '/^\.nodeset/ { on = 1 } on && !/^(\.nodeset|\+)/ { on = 0 } on { gsub(/v\(/, "v(xdut."); line = $$0; out = ""; \
	    while (match(line, /=(\{[^}]*\}|[-+0-9.eE]+)/)) { value = substr(line, RSTART + 1, RLENGTH - 1); \
	      if (value ~ /^\{/) value = substr(value, 2, length(value) - 2); \
	      out = out substr(line, 1, RSTART - 1) "={(" value ")*(1-power_on)}"; line = substr(line, RSTART + RLENGTH) } \
	    print out line }' $<; } > $@
	@grep -q '^\.nodeset v(xdut\..*power_on' $@ || { echo "no starting guesses in $<"; rm -f $@; exit 1; }

build/probes/wakeup_tails.save: benches/wakeup_tails.txt
	@mkdir -p $(@D)
	awk '!/^#/ && NF == 3 { for (i = 2; i <= 3; i++) if ($$i != "0") print ".save v(" $$i ")" }' $< > $@

# The configurations run side by side, because lna_core's DRC and LVS take one core for minutes while the channel's
# benches can use the rest; each one's printout is shown whole when both are done.
signoff: all
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $(SIGNOFF_ONLY) $$config > build/logs/$$name.signoff.log 2>&1; echo $$? > build/logs/$$name.signoff.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.signoff.log; echo; \
	  [ "$$(cat build/logs/$$name.signoff.status 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: build/model/pegrin.osdi
	tclsh tests/run.tcl
	python3 -m unittest discover -s tests -p 'test_model*.py'
	python3 -m unittest discover -s tests -p 'test_sweep*.py'
	python3 -m unittest discover -s tests -p 'test_plots*.py'

# The extraction merges each steering row's four bit 2 units into one device, so the mismatch run of the lna
# bench is repeated on the schematic, where every unit draws its own sample
mismatch-schematic: all
	signoff sim signoff/pegrin.toml lna --corner tt --schematic --samples 10 --out build/mismatch_schematic

# every bench at the crossed corners of sweeps/crossed.toml, outside CI
crossed: all
	tclsh sweeps/crossed.tcl build/crossed

# The fitted model's 1 dB points over 2 to 12 GHz at four codes, held to the transistors at 2, 7 and 12 GHz, all at
# tt. The runs go to build/sweep, and the tables to doc/linearity_sweep.rst.
.PHONY: linearity-sweep
linearity-sweep: all
	python3 model/sweep.py build/sweep doc/linearity_sweep.rst

# Datasheet plots and row table from a finished run of each configuration. matplotlib gets its own environment in
# build/venv and keeps its cache there, so the target needs nothing in HOME.
RUN ?= build/signoff/pegrin
CORE_RUN ?= build/signoff/lna_core

.PHONY: datasheet
datasheet:
	test -x build/venv/bin/python || python3 -m venv build/venv
	build/venv/bin/pip install --quiet --no-cache-dir --disable-pip-version-check matplotlib==3.11.2
	MPLCONFIGDIR=$(abspath build/venv/matplotlib) build/venv/bin/python doc/plots.py $(RUN) $(CORE_RUN) doc/datasheet

clean:
	rm -rf build
