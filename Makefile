PYTHON ?= python3
CONFIG := signoff/fracresidue_sar.toml
RTL := rtl/fracsar_lut_pkg.sv rtl/fracsar_logic.sv rtl/fracsar_cosim.sv

.PHONY: all lut rtl test signoff adc check clean

all: rtl

# LUT package, generated and committed
lut: rtl/fracsar_lut_pkg.sv

rtl/fracsar_lut_pkg.sv: python/fracsar/lut.py
	$(PYTHON) -m fracsar.lut $@

# logic compiled for ngspice's d_cosim
rtl: build/rtl/fracsar_cosim.vvp

build/rtl/fracsar_cosim.vvp: $(RTL)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL)

test: rtl
	$(PYTHON) -m pytest -q

# every configuration in signoff/, whole
signoff: rtl
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do signoff run $$config || exit 1; done

# whole converter at the typical corner, and a plot of its codes
adc: rtl
	signoff sim $(CONFIG) adc_typ --corner tt --out build/adc_typ
	$(PYTHON) bench/plot_codes.py build/adc_typ/spec/adc_typ/tt/codes.csv build/adc_typ/codes.png

check: test signoff
	@for table in build/signoff/*/spec/table.md; do echo "$$table:"; cat $$table; done
	@for values in build/signoff/*/spec/values.csv; do echo "$$values:"; cat $$values; done
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
