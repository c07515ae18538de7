# Nowprox: build, simulate and sign off. Every target runs from the project's root.
#   make sim     the readout bench at tt: readings at 1 mm and 4 mm, span, drive shift, power
#   make check   the tests and `signoff run` on each configuration in signoff/ (what CI runs)
#   make test    the Python tests alone (sensor model, sinc3 filter)
#   make sensor  regenerates sensor/npx_sensor.spice from the coil geometry
#   make drift   held sweep, not in CI: readings at 1 mm and 4 mm at -40 and 125 C (stretch row drift, about an hour)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Jobs side by side: four times the cores, so that every job starts at once and they share the CPU (each ngspice
# run is one thread; a whole-circuit run takes about 0.65 GB, some twenty of them about 13 GB). With as many jobs
# as cores the fourteen long whole-circuit jobs ran in two waves.
JOBS ?= $(shell echo $$(( 4 * $$(nproc) )))

.PHONY: sim check test sensor drift lock clean

sim:
	signoff sim signoff/nowprox.toml readout --corner tt

test:
	$(PYTHON) -m pytest -q tests

sensor:
	$(PYTHON) sensor/gen_sensor.py

drift:
	signoff sim held/nowprox-held.toml drift --corner tt

lock:
	signoff lock

check: test
	$(PYTHON) sensor/gen_sensor.py --check
	$(PYTHON) benches/clk8.py --check
	$(PYTHON) docs/trimtable.py --check
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j $(JOBS) $$c; done
	@echo "== signoff/pending (open items, printed whole)"; cat signoff/pending

clean:
	rm -rf build
