# Uctile

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TCLSH = tclsh
DRIVER_LAST = $(foreach style,finger tiled,$(foreach drive,x1 x2,$(foreach device,n p ckn_n ckn_p,uctile_ckdrv_$(style)_$(drive)_$(device))))
DRIVER_DEVICES = $(DRIVER_LAST) $(foreach drive,x1 x2,uctile_ckdrv_$(drive)_first_n uctile_ckdrv_$(drive)_first_p)
DEVICE_CELLS = uctile_ndev_finger uctile_ndev_tiled uctile_pdev_finger uctile_pdev_tiled uctile_halo_test uctile_dff_array $(DRIVER_DEVICES)
SLICE_CELLS = uctile_dff
CELLS = $(DEVICE_CELLS) $(SLICE_CELLS)
GDS = $(CELLS:%=build/gds/%.gds)
EXTRACTED = $(CELLS:%=build/extracted/%.spice)
LEF = $(SLICE_CELLS:%=build/lef/%.lef)
CORNERS = typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
LIB = $(CORNERS:%=build/lib/uctile_%.lib)
MODELS = $(SLICE_CELLS:%=build/verilog/%.v)

.PHONY: all test study signoff clean abstracts views lib

all: $(GDS)

$(GDS) &: magic/*.tcl
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set"; exit 1; }
	mkdir -p build/gds build/mag build/size
	rm -f $(GDS)
	$(MAGIC) magic/build.tcl < /dev/null > build/magic.log 2>&1 || { tail -40 build/magic.log; exit 1; }
	grep '^build:' build/magic.log
	@for gds in $(GDS); do test -s $$gds || { echo "make: $$gds was not written"; exit 1; }; done

# Abstracts, Liberty and timed models go to build, and views copies them
# to the committed lef/, lib/ and verilog/
abstracts: $(LEF) $(LIB) $(MODELS)

$(LEF) &: $(GDS) cells/*.cdl
	mkdir -p build/lef
	UCTILE_VIEW_CELLS="$(SLICE_CELLS)" $(MAGIC) magic/views.tcl < /dev/null > build/views.log 2>&1 || { tail -40 build/views.log; exit 1; }
	grep '^views:' build/views.log
	@for lef in $(LEF); do test -s $$lef || { echo "make: $$lef was not written"; exit 1; }; done

lib: $(LIB)

$(LIB) &: $(EXTRACTED) $(LEF) char/*.tcl benches/ngspice.tcl
	mkdir -p build/lib
	$(TCLSH) char/char.tcl

$(MODELS): build/verilog/%.v: verilog/%.v build/lib/uctile_typ_1p20V_25C.lib char/specify.tcl
	mkdir -p build/verilog
	$(TCLSH) char/specify.tcl build/lib/uctile_typ_1p20V_25C.lib $* verilog/$*.v $@

views: $(LEF) $(LIB) $(MODELS)
	mkdir -p lef lib
	cp $(LEF) lef/
	cp $(LIB) lib/
	cp $(MODELS) verilog/

$(EXTRACTED) &: $(GDS) cells/*.cdl signoff/devices.toml signoff/uctile.toml
	mkdir -p build/extracted
	signoff extract signoff/devices.toml $(DEVICE_CELLS)
	signoff extract signoff/uctile.toml $(SLICE_CELLS)

test: $(EXTRACTED) $(LIB)
	$(TCLSH) tests/all.tcl

study: $(EXTRACTED) $(LIB)
	$(TCLSH) study/unit_device.tcl

signoff: $(GDS)
	signoff run signoff/devices.toml

clean:
	rm -rf build
