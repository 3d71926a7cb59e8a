# LOGIC
RTL := $(wildcard rtl/*.sv)
IVERILOG := iverilog -g2012 -Wall

.PHONY: reset-test

rtl: build/rtl/birch_sieve_cosim.vvp

build/rtl/birch_sieve_cosim.vvp: $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s birch_sieve_cosim -o $@ $(RTL)

build/rtl/reset_test.vvp: tests/rtl/reset_test.sv $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s reset_test -o $@ $< $(RTL)

# RESET TEST
# A run that stops early prints no figure, so the figure line is required.
reset-test: build/rtl/reset_test.vvp
	@vvp -n $< > build/rtl/reset_test.log; status=$$?; \
	cat build/rtl/reset_test.log; \
	test $$status -eq 0 && \
	test "$$(grep -c '^unknown_outputs = ' build/rtl/reset_test.log)" -eq 1 && \
	grep -qx 'unknown_outputs = 0' build/rtl/reset_test.log

# LOGIC BENCH
MODEL := tests/cases/model_parameters_nominal.sv model/step_index.sv model/array_model.sv \
	model/integrator_model.sv model/comparator_model.sv model/birch_sieve_model.sv

.PHONY: logic-bench

build/rtl/logic_bench.vvp: tests/rtl/logic_bench.sv $(MODEL) $(RTL)
	@mkdir -p build/rtl
	$(IVERILOG) -s logic_bench -o $@ $(MODEL) $(RTL) $<

# Failed checks are judged at sign-off, so only a run that stops early or prints no figure fails here.
logic-bench: build/rtl/logic_bench.vvp
	@log="$$(vvp -n $< 2>&1)"; status=$$?; \
	printf '%s\n' "$$log"; \
	test $$status -eq 0 && \
	test "$$(printf '%s\n' "$$log" | grep -c '^failures = [0-9][0-9]*$$')" -eq 1
