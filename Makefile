# chroma-span: benches, tests and sign-off

PYTHON ?= /usr/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGICRC_BG3 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VENV := .venv
PY := $(VENV)/bin/python
BENCHES := sparam compression function power package ground model
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OUTSIDE := signoff/outside/driver_outside.toml
CW_CORNERS := tt,ss_hot
MODEL_CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
CROSSINGS := ss_hot_high,ss_cold_low,ff_cold_low,ff_hot_high,ss_cold_1v98_low,ss_cold_1v98_high,ff_hot_1v98_low,ff_hot_1v98_high
OUTSIDE_BG3 := signoff/outside/driver_bg3_outside.toml
CROSSINGS_BG3 := ss_hot_wcs,ss_cold_bcs,ff_cold_bcs,ff_hot_wcs,ss_cold_1v32_bcs,ss_cold_1v32_wcs,ff_hot_1v32_bcs,ff_hot_1v32_wcs

.PHONY: all $(BENCHES:%=sim-%) setup test pytest signoff model-current wide-space layout layout-plot tables budget plots cw crossings model evm datasheet clean

# Typical corner on the extracted core, every bench at once. Mismatch is left to make test.
SIM_DIR := build/sim
JOBS ?= $(words $(BENCHES))
TABLE_HEAD := | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|

all:
	@status=0; $(MAKE) --no-print-directory -k -j $(JOBS) $(BENCHES:%=sim-%) || status=1; \
	echo; echo "Typical corner, extracted core (signoff sim, tt)"; \
	for bench in $(BENCHES); do \
	  tail -n +3 $(SIM_DIR)/$$bench/spec/table.md 2>/dev/null || echo "| $$bench: no table | | | | | | | failed |"; \
	done | awk '!seen[$$0]++' | sed '1i $(TABLE_HEAD)'; \
	exit $$status

# one bench at tt, its result line printed when it ends
$(BENCHES:%=sim-%): sim-%: setup layout
	@mkdir -p $(SIM_DIR) && rm -rf $(SIM_DIR)/$* $(SIM_DIR)/$*.log
	@signoff sim signoff/driver.toml $* --corner tt --samples 0 --out $(SIM_DIR)/$* > $(SIM_DIR)/$*.log 2>&1 \
	  || { tail -n 20 $(SIM_DIR)/$*.log; echo "$* tt: failed ($(SIM_DIR)/$*.log)"; exit 1; }
	@grep "^$* tt:" $(SIM_DIR)/$*.log || { echo "$* tt: no result line ($(SIM_DIR)/$*.log)"; exit 1; }

setup: $(VENV)/.done
	@mkdir -p build

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: pytest signoff
	@$(MAKE) --no-print-directory wide-space
	@$(MAKE) --no-print-directory model-current

# SG13G2's space beside wide lines (M1.e, M1.f, Mn.e, Mn.f) on the band-group-3 GDS that make
# layout left, which the kit's KLayout deck that signoff runs does not report between two wide
# lines. It fails on any place that breaks one, and on a missing GDS. It is not part of make
# layout, which the planted faults also run on their patched copies.
wide-space:
	$(PYTHON_EXE) layout/bg3/wide_space.py build/layout/bg3/core.gds

# The committed tt models must be the fit that this sign-off run's model bench just made, so a
# core change cannot leave them behind.
model-current: setup
	$(PY) -m chroma_span.model_current model/tt.txt build/signoff/driver/spec/model/tt/model.txt \
	  --config signoff/driver.toml
	$(PY) -m chroma_span.model_current model/bg3/tt.txt build/signoff/driver_bg3/spec/model/tt/model.txt \
	  --config signoff/driver_bg3.toml

pytest: setup
	$(PY) -m pytest -q tests

signoff: setup layout
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config 2>&1 | tee build/$$(basename $$config .toml).signoff.log; \
	  tail -n 1 build/$$(basename $$config .toml).signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# drawn cores: build/layout/core.mag with its generated cells and core.gds (band group 1), and
# the same in build/layout/bg3 (band group 3), whose core.gds is Magic's core_magic.gds with the
# resistor layers that Magic leaves out
# Magic exits 0 even when the script stops, so the logs and the GDS files are checked.
# The driver rows of both band groups run on build/extracted/bg1 and bg3/core_fingers.spice,
# the extractions with each device's parallel fingers as one instance.
layout: setup
	rm -rf build/layout build/extracted/bg1 build/extracted/bg3
	mkdir -p build/layout/bg3
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1
	@! grep -E "^Error|invalid command|wrong # args" build/layout/magic.log
	@test -s build/layout/core.gds
	signoff extract signoff/core.toml core --to build/extracted/bg1 --out build/signoff/extract_bg1 > build/layout/extract.log 2>&1
	$(PY) -m chroma_span.fingers build/extracted/bg1/core.spice build/extracted/bg1/core_fingers.spice
	cd build/layout/bg3 && magic -dnull -noconsole -rcfile $(MAGICRC_BG3) ../../../layout/bg3/core.tcl > magic.log 2>&1
	@! grep -E "^Error|invalid command|wrong # args|can't" build/layout/bg3/magic.log
	@test -s build/layout/bg3/core_magic.gds
	$(PYTHON_EXE) layout/bg3/extblock.py build/layout/bg3/core_magic.gds build/layout/bg3/core.gds
	@test -s build/layout/bg3/core.gds
	signoff extract signoff/core_bg3.toml core --to build/extracted/bg3 --out build/signoff/extract_bg3 > build/layout/bg3/extract.log 2>&1
	$(PY) -m chroma_span.fingers build/extracted/bg3/core.spice build/extracted/bg3/core_fingers.spice

# doc/plots/core_layout.png and core_bg3_layout.png from the GDS files
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py
	$(PYTHON_EXE) layout/bg3/plot.py

# sizing tables and the error budget
tables: setup
	$(PY) -m chroma_span.gmid

budget: setup
	$(PY) -m chroma_span.budget

# doc/plots/sparam_corners.png and compression_corners.png, from the folder of a sign-off run
# (make signoff leaves it in build/signoff/driver; another one is given as SIGNOFF_RUN=folder)
SIGNOFF_RUN ?= build/signoff/driver
plots: setup
	$(PY) -m chroma_span.plots $(SIGNOFF_RUN) doc/plots --config signoff/driver.toml

# Outside CI. signoff sim exits non-zero on a missed row, which the record keeps, so its
# status is left to the generator, which fails on any run that printed no figures.
cw: setup layout
	-OPENBLAS_NUM_THREADS=1 signoff sim $(OUTSIDE) compression cw --corner $(CW_CORNERS) \
	  --samples 0 --seed 1 -j 3 --out build/outside/cw > build/cw.log 2>&1
	$(PY) -m chroma_span.cw_report build/outside/cw $(OUTSIDE) doc/cw.md --corners $(CW_CORNERS)

crossings: setup layout
	-OPENBLAS_NUM_THREADS=1 signoff sim $(OUTSIDE) sparam compression power --corner $(CROSSINGS) \
	  --samples 0 --seed 1 -j 3 --out build/outside/crossings > build/crossings.log 2>&1
	-OPENBLAS_NUM_THREADS=1 signoff sim $(OUTSIDE_BG3) sparam compression power --corner $(CROSSINGS_BG3) \
	  --samples 0 --seed 1 -j 3 --out build/outside/crossings_bg3 > build/crossings_bg3.log 2>&1
	$(PY) -m chroma_span.crossings doc/crossings.md \
	  --group "Band group 1, SKY130" build/outside/crossings $(OUTSIDE) $(CROSSINGS) \
	  --group "Band group 3, SG13G2" build/outside/crossings_bg3 $(OUTSIDE_BG3) $(CROSSINGS_BG3)

# Behavioural model: the model bench at the five corners of each band group, on the netlists
# that its configuration simulates, with the fitted parameters copied into model/ (band group 1)
# and model/bg3/, then the hopping OFDM signal of each group through each corner's model
model: setup layout
	-OPENBLAS_NUM_THREADS=1 signoff sim signoff/driver.toml model --corner $(MODEL_CORNERS) \
	  --samples 0 --seed 1 -j 5 --out build/model > build/model.log 2>&1
	-OPENBLAS_NUM_THREADS=1 signoff sim signoff/driver_bg3.toml model --corner $(MODEL_CORNERS) \
	  --samples 0 --seed 1 -j 5 --out build/model_bg3 > build/model_bg3.log 2>&1
	$(PY) -m chroma_span.model_files build/model signoff/driver.toml model --corners $(MODEL_CORNERS)
	$(PY) -m chroma_span.model_files build/model_bg3 signoff/driver_bg3.toml model/bg3 --corners $(MODEL_CORNERS)

evm: setup
	OPENBLAS_NUM_THREADS=1 $(PY) -m chroma_span.evm doc/evm.md doc/plots --group 1 model --group 3 model/bg3

# electrical tables of doc/datasheet.md, from the folders of the sign-off runs
SIGNOFF_RUN_BG3 ?= build/signoff/driver_bg3
# RUN_WORDS, when given, names the runs in place of their folders, for example
# RUN_WORDS="the .ci/run of a clean clone at commit abc1234"
RUN_WORDS ?=
datasheet: setup
	$(PY) -m chroma_span.datasheet $(SIGNOFF_RUN) doc/datasheet.md --config signoff/driver.toml \
	  $(if $(RUN_WORDS),--run "\`signoff run signoff/driver.toml\` in $(RUN_WORDS)")
	$(PY) -m chroma_span.datasheet $(SIGNOFF_RUN_BG3) doc/datasheet.md --config signoff/driver_bg3.toml \
	  --table "band-group-3 electrical table" \
	  $(if $(RUN_WORDS),--run "\`signoff run signoff/driver_bg3.toml\` in $(RUN_WORDS)")

clean:
	rm -rf build spec
