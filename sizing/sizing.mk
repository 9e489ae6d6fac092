# Sizing: gm/ID and kit-gate delay tables from ngspice sweeps at the three locked corners, then the
# reference buffer's local-loop procedure on the drawn circuit (sizing/size.py, sizing/drawn.py).
# Writes only under build/sizing/, except buf-sweep, which writes its table and plot into doc/.
SIZING_DIR = build/sizing
SIZING_TABLES = $(foreach c,tt ss_cold ff_hot,$(SIZING_DIR)/gmid_$(c).csv $(SIZING_DIR)/gates_$(c).csv $(SIZING_DIR)/vthb_$(c).csv)

.PHONY: tables size buf-sweep

tables: $(SIZING_TABLES)

$(SIZING_TABLES) &: sizing/tables.py sizing/kit.py
	$(PYTHON) -m sizing.tables --out $(SIZING_DIR)

# the procedure on circuits/sar_refbuf.sp at each corner, with the drawn core's wiring on the loop nodes
# from its own extraction (build/sizing/extracted/, emptied first; fails without the layout), buf_loop
# at the locked loads beside it, and the Gmb the loop needs with its current
size: $(SIZING_TABLES) build/layout/sar_refbuf.gds
	$(PYTHON) -m sizing.size --tables $(SIZING_DIR)

# outside CI: buf_loop at 14 loads from 20 pF to 15 nF at the three corners, with make size's
# prediction: doc/buf_pm_vs_load.md and doc/buf_pm_vs_load.png
buf-sweep: $(SIZING_TABLES) build/layout/sar_refbuf.gds
	$(PYTHON) -m sizing.sweep --tables $(SIZING_DIR) --doc doc
