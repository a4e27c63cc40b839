# LAYOUT
# Only the KLayout binary registers the kit's PCells. Run one at a time, because IHP's PCells are
# not thread-safe.

KLAYOUT     ?= klayout
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN       := cap_pair squarer
GDS_BUILD   := build/gds

.PHONY: gds doc-layout FORCE

gds: $(DRAWN:%=$(GDS_BUILD)/%.gds)

# always rebuilt (seconds), so that a patched script is never hidden by an older GDS
$(GDS_BUILD)/%.gds: layout/%.py FORCE
	mkdir -p $(GDS_BUILD)
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<
	test -s $@

# the pictures in the docs, rendered from the built GDS
doc-layout: $(GDS_BUILD)/cap_pair.gds $(GDS_BUILD)/squarer.gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$(GDS_BUILD)/cap_pair.gds -rd png=doc/cap_pair_layout.png -rd size=640 -r layout/render.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd gds=$(GDS_BUILD)/squarer.gds -rd png=doc/squarer_layout.png -rd size=640 -rd crop=cell -r layout/render.py

FORCE:
