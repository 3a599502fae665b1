PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical

.PHONY: whole test check bench devices clean

whole:
	signoff sim signoff/kaypul.toml whole --corner typical --samples 0

test:
	$(PYTHON) -m pytest -q tests

check: test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

bench:
	signoff sim signoff/kaypul.toml $(BENCH) --corner $(CORNER) --samples 0

devices:
	for corner in typical slow fast; do signoff sim signoff/kaypul.toml devices --corner $$corner; done

clean:
	rm -rf build
