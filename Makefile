# hound-ladder: the logic built for ngspice's d_cosim (decks find it as "$ROOT/build/...").

IVERILOG ?= iverilog
NGSPICE  ?= ngspice
VVP      ?= vvp
BUILD    := build

.PHONY: all rtl check-logic clean
all: rtl
rtl: $(BUILD)/tune_ctrl.vvp $(BUILD)/tune_ctrl_vl.so

# Icarus (simulation="ivlng"): the logic's own bench, one transient
$(BUILD)/tune_ctrl.vvp: rtl/tune_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tune_ctrl -o $@ $<

# Verilator by vlnggen: the whole-circuit decks, which run .op and .ac or .noise after the lock
# transient in one ngspice run, where Icarus cannot start twice (notes/cosim-restart.md);
# vlnggen takes sources named *.v and writes the library beside them
$(BUILD)/tune_ctrl_vl.so: rtl/tune_ctrl_vl.sv rtl/tune_ctrl.sv | $(BUILD)
	rm -rf $(BUILD)/vl && mkdir -p $(BUILD)/vl
	cp rtl/tune_ctrl_vl.sv $(BUILD)/vl/tune_ctrl_vl.v
	cp rtl/tune_ctrl.sv $(BUILD)/vl/tune_ctrl_core.v
	cd $(BUILD)/vl && $(NGSPICE) vlnggen tune_ctrl_vl.v tune_ctrl_core.v > vlnggen.log 2>&1
	test -f $(BUILD)/vl/tune_ctrl_vl.so || { cat $(BUILD)/vl/vlnggen.log; exit 1; }
	cp $(BUILD)/vl/tune_ctrl_vl.so $@

# the logic's self-checking bench (tests/tune_ctrl_tb.sv); a warning from Icarus fails the build,
# and the run passes only on the bench's PASS line
check-logic: $(BUILD)/tune_ctrl_tb.vvp
	$(VVP) -n $< > $(BUILD)/tune_ctrl_tb.log 2>&1; rc=$$?; cat $(BUILD)/tune_ctrl_tb.log; \
	  test $$rc -eq 0 && grep -q '^tune_ctrl_tb: PASS' $(BUILD)/tune_ctrl_tb.log

$(BUILD)/tune_ctrl_tb.vvp: tests/tune_ctrl_tb.sv rtl/tune_ctrl.sv | $(BUILD)
	$(IVERILOG) -g2012 -Wall -s tune_ctrl_tb -o $@ tests/tune_ctrl_tb.sv rtl/tune_ctrl.sv \
	  > $(BUILD)/tune_ctrl_tb.warn 2>&1; rc=$$?; cat $(BUILD)/tune_ctrl_tb.warn; \
	  if [ $$rc -ne 0 ] || [ -s $(BUILD)/tune_ctrl_tb.warn ]; then rm -f $@; exit 1; fi

$(BUILD):
	mkdir -p $@

clean:
	rm -rf $(BUILD)
