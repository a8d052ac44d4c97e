CONFIG := signoff/ledger_null.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test amp signoff blocks crossings duty demod-timing clean

all: test

# Unit tests of the trim script and the bench measurements
test:
	python3 -m pytest -q tests

# The whole amplifier, clocked, at typical
amp:
	$(SIM) func --corner tt

# Every row at every corner, as CI runs it
signoff:
	signoff run $(CONFIG)

# Block benches that no row judges
blocks:
	for corner in tt ss_cold ff_hot; do $(SIM) clkgen --corner $$corner; done
	for corner in tt ss_cold ff_hot; do $(SIM) trimdac --corner $$corner; done

# Shortest benches at the crossings of the ranges, outside CI
crossings:
	tclsh scripts/crossings.tcl

clean:
	rm -rf build

# Code-0 offset with the CLK high time moved by 10 ns and by 1 % of a period
duty:
	for skew in -156 -10 0 10 156; do python3 scripts/clock_duty.py $$skew; done

# Code-0 offset with the demodulator moved about 10 ns either way against the input chopper
demod-timing:
	for corner in tt ss_cold ff_hot; do $(SIM) demod_timing --corner $$corner; done
