# Band calibration logic

IVERILOG ?= iverilog
VVP ?= vvp

LOGIC_BUILD := build/logic
LOGIC_RTL := rtl/band_cal.sv

.PHONY: logic logic-bench

# Compile the design alone for d_cosim
# ngspice's ivlng shim takes the only top module and its port order.
logic: $(LOGIC_BUILD)/band_cal.vvp

$(LOGIC_BUILD)/band_cal.vvp: $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	@echo "compiling band_cal for ngspice"
	$(IVERILOG) -g2012 -Wall -o $@ $(LOGIC_RTL)

$(LOGIC_BUILD)/%.vvp: tb/%.sv $(LOGIC_RTL)
	@mkdir -p $(LOGIC_BUILD)
	$(IVERILOG) -g2012 -Wall -s $* -o $@ $(LOGIC_RTL) $<

# Run both benches
# Each bench prints its count of failures, which the sign-off judges. The target fails only
# when a bench ends without its summary line, so that a bench that did not finish is never read
# as a pass and a planted fault shows as a count.
logic-bench: $(LOGIC_BUILD)/band_cal_tb.vvp $(LOGIC_BUILD)/reset_tb.vvp
	@echo "running band_cal_tb"
	$(VVP) -n $(LOGIC_BUILD)/band_cal_tb.vvp | tee $(LOGIC_BUILD)/band_cal_tb.log
	@grep -Eqx 'failures = [0-9]+' $(LOGIC_BUILD)/band_cal_tb.log
	@echo "running reset_tb"
	$(VVP) -n $(LOGIC_BUILD)/reset_tb.vvp | tee $(LOGIC_BUILD)/reset_tb.log
	@grep -Eqx 'unknown_outputs = [0-9]+' $(LOGIC_BUILD)/reset_tb.log
	@echo "logic benches finished"
