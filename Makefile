PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

# yosys-abc can hang under a long TMPDIR
export TMPDIR := /tmp

SAR := build/sar
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PACKETS := wake_0110 wake_0111 wake_1110 wake_0100 decoder

.PHONY: all build tables sar check test signoff pending blocks strong-field corners crossings stretch mismatch layout pex clean

all: build layout pex
	signoff sim signoff/daywur.toml wake_0110 --corner tt

build: tables sar

tables: build/tables/.done

build/tables/.done: daywur/tables.py
	$(PYTHON) -m daywur.tables --out build/tables
	touch $@

sar: $(SAR)/sar.sp $(SAR)/sar_gates.sp $(SAR)/sar.vvp

$(SAR)/sar_syn.json: rtl/sar.sv flow/sar_synth.tcl
	mkdir -p $(SAR)
	yosys -q -l $(SAR)/synth.log -c flow/sar_synth.tcl

$(SAR)/sar.sp: $(SAR)/sar_syn.json daywur/gatenet.py
	$(PYTHON) -m daywur.gatenet $< $@

# the same netlist under another name, to sit beside the d_cosim wrapper
$(SAR)/sar_gates.sp: $(SAR)/sar_syn.json daywur/gatenet.py
	$(PYTHON) -m daywur.gatenet $< $@ --name sar_gates

$(SAR)/sar.vvp: rtl/sar.sv
	mkdir -p $(SAR)
	iverilog -g2012 -o $@ $<

check: build layout pex test signoff pending

test:
	$(PYTHON) -m pytest -q -rP tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m daywur.walltime build/signoff/daywur build/signoff/core || status=1; \
	exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# recorded runs, outside CI
blocks: build
	@for corner in tt ss_cold ff_hot; do \
	  for bench in rectifier clamp decoder; do \
	    signoff sim signoff/daywur.toml $$bench --corner $$corner; \
	  done; \
	done

strong-field: build
	signoff sim signoff/daywur.toml strong_field --corner tt
	signoff sim signoff/daywur.toml strong_field --corner ss_cold
	signoff sim signoff/daywur.toml strong_field --corner ff_hot

corners: build layout pex
	@for bench in $(PACKETS) calibration threshold delay_line dac startup; do \
	  for corner in ss_cold ff_hot; do \
	    signoff sim signoff/daywur.toml $$bench --corner $$corner; \
	  done; \
	done

# the 14 mV stretch packets at the three corners, outside CI, recorded in doc/stretch.rst
STRETCH := wake14_0110 wake14_0111 wake14_1110

stretch: build layout pex
	@mkdir -p build/stretch
	@for bench in $(STRETCH); do \
	  signoff sim benches/stretch.toml $$bench --corner tt,ss_cold,ff_hot -j 3 \
	    --out build/signoff/stretch-$$bench > build/stretch/$$bench.log 2>&1 & \
	done; wait
	@cat build/stretch/*.log

# Ten mismatch samples of the matching packet and of ID 0111 at the three corners, the delay line
# over 20 samples at ss_cold and ff_hot, and the matching packet 2 us after the nominal cal_done of
# each corner (64.5, 67.5 and 63.5 us), outside CI, recorded in doc/mismatch.rst
EARLY := tt:66.5e-6 ss_cold:69.5e-6 ff_hot:65.5e-6

mismatch: build layout pex
	@mkdir -p build/mismatch
	@for bench in wake_0110 wake_0111; do \
	  signoff sim signoff/daywur.toml $$bench --corner tt,ss_cold,ff_hot --samples 10 -j 6 \
	    --out build/signoff/mismatch-$$bench > build/mismatch/$$bench.log 2>&1; \
	done
	@signoff sim signoff/daywur.toml delay_line --corner ss_cold,ff_hot --samples 20 -j 6 \
	  --out build/signoff/mismatch-delay_line > build/mismatch/delay_line.log 2>&1
	@for pair in $(EARLY); do \
	  signoff sim signoff/daywur.toml wake_early_0110 --corner $${pair%%:*} --at early_start=$${pair#*:} \
	    --out build/signoff/mismatch-early-$${pair%%:*} > build/mismatch/early_$${pair%%:*}.log 2>&1 & \
	done; wait
	@cat build/mismatch/*.log

# each block's shortest bench at the crossings, benches side by side and corners in turn,
# because two runs of one bench share signoff's run folder
CROSSINGS := ss_cold_high ff_hot_low ss_cold_fast_passives ff_hot_slow_passives ff_cold_high \
  ss_hot_low
CROSSING_BENCHES := rectifier clamp startup dac delay_line threshold decoder

crossings: build
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  ( for corner in $(CROSSINGS); do \
	      signoff sim benches/crossings.toml $$bench --corner $$corner \
	        > build/crossings/$$bench.$$corner.log 2>&1; \
	    done ) & \
	done; wait
	@cat build/crossings/*.log

# the drawn core, and the schematic that its LVS compares, without the estimated wire loads
PYTHON_EXE ?= $(PYTHON)
DELAY_LINE ?= circuits/delay_line.sp
CORE_BLOCKS := circuits/core.sp circuits/bias.sp circuits/detector.sp circuits/dac.sp $(DELAY_LINE)

layout: build/layout/core.gds build/layout/core_lvs.sp

# The kit's PCell library writes each module's preprocessed copy under a fixed name in TMPDIR and
# deletes it after the import, so two layouts built at once (the planted faults are) each get
# their own TMPDIR.
build/layout/core.gds: layout/core.py $(CORE_BLOCKS)
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(PYTHON_EXE) layout/core.py --out $@ --delay-line $(DELAY_LINE); \
	status=$$?; rm -rf $$tmp; exit $$status

build/layout/core_lvs.sp: $(CORE_BLOCKS)
	mkdir -p build/layout
	sed -e 's/ *[$$].*//' -e '/cparasitic/d' $^ > $@

# The netlist that the benches simulate for the drawn core: Magic's extraction (signoff extract,
# from layout/magic.toml, which names no netlist of the project's) with its exactly parallel
# fingers merged into one instance with m (daywur/parallel.py says why).
pex: build/layout/core_pex.spice

build/layout/core_pex.spice: build/layout/core.gds build/layout/core_lvs.sp layout/magic.toml daywur/parallel.py
	rm -f $@
	signoff extract layout/magic.toml core --to build/magic
	$(PYTHON) -m daywur.parallel build/magic/core.spice $@

doc/core_layout.png: build/layout/core.gds layout/core.py
	$(PYTHON_EXE) layout/core.py --render $< --png $@

clean:
	rm -rf build
