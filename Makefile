# querycap build, tests and sign-off

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := qc_bias qc_exc qc_int1 qc_int2 qc_cmp qc_clkgen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON   ?= python3

.PHONY: all netlists layout layout-png cosim logic-bench flow test signoff convert trim measure crossings chopped-points supply datasheet clean

all: netlists layout cosim

# NETLISTS FROM THE SCHEMATICS
# One xschem start per cell; undo_type memory keeps quick successive starts from failing.
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# LAYOUT OF THE FIRST INTEGRATOR
# The script takes every device's size from the schematic's netlist.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/qc_int1.gds

build/gds/qc_int1.gds: layout/qc_int1.py build/xschem/qc_int1.spice
	@mkdir -p build/gds
	klayout -zz -rd netlist=build/xschem/qc_int1.spice -rd gds=$@ -r layout/qc_int1.py

# The datasheet's picture of the layout, committed; not part of all.
layout-png: build/gds/qc_int1.gds
	klayout -zz -rd gds=$< -rd png=doc/qc_int1_layout.png -r layout/render.py

# LOGIC FOR THE WHOLE-MACRO BENCHES
cosim: build/cosim/qc_logic.vvp

build/cosim/qc_logic.vvp: rtl/qc_ctrl.sv rtl/qc_dec.sv rtl/qc_logic.sv rtl/qc_logic_cosim.sv
	@mkdir -p build/cosim
	iverilog -g2012 -s qc_logic_cosim -o $@ $^

# LOGIC TESTBENCHES (the sign-off's logic bench)
# Each bench prints its own counts and finishes; the sums are printed once. A bench that
# doesn't compile, stops early or prints no single count of each makes the target fail,
# while failed checks only raise the counts.
LOGIC_RTL     := rtl/qc_ctrl.sv rtl/qc_dec.sv rtl/qc_logic.sv
LOGIC_BENCHES := qc_ctrl_tb qc_logic_tb

logic-bench:
	@mkdir -p build/tb
	@rm -f $(LOGIC_BENCHES:%=build/tb/%.vvp) $(LOGIC_BENCHES:%=build/tb/%.log)
	@iverilog -g2012 -o build/tb/qc_ctrl_tb.vvp rtl/qc_ctrl.sv tb/qc_ctrl_tb.sv
	@iverilog -g2012 -o build/tb/qc_logic_tb.vvp $(LOGIC_RTL) tb/qc_logic_tb.sv
	@for bench in $(LOGIC_BENCHES); do \
	  vvp -n build/tb/$$bench.vvp > build/tb/$$bench.log 2>&1 \
	    || { cat build/tb/$$bench.log; echo "$$bench stopped before its end"; exit 1; }; \
	done
	@awk '/^failures = [0-9]+$$/ { failures += $$3; count[FILENAME, "failures"]++; next } \
	  /^reset_unknown = [0-9]+$$/ { unknown += $$3; count[FILENAME, "reset_unknown"]++; next } \
	  { print } \
	  END { \
	    for (i = 1; i < ARGC; i++) \
	      if (count[ARGV[i], "failures"] != 1 || count[ARGV[i], "reset_unknown"] != 1) { \
	        print ARGV[i] " holds no single count of failures and of reset_unknown"; exit 1 } \
	    print "failures = " failures; print "reset_unknown = " unknown }' \
	  $(LOGIC_BENCHES:%=build/tb/%.log)

# LOGIC THROUGH THE STOCK OPENROAD FLOW (the sign-off's flow bench)
flow:
	$(PYTHON) flow/run.py

# PYTHON TESTS
test:
	$(PYTHON) -m pytest -q

# SIGN-OFF OF EVERY CONFIGURATION
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

# ONE CONVERSION AT TYPICAL ON THE DEFAULT ELEMENT
convert: all
	signoff sim signoff/querycap.toml convert --corner tt

# THE USER'S FLOW: TRIM ONCE, THEN MEASURE (outside CI)
# make trim [COEFFS=file]; make measure CX=2.031 [CP1=5 CP2=5 RX=10 LEN=96 CHOP=0 COEFFS=file]
# CX, CP1 and CP2 in pF, RX in GOhm, LEN in cycles (96, 256, 512 or 1024), CHOP 0 or 1 (chopped);
# an empty one takes the benches' default. The arguments and the coefficient file are checked before the sign-off
# starts, and again with the cells' netlist inside the bench, before any simulation.
# signoff sim keeps a bench's output in the run's command.log: it is printed as it grows.
COEFFS ?= build/trim/coefficients.json
USER_ENV = QUERYCAP_COEFFICIENTS='$(abspath $(COEFFS))' QUERYCAP_CX='$(CX)' QUERYCAP_CP1='$(CP1)' \
  QUERYCAP_CP2='$(CP2)' QUERYCAP_RX='$(RX)' QUERYCAP_LEN='$(LEN)' QUERYCAP_CHOP='$(CHOP)'

define user_bench
@$(USER_ENV) $(PYTHON) -m querycap.user $(1) --check
@rm -rf build/user/$(1) && mkdir -p build/user
@$(USER_ENV) signoff sim user/querycap.toml $(1) --corner tt --out build/user/$(1) > build/user/$(1).log 2>&1 & sim=$$!; \
  tail --pid=$$sim -n +1 -F build/user/$(1)/spec/$(1)/tt/command.log 2> /dev/null; \
  wait $$sim; status=$$?; cat build/user/$(1).log; exit $$status
endef

trim: all
	$(call user_bench,trim)

measure: all
	$(call user_bench,measure)

# CROSSINGS OF THE SPECIFICATION'S RANGES (outside CI)
# Each block's shortest bench at the five crossings, and four mismatch seeds for the offset;
# doc/crossings.rst is written from the runs.
CROSSING_BENCHES := ota1_ac ota1_noise int1_settle int1_offset int2_ac cmp_decide clkgen_timing exc_drive exc_inv startup
CROSSING_CORNERS := ss_hot_low,ff_hot_low,ff_cold_high,ss_cold_bcs,ff_hot_wcs

crossings: all
	signoff sim crossings/querycap.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	  --samples 4 --out build/crossings -j $(shell nproc) > build/crossings.log 2>&1 || { cat build/crossings.log; exit 1; }
	cat build/crossings.log
	$(PYTHON) crossings/table.py build/crossings

# CHOPPED TEST POINTS AND SUPPLY CURRENT BY BLOCK (outside CI)
# make chopped-points: the trim and all three test points in chopped mode at the three corners;
# make supply: one conversion at typical with each block's current.
chopped-points: all
	signoff sim extra/querycap.toml chopped_points --corner tt,ss_cold,ff_hot --out build/extra/chopped_points \
	  -j 3 > build/chopped_points.log 2>&1 || { cat build/chopped_points.log; exit 1; }
	cat build/chopped_points.log

supply: all
	signoff sim extra/querycap.toml supply --corner tt --out build/extra/supply > build/supply.log 2>&1 \
	  || { cat build/supply.log; exit 1; }
	cat build/supply.log

# DATASHEET TABLES AND PLOTS FROM A SIGN-OFF RUN (outside CI; the plots need matplotlib)
# make datasheet RUN=build/signoff/querycap RUN_NAME="the clean-clone CI run on ..." [SUPPLY_NAME="the make supply run of ..."]
datasheet:
	$(PYTHON) -m querycap.datasheet $(RUN) --name "$(RUN_NAME)" \
	  $(if $(SUPPLY_NAME),--supply build/extra/supply/spec/supply/tt/command.log --supply-name "$(SUPPLY_NAME)")
	$(PYTHON) -m querycap.plots $(RUN)

clean:
	rm -rf build
