# Uctile

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH = tclsh
CELLS = uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_halo_test
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)

.PHONY: all test study signoff clean

all: $(GDS)

$(GDS) &: magic/*.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	mkdir -p build
	rm -f $(GDS)
	$(MAGIC) magic/build.tcl < /dev/null > build/magic.log 2>&1 || { tail -40 build/magic.log; exit 1; }
	grep '^build:' build/magic.log
	@for gds in $(GDS); do test -s $$gds || { echo "make: $$gds was not written"; exit 1; }; done

$(EXTRACTED) &: $(GDS) cells/*.cdl signoff/devices.toml
	signoff extract signoff/devices.toml $(CELLS)

test: $(EXTRACTED)
	$(TCLSH) tests/all.tcl

study: $(EXTRACTED)
	$(TCLSH) study/unit_device.tcl

signoff: $(GDS)
	signoff run signoff/devices.toml

clean:
	rm -rf build
