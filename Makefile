# sonde-delta: set-up, the main job and the tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/sonde.toml
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: setup convert full-conversion layout test pytest signoff lock clean crossings offset-mismatch datasheet decimator-cases decimator-logic decimator-flow

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy scipy matplotlib pytest
	touch $(PY)

setup: $(PY)

# One window of the whole chain at tt, 27 C, fast speed (benches/convert.toml: the chain bench with no
# row): its progress while it runs, then the density, the temperature read and doc/chain_tt_fast.png. It
# fails only when the run fails.
CONVERT_RUN := build/convert/spec/chain/tt
convert: $(PY) layout
	rm -rf build/convert build/convert.log
	@signoff sim benches/convert.toml chain --out build/convert > build/convert.log 2>&1 & pid=$$!; \
	shown=0; while kill -0 $$pid 2>/dev/null; do \
	  sleep 10; if [ -f $(CONVERT_RUN)/command.log ]; then \
	    lines=$$(grep -c '^chain: ' $(CONVERT_RUN)/command.log); \
	    if [ $$lines -gt $$shown ]; then grep '^chain: ' $(CONVERT_RUN)/command.log | tail -n +$$((shown + 1)); shown=$$lines; fi; \
	  fi; done; \
	wait $$pid; status=$$?; cat build/convert.log; exit $$status
	@grep -E '^(density|density_expected|temp_read_c|agreement_pct) = ' $(CONVERT_RUN)/command.log
	$(PY) benches/chain_plot.py $(CONVERT_RUN) doc/chain_tt_fast.png "tt, 27 C, fast speed"

# the whole chain and the decimator's RTL in one ngspice run (d_cosim on Icarus) through the first valid
# code at tt, 27 C, fast speed, the code checked against the bit-true sinc3 on the run's own bitstream.
# Some three hours of CPU on one core. CLOCKS=N stops it N clock periods after the reset pin's release,
# to check the connections in minutes.
CLOCKS ?=
full-conversion: $(PY) layout
	SONDE_FULL_CONVERSION_CLOCKS=$(CLOCKS) signoff sim benches/convert.toml full_conversion --corner tt --out build/full_conversion$(if $(CLOCKS),_$(CLOCKS))

# sensor core and OTA layouts from the kit's device generators, and their plots
# The old GDS goes first, so that a script that stops early leaves none behind.
layout:
	mkdir -p build/layout
	rm -f build/layout/sensor_core.gds build/layout/ota.gds
	$(MAGIC) layout/sensor_core.tcl < /dev/null > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep '^sensor_core:' build/layout.log
	test -f build/layout/sensor_core.gds || (tail -20 build/layout.log; exit 1)
	$(PYTHON_EXE) layout/plot.py build/layout/sensor_core.gds doc/sensor_core.png
	$(MAGIC) layout/ota.tcl < /dev/null > build/layout_ota.log 2>&1 || (tail -20 build/layout_ota.log; exit 1)
	grep '^ota:' build/layout_ota.log
	test -f build/layout/ota.gds || (tail -20 build/layout_ota.log; exit 1)
	$(PYTHON_EXE) layout/plot.py build/layout/ota.gds doc/ota.png 400 800

# the decimator: the logic bench's cases from the model, its logic bench, and its flow with a plot of
# the routed layout
decimator-cases: $(PY)
	$(PY) benches/logic_cases.py

decimator-logic:
	signoff sim $(CONFIG) logic

decimator-flow:
	SONDE_WRITE_CURRENT=1 signoff sim $(CONFIG) flow
	$(PYTHON_EXE) layout/plot.py build/flow/results/sky130hd/sonde_digital/base/6_final.gds doc/sonde_digital.png 500 500

pytest: $(PY)
	$(PY) -m pytest -v

# every configuration, each whole; the drawn blocks first, since the chain's configuration uses the core's extraction
signoff: $(PY) layout
	status=0; \
	signoff run signoff/sensor_core.toml || status=1; \
	signoff run signoff/ota.toml || status=1; \
	signoff run $(CONFIG) || status=1; \
	exit $$status

test: pytest signoff

# the datasheet's characteristics table and plots, from the last `make signoff` (build/signoff/sonde);
# RUN names that run in the datasheet, for example RUN="CI run of commit abc1234"
datasheet: $(PY)
	test -n "$(RUN)" || (echo 'give RUN="the run that made build/signoff/sonde"'; exit 1)
	$(PY) doc/datasheet.py build/signoff/sonde "$(RUN)"

# each block's shortest bench once at each crossing of the specification's ranges, fast speed, nominal
# devices; slow and cold is the slow corner itself. doc/crossings.md records the results.
CROSSINGS := fast_low_supply slow_passives_low fast_passives_high
CROSSING_BENCHES := ratio settle stability startup

# The whole chain also runs at both 1.62 V, 125 C crossings, each speed: four runs of some 20 minutes,
# started with the benches.
CROSSING_CHAINS := fast_low_supply:125 slow_passives_low:125

crossings: $(PY) layout
	rm -rf build/crossings && mkdir -p build/crossings
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  ( signoff sim benches/crossings.toml $$bench --corner $$corner --at speed=1 --samples 0 \
	      --out build/crossings/$$corner/$$bench > build/crossings/$$corner.$$bench.txt 2>&1; \
	    echo "$$? $$corner $$bench" >> build/crossings/status ) & \
	done; done; \
	for point in $(CROSSING_CHAINS); do corner=$${point%%:*}; temp=$${point##*:}; for speed in 0 1; do \
	  ( signoff sim benches/crossings.toml chain --corner $$corner --at speed=$$speed --at temp=$$temp --samples 0 \
	      --out build/crossings/$$corner/chain_$$speed > build/crossings/$$corner.chain_$$speed.txt 2>&1; \
	    echo "$$? $$corner chain speed=$$speed temp=$$temp" >> build/crossings/status ) & \
	done; done; wait
	grep -h " speed=\|^row" build/crossings/*.txt
	! grep -v "^0 " build/crossings/status

# the whole chain's density offset over ten mismatch seeds at tt, 27 C, fast speed (design review R9)
# signoff sim exits non-zero when a seed misses a row; every seed must still give its offset. JOBS=N runs
# N seeds at once (all cores by default).
JOBS ?=
offset-mismatch: $(PY) layout
	-signoff sim $(CONFIG) chain --corner tt --at speed=1 --at temp=27 --samples 10 $(if $(JOBS),-j $(JOBS)) --out build/offset_mismatch
	$(PY) benches/offset_spread.py build/offset_mismatch/spec/chain 10

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
