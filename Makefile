PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typical
PDK_ROOT ?= /opt/pdk

.PHONY: whole test check bench devices layout clean

whole: layout
	signoff sim signoff/kaypul.toml whole --corner typical --samples 0

.PHONY: interval
interval: layout
	@status=0; signoff sim signoff/kaypul.toml interval --corner typical --samples 0 --at vdd=0.3,0.35,0.5 -j 3 \
		--out build/interval || status=$$?; $(PYTHON) tools/interval_report.py && exit $$status

.PHONY: temperature
# signoff sim also exits 1 when a model row misses at 0 or 70 C, where the specification binds none, so its status
# is ignored and the report judges every run from its own folder.
temperature: layout
	rm -rf build/temperature
	$(PYTHON) tools/temperature_report.py record --state build/temperature-tree.json
	-signoff sim signoff/kaypul.toml model --corner typical --samples 0 --at temp=0,27,70 -j 1 --out build/temperature
	$(PYTHON) tools/temperature_report.py report --state build/temperature-tree.json --runs build/temperature/spec/model \
		--temperatures 0,27,70 --note doc/notes/temperature-runs.md

test:
	$(PYTHON) -m pytest -q tests

check: test layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

bench: layout
	signoff sim signoff/kaypul.toml $(BENCH) --corner $(CORNER) --samples 0

devices:
	for corner in typical slow fast; do signoff sim signoff/kaypul.toml devices --corner $$corner; done

layout: build/layout/kp_boost.gds

build/layout/kp_boost.gds: layout/kp_boost.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc ../../layout/kp_boost.tcl </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	test -s $@

doc/img/kp_boost_layout.png: build/layout/kp_boost.gds tools/layout_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r tools/layout_png.py

.PHONY: plots
plots:
	$(PYTHON) tools/datasheet_plots.py

clean:
	rm -rf build
