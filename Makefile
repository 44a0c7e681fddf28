# ==============================================================================
# Makefile  Spoquad simulation, sign-off and tests
# ==============================================================================
CONFIG  := signoff/spoquad.toml
SIM     := signoff sim $(CONFIG)
PYTHON  := python3
CORNERS := tt ss_cold ff_hot

.PHONY: typ corners mc tune test pytest signoff clean

# ------------------------------------------------------------------------------
# Whole modulator from bench I/Q tones
# ------------------------------------------------------------------------------
typ:
	$(SIM) tx --corner tt
	$(SIM) step --corner tt

corners:
	for corner in $(CORNERS); do \
	  $(SIM) tx --corner $$corner && $(SIM) step --corner $$corner || exit 1; \
	done

mc:
	$(SIM) mc --corner ss_cold --samples 20

tune:
	$(PYTHON) scripts/tune_table.py

# ------------------------------------------------------------------------------
# Tests and sign-off, as CI runs them
# ------------------------------------------------------------------------------
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
