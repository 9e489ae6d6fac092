# sar_adc: build and check targets. Each block's own targets live in its folder's .mk file.
PYTHON ?= python3
SIGNOFF_CFG = signoff/sar_adc.toml
CORNER ?= tt

.PHONY: all test signoff conv conv8 pending clean results layout layout-png datasheet
all: rtl layout

# The reference buffer's core drawn from the kit's PCells (layout/sar_refbuf.py, a few seconds):
# build/layout/sar_refbuf.gds, never committed. layout-png redraws doc/sar_refbuf_layout.png from it.
PDK_ROOT ?= /opt/pdk
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
layout: build/layout/sar_refbuf.gds
build/layout/sar_refbuf.gds: layout/sar_refbuf.py
	$(KLAYOUT) -r layout/sar_refbuf.py
layout-png:
	$(KLAYOUT) -rd png=doc/sar_refbuf_layout.png -r layout/sar_refbuf.py

-include sizing/sizing.mk
-include rtl/rtl.mk

# Quick check: convert each DC input of VIN (differential volts at the 0.4 V common mode) once, RTL view,
# 20 pF, at CORNER (benches/conv_dc.sp; one conversion, about 3 minutes at tt), CONV_JOBS runs side by
# side, and print each code with the ideal one. A run that prints no code fails the target.
VIN ?= 0.1 -0.45
CONV_JOBS ?= 2
conv: rtl
	@mkdir -p build/conv_dc && rm -f build/conv_dc/run*.log
	@i=0; for v in $(VIN); do echo "$$i $$v"; i=$$((i+1)); done | xargs -P $(CONV_JOBS) -n 2 sh -c \
	  'signoff sim $(SIGNOFF_CFG) conv_dc --corner $(CORNER) --at vin=$$1 --out build/conv_dc/run$$0 \
	   > build/conv_dc/run$$0.log 2>&1; echo "conv_dc: vin = $$1 V finished (build/conv_dc/run$$0.log)"'
	@echo "corner $(CORNER), 20 pF, LSB = 1.5625 mV; ideal = clamp(floor(vin/LSB) + 512, 0, 1023)"
	@printf '%10s %6s %6s %8s %8s\n' vin_v code ideal err_lsb wall_s
	@i=0; bad=0; for v in $(VIN); do \
	  line=$$(grep -m1 '^conv_dc .*code=' build/conv_dc/run$$i.log); \
	  if [ -z "$$line" ]; then printf '%10s   no code: see build/conv_dc/run%s.log\n' "$$v" "$$i"; bad=1; \
	  else echo "$$line" | tr ',' '\n' | sed 's/^.*: //; s/^ *//' | awk -F= \
	    '{f[$$1]=$$2} END {printf "%10s %6d %6d %8d %8.0f\n", f["vin_v"], f["code"], f["ideal"], f["err_lsb"], f["wall_s"]}'; fi; \
	  i=$$((i+1)); done; exit $$bad

# Outside CI: a coherent sine near Nyquist on transistors at tt (benches/conv_sine.sp, RTL view, 20 pF):
# 64 conversions holding 31 cycles at -0.5 dBFS, run as eight segments of eight conversions, JOBS at a
# time, one core each (1230-1650 s a segment in make sine-tt on tree a72776d, seven at once). Writes
# build/sine/codes.csv and prints SNDR, SFDR and ENOB from model/measure.py; a failed run or a missing
# code fails the target.
JOBS ?= 8
.PHONY: sine-tt
sine-tt: rtl layout
	$(PYTHON) benches/conv_sine.py --jobs $(JOBS) --corner tt --config $(SIGNOFF_CFG) --out build/sine

# Convert the eight levels (conv8) at CORNER with 20 pF and print the codes. At tt this is the run with
# the logic on kit-cell transistors (the power row's): about 36 minutes (2262 s in the fresh-clone CI of f3ac306).
conv8: rtl
	signoff sim $(SIGNOFF_CFG) conv8 --corner $(CORNER) --at cref=20p

test: rtl layout
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(SIGNOFF_CFG)
	signoff run signoff/sar_refbuf.toml

pending:
	@cat signoff/pending

clean:
	rm -rf build

# Rewrite the README's and the datasheet's tables of results from the last sign-off report.
results:
	$(PYTHON) doc/results_table.py

# The datasheet's plots (doc/ds_*.png) from the last sign-off run's folders (doc/datasheet.py).
.PHONY: datasheet
datasheet:
	$(PYTHON) doc/datasheet.py

# sar_ctrl through the kit's stock OpenROAD flow (ORFS in $FLOW_HOME) to the routed block, then its setup
# slack at the slow and hold slack at the fast Liberty, and the routing and DRC violations (flow/run.py,
# the sign-off's bench "flow"; about a minute on two threads; outputs in build/flow).
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# Outside CI: the code error's spread with mismatch drawn (model/mismatch.py). The comparator's and the
# buffer's offset sigma come from the sign-off report REPORT (rows cmp_offset_sigma and buf_offset_sigma;
# without them the target fails), the CDAC's from the kit's MIM mismatch; the command bench `mismatch`
# makes the model's block runs at tt with 20 pF in its own folder build/mismatch and converts the eight
# levels with 200 parts (a few minutes); then doc/mismatch.md, doc/ds_mismatch.png and the datasheet's
# mismatch block are written from its mismatch.json.
REPORT ?= build/signoff/sar_adc/report.json
.PHONY: mismatch
mismatch: rtl layout
	$(PYTHON) -m model.mismatch --sigmas $(REPORT)
	MISMATCH_REPORT=$(abspath $(REPORT)) signoff sim $(SIGNOFF_CFG) mismatch --corner tt --out build/mismatch
	$(PYTHON) -m model.mismatch --doc build/mismatch

# Outside CI: each block's shortest bench at the crossings of the specification's ranges
# (crossings/crossings.toml); writes doc/crossings.md and its data, doc/crossings.csv. Rerun some
# benches alone, the others kept from the data: python3 crossings/run.py --bench NAME [--bench NAME].
.PHONY: crossings
crossings: rtl
	$(PYTHON) crossings/run.py --jobs 4
