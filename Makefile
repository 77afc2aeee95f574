# sg13cml build

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := cml_bias_1 cml_buf_1 cml_mux2_1
CORNERS := typ_1p20V_25C slow_1p08V_125C
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
JOBS ?= 2

export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1

GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
NETLISTS := $(CELLS:%=build/extracted/%.spice)
LIBS := $(CORNERS:%=build/lib/sg13cml_%.lib)
LAYOUT_SOURCES := $(filter-out src/sg13cml/characterise/% src/sg13cml/study/% src/sg13cml/liberty.py src/sg13cml/verilog.py,$(shell find src/sg13cml -name '*.py'))
CHAR_SOURCES := $(shell find src/sg13cml/characterise -name '*.py') src/sg13cml/liberty.py src/sg13cml/records.py src/sg13cml/template.py

.PHONY: all venv gds cell-gds lef extract lib views datasheets study study-levels headroom check test signoff clean
.DELETE_ON_ERROR:

all: gds lef lib

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# layout from the PCells
gds: $(GDS)

build/gds/%.gds: $(LAYOUT_SOURCES) | $(VENV)/.installed
	PYTHONPATH=src $(PY) -m sg13cml.build --out build/gds $*

# one cell's layout, whatever the time stamps say (used by the planted faults)
cell-gds: | $(VENV)/.installed
	PYTHONPATH=src $(PY) -m sg13cml.build --out build/gds $(CELL)

# port lists from the cell records
build/ports/%.txt: src/sg13cml/records.py | $(VENV)/.installed
	mkdir -p build/ports
	PYTHONPATH=src $(PY) -m sg13cml.records $* > $@

# abstracts from the GDS
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds build/ports/%.txt scripts/lef_write.tcl
	mkdir -p build/lef build/magic/$*
	cd build/magic/$* && CELL=$* GDS=../../gds/$*.gds OUT=../../lef/$*.lef PORTS=../../ports/$*.txt \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/lef_write.tcl > lef_write.log 2>&1
	test -s $@

# netlists for characterisation
extract: $(NETLISTS)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/cml.toml
	signoff extract signoff/cml.toml $*
	test -s $@

# Liberty at both corners
lib: $(LIBS)

build/lib/sg13cml_%.lib: $(NETLISTS) $(LEF) $(CHAR_SOURCES) | $(VENV)/.installed
	PYTHONPATH=src $(PY) -m sg13cml.characterise --corner $* --out build/lib --jobs $(JOBS) $(CELLS)

# refresh the committed views from build/
views: lef lib
	cp $(LEF) lef/
	cp $(LIBS) lib/
	PYTHONPATH=src $(PY) -m sg13cml.verilog $(CORNERS:%=--lib lib/sg13cml_%.lib) $(CELLS:%=cells/%.v)

# datasheets from the last sign-off run, named by RUN
datasheets: | $(VENV)/.installed
	@test -n "$(RUN)" || { echo 'make datasheets: name the sign-off run, e.g. RUN="the clean-clone CI run of commit 1a2b3c4"'; exit 1; }
	PYTHONPATH=src $(PY) -m sg13cml.datasheet --run "$(RUN)" --values build/signoff/cml/spec/values.csv --out doc/cells $(CELLS)

# sigma shares of the two-level stack's levels, outside CI
study-levels: | $(VENV)/.installed
	PYTHONPATH=src $(PY) -m sg13cml.study.shares --corner slow_1p08V_125C --samples 100 --figure low_drop_v \
		--out build/study/levels_slow --jobs $(JOBS)
	PYTHONPATH=src $(PY) -m sg13cml.study.shares --corner typ_1p20V_25C --samples 100 --figure swing_max_v \
		--out build/study/levels_typ --jobs $(JOBS)

# supply current of cml_buf_1 and cml_mux2_1 against the kit cells, outside CI
study: $(NETLISTS) build/study/kit/sg13g2_buf_1.spice build/study/kit/sg13g2_mux2_1.spice | $(VENV)/.study
	PYTHONPATH=src $(PY) -m sg13cml.study.supply --extracted build/extracted --kit build/study/kit/sg13g2_buf_1.spice \
		--out build/study/supply --report doc/study/cml_buf_1.rst --plot build/study/cml_buf_1.png --jobs $(JOBS) \
		--command 'make study'
	PYTHONPATH=src $(PY) -m sg13cml.study.supply --cell cml_mux2_1 --extracted build/extracted \
		--kit build/study/kit/sg13g2_mux2_1.spice --kit build/study/kit/sg13g2_buf_1.spice \
		--out build/study/supply_mux --report doc/study/cml_mux2_1.rst --plot build/study/cml_mux2_1.png --jobs $(JOBS) \
		--command 'make study'

# tail sink candidates on extracted cells, outside CI: make headroom [CANDIDATE=NAME] [SAMPLES=N]
SAMPLES ?= 300
CORES ?= 1
headroom: build/study/kit/sg13g2_buf_1.spice | $(VENV)/.installed
	PYTHONPATH=src $(PY) -m sg13cml.study.headroom $(if $(CANDIDATE),--candidate $(CANDIDATE)) --samples $(SAMPLES) \
		--jobs $(JOBS) --cores $(CORES) --report doc/study/headroom.rst

$(VENV)/.study: $(VENV)/.installed
	$(VENV)/bin/pip install --quiet -e '.[study]'
	touch $@

# kit cells extracted from the kit's GDS
build/study/kit/%.spice: signoff/cml.toml
	signoff extract signoff/cml.toml $* --out build/study/kit_log --to build/study/kit
	test -s $@

# every step timed, for doc/ci_budget.rst
check:
	@mkdir -p build && : > build/step_times.txt
	@for step in venv gds lef extract lib test signoff; do \
		echo "make: step $$step"; \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$step || exit 1; \
		echo "$$step $$(( $$(date +%s) - start ))" >> build/step_times.txt; \
	done
	@echo "make: step times (s)" && cat build/step_times.txt

test: $(VENV)/.installed
	PYTHONPATH=src $(PY) -m pytest -v tests

signoff:
	cat signoff/pending
	signoff run signoff/cml.toml

clean:
	rm -rf build
