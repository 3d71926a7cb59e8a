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
