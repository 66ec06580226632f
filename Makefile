# Uctile

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH = tclsh
DEVICE_CELLS = uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_halo_test uctile_dff_array
SLICE_CELLS = uctile_dff
CELLS = $(DEVICE_CELLS) $(SLICE_CELLS)
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LEF = $(SLICE_CELLS:%=build/lef/%.lef)

.PHONY: all test study signoff clean abstracts views

all: $(GDS)

$(GDS) &: magic/*.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	rm -f $(GDS)
	$(MAGIC) magic/build.tcl < /dev/null > build/magic.log 2>&1 || { tail -40 build/magic.log; exit 1; }
	grep '^build:' build/magic.log
	@for gds in $(GDS); do test -s $$gds || { echo "make: $$gds was not written"; exit 1; }; done

# Abstracts go to build/lef, and views copies them to the committed lef/
abstracts: $(LEF)

$(LEF) &: $(GDS) cells/*.cdl
	UCTILE_VIEW_CELLS="$(SLICE_CELLS)" $(MAGIC) magic/views.tcl < /dev/null > build/views.log 2>&1 || { tail -40 build/views.log; exit 1; }
	grep '^views:' build/views.log
	@for lef in $(LEF); do test -s $$lef || { echo "make: $$lef was not written"; exit 1; }; done

views: $(LEF)
	mkdir -p lef
	cp $(LEF) lef/

$(EXTRACTED) &: $(GDS) cells/*.cdl signoff/devices.toml signoff/uctile.toml
	signoff extract signoff/devices.toml $(DEVICE_CELLS)
	signoff extract signoff/uctile.toml $(SLICE_CELLS)

test: $(EXTRACTED)
	$(TCLSH) tests/all.tcl

study: $(EXTRACTED)
	$(TCLSH) study/unit_device.tcl

signoff: $(GDS)
	signoff run signoff/devices.toml

clean:
	rm -rf build
