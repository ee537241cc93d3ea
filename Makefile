# pilot-carry: one target a step, every output under build/

PYTHON ?= python3
CELLS := pc_ninv_1 pc_pinv_1 pc_fill_1 pc_fill_2 pc_fill_4
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: all cells lef views pictures extract size signoff test pending clean

all: cells lef

cells:
	$(PYTHON) -m pilot.build --out build/gds $(CELLS)

lef: cells
	$(PYTHON) -m pilot.lef build/gds build/lef/pilot_carry.lef

# copy the rebuilt views over the committed ones
views: lef
	cp build/lef/pilot_carry.lef lef/pilot_carry.lef

# layout pictures for the manual, committed under doc/images
pictures: cells
	$(PYTHON) -m pilot.picture build/gds doc/images pc_ninv_1 pc_pinv_1

extract: cells
	signoff extract signoff/pilot.toml pc_ninv_1 pc_pinv_1

# the sizing bench at tt, on the schematics
size:
	mkdir -p build/size
	cp $(SPICEINIT) build/size/.spiceinit
	echo "set num_threads=1" >> build/size/.spiceinit
	HOME=$(CURDIR)/build/size PDK=ihp-sg13g2 ngspice -b benches/size_inverters.sp > build/size/size_inverters.log
	grep -E "^(n|p)_" build/size/size_inverters.log

signoff: all
	signoff run signoff/pilot.toml

test:
	$(PYTHON) -m pytest -q tests

pending:
	@cat signoff/pending

clean:
	rm -rf build
