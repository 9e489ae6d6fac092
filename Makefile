# sar_adc: build and check targets. Each block's own targets live in its folder's .mk file.
PYTHON ?= python3
SIGNOFF_CFG = signoff/sar_adc.toml
CORNER ?= tt

.PHONY: all test signoff conv pending clean results
all: rtl

-include sizing/sizing.mk
-include rtl/rtl.mk

# Convert the eight levels at the default corner and print the codes.
conv: rtl
	signoff sim $(SIGNOFF_CFG) conv8 --corner $(CORNER) --at cref=20p

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(SIGNOFF_CFG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Rewrite the README's table of results from the last sign-off report.
results:
	$(PYTHON) doc/results_table.py

# Outside CI: each block's shortest bench at the crossings of the specification's ranges
# (crossings/crossings.toml); writes doc/crossings.md.
.PHONY: crossings
crossings: rtl
	$(PYTHON) crossings/run.py --jobs 4
