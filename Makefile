PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
NGSPICE ?= ngspice
YOSYS ?= yosys
MAGIC ?= magic
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

export PDK_ROOT

.PHONY: all
all: logic

# LOGIC
LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/trim_sar.sv
LOGIC_SPICE_FLAGS := --power vsto --ground vss --rename trim_eff=te --top trim_sar \
	--source $(LOGIC_RTL) --target logic-spice

.PHONY: logic logic-cosim logic-synth logic-spice check-logic-spice test-logic

logic: logic-cosim logic-synth

logic-cosim: $(LOGIC_BUILD)/trim_sar_cosim.so

# vlnggen takes the library name from the first argument ending in .v and
# otherwise writes a hidden ".so", so the sources are linked under .v names.
$(LOGIC_BUILD)/trim_sar_cosim.so: $(LOGIC_RTL) rtl/trim_sar_cosim.sv
	rm -rf $(LOGIC_BUILD)/cosim
	mkdir -p $(LOGIC_BUILD)/cosim
	ln -s $(CURDIR)/rtl/trim_sar_cosim.sv $(LOGIC_BUILD)/cosim/trim_sar_cosim.v
	ln -s $(CURDIR)/$(LOGIC_RTL) $(LOGIC_BUILD)/cosim/trim_sar.v
	cd $(LOGIC_BUILD)/cosim && $(NGSPICE) vlnggen -- --top-module trim_sar_cosim \
		trim_sar_cosim.v trim_sar.v
	mv $(LOGIC_BUILD)/cosim/trim_sar_cosim.so $@

logic-synth: $(LOGIC_BUILD)/trim_sar.syn.v

$(LOGIC_BUILD)/trim_sar.syn.v: $(LOGIC_RTL) logic/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl

logic-spice: $(LOGIC_BUILD)/trim_sar.syn.v tools/verilog_to_spice.py
	$(PYTHON) tools/verilog_to_spice.py $< -o netlist/trim_sar.spice $(LOGIC_SPICE_FLAGS)

# Synthesis is rerun here so that a stale build cannot hide a difference.
check-logic-spice:
	mkdir -p $(LOGIC_BUILD)
	$(YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c logic/synth.tcl
	$(PYTHON) tools/verilog_to_spice.py $(LOGIC_BUILD)/trim_sar.syn.v -o $(LOGIC_BUILD)/trim_sar.spice \
		$(LOGIC_SPICE_FLAGS)
	diff -u netlist/trim_sar.spice $(LOGIC_BUILD)/trim_sar.spice

test-logic: $(LOGIC_BUILD)/trim_sar_cosim.so
	$(PYTHON) tests/run_logic_tests.py

# LAYOUT
# Magic keeps reading commands after a failed script, so the build checks that the GDS is new.
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The core is redrawn when its script or the netlists that it follows change; a failed
# drawing leaves no core.mag behind, so the next make draws it again.
LAYOUT_CORE := $(LAYOUT_BUILD)/core.mag
LAYOUT_SOURCES := layout/core.tcl netlist/core.spice netlist/pair.spice netlist/divider.spice \
	netlist/cascode_buffer.spice netlist/trim_array.spice

.PHONY: layout layout-png

layout: $(LAYOUT_CORE)

$(LAYOUT_CORE): $(LAYOUT_SOURCES)
	rm -rf $(LAYOUT_BUILD)
	mkdir -p $(LAYOUT_BUILD)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1 \
		|| { cat $(LAYOUT_BUILD)/magic.log; rm -f $@; exit 1; }
	@if grep -q "^Error" $(LAYOUT_BUILD)/magic.log || ! test -s $(LAYOUT_BUILD)/core.gds || ! test -s $@; then \
		cat $(LAYOUT_BUILD)/magic.log; rm -f $@; \
		echo "layout: layout/core.tcl failed, see $(LAYOUT_BUILD)/magic.log" >&2; exit 1; fi
	@grep "core size" $(LAYOUT_BUILD)/magic.log

# EXTRACTION
# Magic writes one device a finger, and the divider's narrow units have over a thousand fingers
# each, so the sign-off configurations simulate the extraction with each drawn device's fingers
# merged into one, as the schematic has them; signoff checks that it matches the schematic and
# holds Magic's capacitance.
EXTRACTED := build/extracted/core_merged.spice

.PHONY: extract
extract: $(EXTRACTED)

$(EXTRACTED): $(LAYOUT_CORE) layout/extract.toml tools/merge_fingers.py
	rm -f build/extracted/core.spice $@
	signoff extract layout/extract.toml core --to build/extracted
	$(PYTHON) tools/merge_fingers.py build/extracted/core.spice -o $@

layout-png: layout
	$(KLAYOUT_PYTHON) tools/plot_layout.py $(LAYOUT_BUILD)/core.gds -o doc/core_layout.png

# TESTS
.PHONY: test test-search test-bench test-merge clean
test: test-logic test-search test-bench test-merge

test-merge:
	$(PYTHON) tests/test_merge.py

test-bench:
	$(PYTHON) tests/run_bench_tests.py

test-search:
	$(PYTHON) tests/test_search.py

clean:
	rm -rf build

# BENCHES
# One bench at one corner while designing; CORNER=slow or fast for the others.
CORNER ?= typ
BENCHES := cycle trips untrimmed trimsweep fall powerup iq header search held
.PHONY: $(addprefix bench-,$(BENCHES)) cycle

$(addprefix bench-,$(BENCHES)): bench-%: $(LOGIC_BUILD)/trim_sar_cosim.so $(LAYOUT_CORE)
	signoff sim signoff/hanto.toml $* --corner $(CORNER)

# MAIN JOB
# The power-good cycle at typical, with its plot in build/cycle.png.
cycle: $(LOGIC_BUILD)/trim_sar_cosim.so $(LAYOUT_CORE)
	signoff sim signoff/hanto.toml cycle --corner typ
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) tools/plot_cycle.py build/signoff/hanto.sim.cycle/spec/cycle/typ -o build/cycle.png

# CORNER DECKS
# $(call corner_decks,FOLDER,DECK,CORNERS,ERRORS,LINES): each corner is process:temp:passives. The
# deck's models, passives and .temp are set for it, it runs in build/FOLDER, a log line matching
# ERRORS fails the target, and the lines matching LINES are printed.
define corner_decks
	mkdir -p build/$(1)
	cp tests/cases/.spiceinit build/$(1)/
	for corner in $(3); do \
		process=$${corner%%:*}; rest=$${corner#*:}; temp=$${rest%%:*}; passives=$${rest#*:}; \
		run=$${process}_$$temp; \
		sed -e "s/mos_tt/mos_$$process/g" -e "s/cap_typ/cap_$$passives/" -e "s/^\.temp 27/.temp $$temp/" \
			-e "s#\.\./netlist/#$(CURDIR)/netlist/#" -e "s#\.\./build/#$(CURDIR)/build/#" \
			bench/$(2) > build/$(1)/$$run.sp; \
		(cd build/$(1) && $(NGSPICE) -b $$run.sp > $$run.log 2>&1) || { cat build/$(1)/$$run.log; exit 1; }; \
		if grep -qi "$(4)" build/$(1)/$$run.log; then cat build/$(1)/$$run.log; exit 1; fi; \
		echo "$$process, $$temp C:"; grep "$(5)" build/$(1)/$$run.log; \
	done
endef

# DIVIDER RECORDS
# The divider's screen, its study deck and its fast-rise check at the three processes, outside CI.
.PHONY: divider-screen divider-study fast-rise
divider-screen:
	$(PYTHON) bench/divider_screen.py

divider-study:
	$(PYTHON) bench/divider_study.py

fast-rise:
	$(call corner_decks,fast_rise,fast_rise.sp,ss:27:wcs tt:27:typ ff:27:bcs,error\|too small,^code\|^temp)

# TAP SETTLING AND CASCODE BUFFER
# The tap difference after power-up and after trim-mode entry, with the search's decisions, at ss
# 0 C, tt 27 C, ff 70 C and ss 27 C; and the cascode buffer's offset and loop gain at the three
# corners. Neither is in CI.
.PHONY: settling cascode-buffer
SETTLING_CORNERS := ss:0:wcs tt:27:typ ff:70:bcs ss:27:wcs
BUFFER_CORNERS := ss:0:wcs tt:27:typ ff:70:bcs

settling: $(LOGIC_BUILD)/trim_sar_cosim.so
	$(call corner_decks,settling,settling.sp,$(SETTLING_CORNERS),error\|too small,^powerup\|^entry\|^edge\|^search)

cascode-buffer:
	$(call corner_decks,cascode_buffer,cascode_buffer.sp,$(BUFFER_CORNERS),^error\|too small\|failed!,^node)

# TRIM ARRAY RECORDS
# The steering switches' group currents at a 0.75 V node and their leakage, at ss 0 C, tt 27 C and
# ff 70 C; then the MSB transition's spread on 16 mismatch samples at typical. Neither is in CI.
.PHONY: trim-switches msb-sigma
trim-switches:
	$(call corner_decks,trim_switches,trim_switches.sp,ss:0:wcs tt:27:typ ff:70:bcs,^error\|too small\|not available,^node\|^all\|^switches\|^  closed\|^  open\|^  both)

msb-sigma:
	signoff sim bench/msb_sigma.toml msb --schematic -j 2 --out build/signoff/msb_sigma

# POWER-UP OVER MISMATCH
# The power-up bench at slow on eight mismatch samples, outside CI.
.PHONY: powerup-samples
powerup-samples: $(LOGIC_BUILD)/trim_sar_cosim.so
	signoff sim signoff/hanto.toml powerup --corner slow --samples 8 --out build/signoff/powerup_samples

# CROSSINGS
# Process against temperature, supply and passives, outside the locked corners; CI does not run it.
.PHONY: crossings
crossings: layout
	signoff run crossings/crossings.toml
