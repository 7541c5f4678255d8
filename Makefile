# Glowswing CML cells for IHP SG13G2

PY312   ?= /root/.pyenv/versions/3.12.1/bin/python3.12
VENV    := .venv
PY      := $(VENV)/bin/python
UV      := $(VENV)/bin/uv
export UV_CACHE_DIR := $(CURDIR)/build/uv-cache
export PIP_NO_CACHE_DIR := 1
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
FLOW_HOME  ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3

CELLS   := cml_buf_1 cml_latch_1 cml_dff_1 cml_bias_1 cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8 cml_primitives
CORNERS := typ_3p00V_25C slow_2p85V_125C
JOBS    ?= $(shell nproc)

.PHONY: all env gds lef extract lib verilog block views heads wide_space wiring kit_lvs study rail_study test pytest signoff lock clean

all: env gds lef lib verilog block

# environment
env: $(VENV)/.done

$(VENV)/.done: requirements.txt
	rm -rf $(VENV)
	$(PY312) -m venv $(VENV)
	$(VENV)/bin/pip install -q uv==0.13.15
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(UV) pip install -q -r requirements.txt
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(UV) pip install -q --no-deps ihp-gdsfactory==2.0.1
	touch $@

lock:
	$(UV) pip compile -q --python $(PY) requirements.in -o requirements.txt

# layout and abstracts
gds: env
	$(PY) -m glowswing.build --gds build/gds $(CELLS)

# Metal1 and Via1 of every resistor head against its strip's current, and the cuts of every rail join
heads: gds
	$(PY) -m glowswing.heads build/gds cml_buf_1 cml_latch_1 cml_dff_1 cml_bias_1 cml_primitives

# space beside wide metal (M1.e, M2.e to M5.e and the f rules) in every cell, in abutted rows and in the
# routed block, which the kit's deck does not find between two wide lines
wide_space: gds
	$(PY) -m glowswing.wide_space build/gds $(CELLS) --rows $(ROW_CELLS) --block $(BLOCK)/cml_clkdiv.gds

# extracted capacitance of every latch node against the floorplan sketch of the divider study
wiring: extract
	$(PY) -m glowswing.wiring cml_latch_1 cml_dff_1

# the kit's own KLayout LVS deck on every cell, beside signoff's, with its listed misses in glowswing/kit_lvs.py
kit_lvs: gds
	$(PY) -m glowswing.kit_lvs --python $(PYTHON_EXE) --gds build/gds --out build/kit_lvs $(CELLS)

lef: gds
	$(PY) -m glowswing.lef --gds build/gds --out build/lef $(CELLS)

# timing views, characterised on the netlist that signoff extracts
extract: gds
	signoff extract signoff/cml.toml cml_buf_1 cml_latch_1 cml_dff_1 cml_bias_1 cml_primitives

lib: extract lef
	$(PY) -m characterise --sequential --jobs $(JOBS) --lef build/lef --out build/lib $(CORNERS)

verilog: lib
	$(PY) -m glowswing.verilog --lib build/lib/glowswing_cml_typ_3p00V_25C.lib --out build/verilog

# routed block on the cells just built
PLATFORM  := $(FLOW_HOME)/platforms/ihp-sg13g2
BLOCK     := build/block/cml_clkdiv
ROW_CELLS := cml_bias_1 cml_buf_1 cml_latch_1 cml_dff_1 cml_fill_1 cml_fill_2 cml_fill_4 cml_fill_8
BLOCK_ENV := TECH_LEF=$(PLATFORM)/lef/sg13g2_tech.lef \
	CELL_LEFS="build/lef/cml_site.lef $(ROW_CELLS:%=build/lef/%.lef)" \
	LIBERTY=build/lib/glowswing_cml_typ_3p00V_25C.lib RESULTS=$(BLOCK) CELL_VARS=$(BLOCK)/cells.tcl THREADS=$(JOBS)

block: lef lib
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)/rails
	$(PY) -m glowswing.floorplan build/lib/glowswing_cml_typ_3p00V_25C.lib > $(BLOCK)/cells.tcl
	$(BLOCK_ENV) openroad -no_init -no_splash -exit block/cml_clkdiv/flow.tcl > $(BLOCK)/flow.log 2>&1 \
		|| { tail -20 $(BLOCK)/flow.log; exit 1; }
	$(PYTHON_EXE) $(FLOW_HOME)/util/generate_klayout_tech.py --template $(PLATFORM)/sg13g2.lyt \
		--output $(BLOCK)/klayout.lyt --reference-dir $(BLOCK) --map-files $(PLATFORM)/sg13g2.map \
		--lef-files $(PLATFORM)/lef/sg13g2_tech.lef build/lef/cml_site.lef $(ROW_CELLS:%=build/lef/%.lef)
	klayout -zz -rd design_name=cml_clkdiv -rd in_def=$(BLOCK)/cml_clkdiv.def \
		-rd in_files="$(ROW_CELLS:%=build/gds/%.gds)" -rd seal_file="" -rd out_file=$(BLOCK)/cml_clkdiv.gds \
		-rd tech_file=$(BLOCK)/klayout.lyt -rd layer_map="" -r $(FLOW_HOME)/util/def2stream.py > $(BLOCK)/gds.log 2>&1 \
		|| { tail -20 $(BLOCK)/gds.log; exit 1; }
	$(BLOCK_ENV) openroad -no_init -no_splash -exit block/cml_clkdiv/rails.tcl > $(BLOCK)/rails.log 2>&1 \
		|| { tail -20 $(BLOCK)/rails.log; exit 1; }

# refresh the committed views from a build
views: all
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# divider speed study at schematic level, about 15 minutes on eight cores; not part of the tests
study: env
	$(PY) benches/divider_study.py --folder build/study --jobs $(JOBS)

# rail study over candidate rail builds, strap pitches and offsets, about two minutes on eight cores; not part of the tests
rail_study: gds
	mkdir -p build/study
	$(PY) -m benches.rail_study --jobs $(JOBS) > build/study/rails.txt
	cat build/study/rails.txt

# tests and sign-off
test: all heads wide_space pytest signoff

pytest: env
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/cml.toml

clean:
	rm -rf build
