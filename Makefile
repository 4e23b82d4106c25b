# lazywake-regfile: set-up, simulation and tests.
#   make sim    installs what it needs, runs the checkerboard at tt and prints its result
#   make test   installs what it needs, runs the Python tests and the whole sign-off run
PYTHON ?= python3
JOBS ?= 8
CONFIG = signoff/lazywake.toml

.PHONY: setup sim test pytest signoff netlist stimulus runtimes

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# generated files (each says so in its first line; tests/test_post.py checks they are current)
netlist:
	$(PYTHON) netlist/lw_array.py

stimulus:
	$(PYTHON) benches/stimulus.py

sim: setup
	signoff sim $(CONFIG) checkerboard --corner tt

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

test: pytest signoff
