# Block layouts: the GDS of each drawn block from its own script in layout/, and its picture in doc/

LAYOUT_BUILD := build/layout
LAYOUT_BLOCKS := cap_array fb_gm ota rst_sw ser_sw trim_div

.PHONY: layout layout-png latchup

layout: $(LAYOUT_BLOCKS:%=$(LAYOUT_BUILD)/%.gds)

$(LAYOUT_BUILD)/%.gds: layout/%.py layout/kit.py | setup
	$(PYTHON) layout/$*.py --out $(LAYOUT_BUILD)

# LU.b of the kit's rules, part by part, on every drawn block (scripts/latchup.py); make test runs it
latchup: layout
	for block in $(LAYOUT_BLOCKS); do $(PYTHON) scripts/latchup.py $(LAYOUT_BUILD)/$$block.gds $$block || exit 1; done

# committed pictures; rerun after a layout change
layout-png: $(LAYOUT_BLOCKS:%=doc/%.png)

doc/%.png: $(LAYOUT_BUILD)/%.gds scripts/gds_png.py
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=$< -rd cell=$* -rd png=$@ -r scripts/gds_png.py
