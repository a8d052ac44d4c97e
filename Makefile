CONFIG := signoff/ledger_null.toml
SIM := signoff sim $(CONFIG)

.PHONY: all test amp signoff blocks crossings clean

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
