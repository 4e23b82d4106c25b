# lazywake-regfile: set-up, simulation and tests.
#   make sim    installs what it needs, runs the checkerboard at tt and prints its result
#   make test   installs what it needs, runs the Python tests and the whole sign-off run
#               (every configuration in signoff/)
PYTHON ?= python3
JOBS ?= 8
CONFIG = signoff/lazywake.toml
CONFIGS = signoff/decoder.toml signoff/sleep.toml signoff/array.toml signoff/lazywake.toml

.PHONY: setup sim test pytest signoff netlist stimulus runtimes gds layout layout-img crossings \
	model-sweep electrical datasheet-img traffic array-loads

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

# generated files (each says so in its first line; tests/test_post.py checks they are current)
netlist:
	$(PYTHON) netlist/lw_array.py
	$(PYTHON) benches/blocks.py

stimulus:
	$(PYTHON) benches/stimulus.py

# drawn blocks: each layout/lw_*.py writes build/gds/<its name>.gds with the kit's PCells.
# The kit's PCell library writes its preprocessed modules to fixed files under /tmp and deletes
# them, so two KLayout runs at once break each other (the planted faults rebuild the layout in
# parallel): every run takes the same lock.
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PCELL_LOCK = /tmp/sg13g2_pycell_lib.lock
gds:
	for script in layout/lw_*.py; do \
	  KLAYOUT_PATH=$(KLAYOUT_PATH) flock $(PCELL_LOCK) klayout -zz -t -r $$script || exit 1; done

# signoff extract refuses a layout that does not match its schematic, so the array's planted LVS
# fault builds with make gds alone and leaves the refusal to the LVS check. The macro benches
# simulate the array's extraction with its couplings to the cells' inner nodes split to VSS
# (netlist/ground_couplings.py, doc/extraction.md).
layout: gds
	signoff extract signoff/array.toml lw_array
	$(PYTHON) netlist/ground_couplings.py build/extracted/lw_array.spice \
	  build/extracted/lw_array_grounded.spice

# the drawn array's wire loads for the benches that stand for a part of it (benches/array_loads.sp,
# committed; tests/test_array_loads.py holds it to the extraction)
array-loads: layout
	$(PYTHON) benches/array_loads.py build/extracted/lw_array.spice benches/array_loads.sp

# layout pictures for the documents (after make layout)
layout-img:
	$(PYTHON) layout/render.py build/gds/lw_decoder.gds doc/img/lw_decoder.png 200
	$(PYTHON) layout/render.py build/gds/lw_sleep.gds doc/img/lw_sleep.png 900
	$(PYTHON) layout/render.py build/gds/lw_array.gds doc/img/lw_array.png 450
	$(PYTHON) layout/render.py build/gds/lw_array.gds doc/img/lw_cell9t.png 500 lw_array_bit

sim: setup layout
	signoff sim $(CONFIG) checkerboard --corner tt

# the tests hold benches/array_loads.sp to the drawn array's extraction (make layout writes it)
pytest: setup layout
	$(PYTHON) -m pytest -q tests

# every configuration runs, even after one fails; make fails if any did
signoff: layout
	status=0; for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || status=1; done; exit $$status

# the crossings of the ranges, outside CI: each block's shortest bench once (nominal, no
# mismatch) at four crossings, the checkerboard at ff 0.9 V 125 C; doc/crossings.py tabulates
CROSSINGS = ss_hot_low:ss_cold:temp=125 ff_hot_low:ff_hot:vdd=0.9 \
	ss_cold_high:ss_cold:vdd=1.32 ff_cold_high:ff_hot:temp=-40
CROSSING_BENCHES = signoff/sleep.toml:sleep_rails signoff/decoder.toml:decoder \
	signoff/lazywake.toml:decoder_sleep signoff/lazywake.toml:write_cell \
	signoff/lazywake.toml:read_column signoff/lazywake.toml:hold_snm \
	signoff/lazywake.toml:read_access
crossings: layout
	mkdir -p build/crossings
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  for pair in $(CROSSING_BENCHES); do config=$${pair%%:*}; bench=$${pair#*:}; \
	    signoff sim $$config $$bench --corner $$corner --at $$at --samples 0 -j $(JOBS) \
	      --out build/crossings/$$name.$$bench > build/crossings/$$name.$$bench.log 2>&1; \
	  done; done
	signoff sim $(CONFIG) checkerboard --corner ff_hot --at vdd=0.9 -j 1 \
	  --out build/crossings/ff_hot_low.checkerboard > build/crossings/ff_hot_low.checkerboard.log 2>&1
	$(PYTHON) doc/crossings.py build/crossings

test: pytest signoff

# random reads, writes and idle cycles at every corner, outside CI: no row names the bench
traffic: layout
	signoff sim $(CONFIG) traffic --corner tt,ss_cold,ff_hot,sf_cold,fs_hot -j 2 --out build/traffic

# the model over VDD and temperature at each process corner, outside CI: block runs only (the
# transistor read is left out), then the committed tables doc/sweeps/*.md and the datasheet's curves.
# signoff sim reports model_access's error row as not measured there, so its exit status is not the
# sweep's: doc/sweeps.py records every run, failed ones too.
SWEEP_OUT = build/sweep
model-sweep: layout
	MODEL_ACCESS_BLOCKS_ONLY=1 signoff sim $(CONFIG) model_access \
	  --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.9,1.08,1.2,1.32 --at temp=-40,27,125 \
	  -j $(JOBS) --out $(SWEEP_OUT) > $(SWEEP_OUT).log 2>&1 || true
	$(PYTHON) doc/sweeps.py tables $(SWEEP_OUT) doc/sweeps
	$(PYTHON) doc/sweeps.py plots $(SWEEP_OUT) doc/sweeps/transistor_points.csv doc/img

# the datasheet's electrical table from the last sign-off run (RUN names it, e.g. RUN="CI run of commit abc1234")
electrical:
	$(PYTHON) doc/electrical.py build/signoff/lazywake/spec/values.csv "$(RUN)" doc/electrical.md

# hold butterflies under mismatch, from the last sign-off run's hold_snm samples
HOLD_SNM = build/signoff/lazywake/spec/hold_snm
datasheet-img:
	for corner in ss_cold fs_hot; do \
	  $(PYTHON) doc/plots.py butterflies $(HOLD_SNM) $$corner doc/img/butterflies_$$corner.png || exit 1; done
