# LAYOUT
# Only the KLayout binary registers the kit's PCells. Run one at a time, because IHP's PCells are
# not thread-safe.

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN       := cap_pair gm_cell squarer
GDS_BUILD   := build/gds

.PHONY: gds doc-layout FORCE

gds: $(DRAWN:%=$(GDS_BUILD)/%.gds)

# always rebuilt (seconds), so that a patched script is never hidden by an older GDS
$(GDS_BUILD)/%.gds: layout/%.py FORCE
	mkdir -p $(GDS_BUILD)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<
	test -s $@

# the pictures in the docs, rendered from the built GDS
doc-layout: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: $(GDS_BUILD)/%.gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$< -rd png=$@ -rd size=640 -rd crop=cell -r layout/render.py

FORCE:
