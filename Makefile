# ==============================================================================
# Makefile  Spoquad simulation, layout, sign-off and tests
# ==============================================================================
CONFIG   := signoff/spoquad.toml
SIM      := signoff sim $(CONFIG)
PYTHON   := python3
CORNERS  := tt ss_cold ff_hot
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GDS      := build/gds/spq_fmod.gds
DEPS     := build/deps.stamp
RUN      := build/signoff/spoquad
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: typ corners mc tune crossed model testmode datasheet layout png pex post test pytest signoff clean

# ------------------------------------------------------------------------------
# Python packages the benches import
# ------------------------------------------------------------------------------
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	mkdir -p $(dir $@) && touch $@

# ------------------------------------------------------------------------------
# Whole modulator from bench I/Q tones
# ------------------------------------------------------------------------------
# Every bench of a job runs and prints its rows' verdicts, and the job fails
# only where a bench gave no figures.
typ: $(DEPS) $(GDS)
	bash scripts/job.sh $(CONFIG) tt tx step

corners: $(DEPS) $(GDS)
	status=0; for corner in $(CORNERS); do \
	  bash scripts/job.sh $(CONFIG) $$corner tx step || status=1; \
	done; exit $$status

mc: $(DEPS) $(GDS)
	$(SIM) mc --corner ss_cold --samples 20

tune: $(DEPS)
	$(PYTHON) scripts/tune_table.py

crossed: $(DEPS) $(GDS)
	$(PYTHON) scripts/crossed.py -j 2 $(BENCHES)

# ------------------------------------------------------------------------------
# Real-number model, fitted at each corner
# ------------------------------------------------------------------------------
# Each corner's fit is kept as model/params_CORNER.txt, which the sequencer
# bench and the noise bench read. The run folder is emptied first, so a corner
# whose fit fails leaves no parameter file to copy and make stops.
model: $(DEPS) $(GDS)
	for corner in $(CORNERS); do \
	  rm -rf build/model/$$corner; \
	  $(SIM) model --corner $$corner --out build/model/$$corner; \
	  cp build/model/$$corner/spec/model/$$corner/params.txt model/params_$$corner.txt || exit 1; \
	done

# ------------------------------------------------------------------------------
# Test mode, the sequencer through d_cosim on the whole modulator
# ------------------------------------------------------------------------------
testmode: $(DEPS) $(GDS)
	$(SIM) testmode --corner tt

# ------------------------------------------------------------------------------
# Datasheet from the last sign-off run
# ------------------------------------------------------------------------------
datasheet: $(DEPS)
	$(PYTHON) scripts/datasheet.py --run $(RUN)

# ------------------------------------------------------------------------------
# Filter-modulator core, drawn, extracted and simulated again
# ------------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/spq_fmod.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/spq_fmod.py

png: $(GDS)
	$(KLAYOUT) -r layout/spq_fmod_png.py

pex: $(GDS)
	signoff extract signoff/fmod.toml spq_fmod

post: $(DEPS) $(GDS)
	for corner in $(CORNERS); do \
	  $(SIM) tx step --corner $$corner --out build/post/$$corner || exit 1; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: $(DEPS)
	$(PYTHON) -m pytest -q

# Both configurations run at once and their logs follow in turn, because the
# drawn core's own configuration needs only three cores for four minutes.
signoff: $(DEPS) $(GDS)
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  (signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/logs/$$name.log; \
	  [ "$$(cat build/logs/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

clean:
	rm -rf build
