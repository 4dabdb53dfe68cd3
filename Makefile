MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS ?= $(shell nproc)

.PHONY: adc sizing benches check test views mc

adc:
	$(MAGIC) sinter/build.tcl

sizing:
	rm -f build/sizing/out/values.tcl build/sizing/out/sizing.rst
	tclsh sizing/size.tcl -out build/sizing/out -run build/sizing

benches:
	tclsh benches/params.tcl

check: benches
	signoff lock
	signoff run signoff/sinter.toml -j $(JOBS)
	signoff run signoff/sar8.toml -j $(JOBS)

test:
	sh tests/run.sh

views:
	@echo "make views: the LEF, Verilog model, xschem symbol and datasheet are not built yet (signoff/pending, brief:view rows)" >&2
	@exit 1

mc:
	@echo "make mc: the linearity loop is not built yet (signoff/pending, brief:flow:mc)" >&2
	@exit 1
