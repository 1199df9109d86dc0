export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

LEAVES := startup bias_amp bias_core current_sources bipolar_core lv_switch \
          cap_array int_ota int_switch comparator clock_phases vcm_ref

XSCHEM := xschem --rcfile $(CURDIR)/xschemrc -n -s -q -x
XSCHEM_SETTINGS := set top_is_subckt 1; set undo_type memory
SIM_NETLISTS := $(LEAVES:%=build/sim/%.spice)
LVS_NETLISTS := $(LEAVES:%=build/lvs/%.spice)

.PHONY: all netlists rtl test test-rtl signoff typical corners mismatch mismatch-conversion tracking clean

all: netlists rtl

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# simulation view keeps the estimated wire loads
build/sim/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_SETTINGS)' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# lvs view drops every component marked lvs_ignore
build/lvs/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_SETTINGS); set lvs_ignore 1' -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

typical: all
	signoff sim signoff/bitzoom.toml conversion --corner tt --out build/typical

# recorded runs, each hours of one core: the README keeps their results
corners: all
	signoff sim sweeps/corners.toml conversion_corner --corner ss_cold,ss_hot,ff_hot -j 3 --out build/corners

mismatch: all
	signoff sim sweeps/mismatch.toml mismatch_coarse -j 4 --out build/mismatch

mismatch-conversion: all
	signoff sim sweeps/mismatch.toml mismatch_conversion --samples 2 -j 2 --out build/mismatch_conversion

tracking: all
	signoff sim sweeps/tracking.toml tracking --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/tracking

test: all test-rtl signoff

signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1; status=$$?; \
	  cat build/signoff-$$name.log; \
	  tail -n 1 build/signoff-$$name.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  test $$status -eq 0 || exit 1; \
	done
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

test-rtl: build/rtl/sequencer_tb.vvp
	vvp -n $<

build/rtl/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/sequencer.sv tests/sequencer_tb.sv
