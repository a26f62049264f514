# Nahrix receiver front end

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/nahrix.toml
CORE_CONFIG := signoff/rx_core.toml

SAR_SO := build/sar/nahrix_sar.so
STIM := build/stim/prbs7.inc build/stim/prbs7_1g25.inc build/stim/prbs7_2g5.inc
GDS := build/gds/rx_core.gds

.PHONY: all tables typ layout gds crossings yield datasheet logic flow vectors test pytest signoff sar stim clean

all: sar stim gds

# calibration logic as a Verilator library for d_cosim
sar: $(SAR_SO)
$(SAR_SO): rtl/nahrix_sar.v rtl/cal_sar.sv
	rm -rf build/sar && mkdir -p build/sar
	cd build/sar && ngspice -- vlnggen -j 2 ../../rtl/nahrix_sar.v ../../rtl/cal_sar.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@# vlnggen exits 0 even when Verilator fails
	test -f $(SAR_SO) || { cat build/sar/vlnggen.log; exit 1; }

# PRBS7 photocurrent patterns at 622.08 Mb/s, 1.25 Gb/s and 2.5 Gb/s
# The faster patterns start at 2 us, 390 ns after done, to shorten their runs.
stim: $(STIM)
build/stim/prbs7.inc: nahrix/prbs.py
	$(PYTHON) -m nahrix.prbs --bits 381 --ui 1.6075e-9 --edge 100e-12 --t0 2.5e-6 --seed 0x7f --out $@
build/stim/prbs7_1g25.inc: nahrix/prbs.py
	$(PYTHON) -m nahrix.prbs --bits 381 --ui 0.8e-9 --edge 100e-12 --t0 2e-6 --seed 0x7f --out $@
build/stim/prbs7_2g5.inc: nahrix/prbs.py
	$(PYTHON) -m nahrix.prbs --bits 381 --ui 0.4e-9 --edge 100e-12 --t0 2e-6 --seed 0x7f --out $@

# receiver core drawn by its script
gds: $(GDS)
$(GDS): layout/rx_core.py
	$(PYTHON) layout/rx_core.py

tables:
	$(PYTHON) tools/tables.py

typ: all
	$(SIGNOFF) sim $(CONFIG) receiver --corner tt

layout: gds
	$(PYTHON) layout/plot.py
	$(SIGNOFF) run $(CORE_CONFIG)

# short benches at the corner crossings, outside CI
crossings: all
	$(PYTHON) tools/crossings.py

# model's calibration and error rate over N parameter sets drawn from the model bench's runs
N ?= 2000
yield: all
	$(PYTHON) tools/yield.py -n $(N)

# datasheet from the last signoff runs, the model and the layout
datasheet: all
	$(PYTHON) tools/datasheet.py

# calibration logic: self-checking bench and reset test in Icarus, stock OpenROAD flow
logic:
	$(PYTHON) tools/logic.py

flow:
	$(PYTHON) tools/flow.py

# logic bench vectors from the model
vectors:
	$(PYTHON) -m nahrix.model vectors --out tests/cases/sar_vectors.txt

pytest: all
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CORE_CONFIG)

test: all
	$(PYTHON) -m pytest -v tests
	status=0; \
	echo "== signoff run $(CORE_CONFIG)"; $(SIGNOFF) run $(CORE_CONFIG) || status=$$?; \
	echo "== signoff run $(CONFIG)"; $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

clean:
	rm -rf build
