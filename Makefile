# sonde-delta: set-up, the main job and the tests

PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

CONFIG := signoff/sonde.toml

.PHONY: setup convert test pytest signoff lock clean

$(PY): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy scipy matplotlib pytest
	touch $(PY)

setup: $(PY)

# one conversion window of the whole chain at tt, 27 C, fast speed: density, temperature and a plot
convert: $(PY)
	signoff sim $(CONFIG) chain --corner tt --at speed=1 --at temp=27
	$(PY) benches/chain_plot.py build/signoff/sonde.sim.chain/spec/chain/tt_speed_1.0_temp_27.0 doc/chain_tt_fast.png "tt, 27 C, fast speed"

pytest: $(PY)
	$(PY) -m pytest -v

signoff: $(PY)
	signoff run $(CONFIG)

test: pytest signoff

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
