# Nowprox: build, simulate and sign off. Every target runs from the project's root.
#   make sim     the readout bench at tt: readings at 1 mm and 4 mm, span, drive shift, power
#   make check   the tests and `signoff run` on each configuration in signoff/ (what CI runs)
#   make test    the Python tests alone (sensor model, sinc3 filter)
#   make sensor  regenerates sensor/npx_sensor.spice from the coil geometry
#   make drift   held sweep, not in CI: readings at 1 mm and 4 mm at -40 and 125 C (stretch row drift, about an hour)
#   make dcinject, make trimsearch   held benches, not in CI (signoff/pending: held_dcinject, held_trimsearch)
#   make startup held, not in CI: readings at 1 mm and 4 mm after a supply ramp with no operating point, at every
#                corner (four ngspice runs a corner, all sixteen at once)
#   make crossings  held, not in CI: the readout bench at ff 1.62 V 125 C, ss 1.62 V -40 C and ff 1.98 V 125 C
#                with low R and C, and the trim bench at ff 1.98 V 125 C (held/nowprox-crossings.toml; the
#                OTA and driver rows there run in CI: signoff/nowprox-crossings.toml)
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# Jobs side by side: as many as cores (each ngspice run is one thread). signoff starts the jobs in the order of
# the rows, the specification's first, so the four readout jobs (five transients each, about 72 CPU-minutes)
# start at once with a core each. With four jobs a core (the clean-clone run of commit e4a5760) they shared the
# CPU with everything else, passed their 120-minute time-out at ss_cold and ff_cold, and failed.
JOBS ?= $(shell nproc)

.PHONY: sim check test sensor drift dcinject trimsearch startup crossings lock clean

sim:
	signoff sim signoff/nowprox.toml readout --corner tt

test:
	$(PYTHON) -m pytest -q tests

sensor:
	$(PYTHON) sensor/gen_sensor.py

drift:
	signoff sim held/nowprox-held.toml drift --corner tt

dcinject:
	signoff sim held/nowprox-held.toml dcinject --corner tt

trimsearch:
	signoff sim held/nowprox-held.toml trimsearch --corner tt

# four corners side by side, each in its own folder (four ngspice runs each: 16 runs on the machine's cores)
startup:
	@mkdir -p build/startup; for c in tt ss_cold ss_hot ff_cold; do \
	  signoff sim held/nowprox-held.toml startup --corner $$c --out build/startup/$$c > build/startup-$$c.log 2>&1 & \
	done; wait; for c in tt ss_cold ss_hot ff_cold; do cat build/startup-$$c.log; done

# the readout at three crossings and the trim bench at one, side by side, each in its own folder (one ngspice
# run each, five transients)
crossings:
	@mkdir -p build/crossings; for c in ff_hot_lowv ss_cold_lowrc ff_hot_hiv; do \
	  signoff sim held/nowprox-crossings.toml readout --corner $$c --out build/crossings/$$c > build/crossings-$$c.log 2>&1 & \
	done; \
	signoff sim held/nowprox-crossings.toml trim --corner ff_hot_hiv --out build/crossings/trim-ff_hot_hiv > build/crossings-trim-ff_hot_hiv.log 2>&1 & \
	wait; for c in ff_hot_lowv ss_cold_lowrc ff_hot_hiv trim-ff_hot_hiv; do cat build/crossings-$$c.log; done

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
