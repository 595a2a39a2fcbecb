# Foretune build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN := build/run

.PHONY: run test pytest signoff plot clean

# Simulate the schematic at typical and plot frequency against code
run:
	signoff sim signoff/foretune.toml loop startup --corner tt --at temp=27 --samples 0 --out $(RUN)
	$(PYTHON) -m foretune plot $(RUN)/spec/loop/tt_temp_27.0 doc/freq_vs_code.png

# Measurement tests, then sign-off of every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
