# sky130_cl7 - build every cell, view and report (`make`), check them (`make test`).
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PY := .venv/bin/python
NPROC := $(shell nproc)
# independent targets (cells, netlists, views, reports) build side by side
MAKEFLAGS += -j$(NPROC)
LIB := sky130_cl7
CELLS := $(shell python3 -c "import sys; sys.path.insert(0,'.'); from cells.library import built; print(' '.join(built()))")
INPUT_CELLS := $(shell python3 -c "import sys; sys.path.insert(0,'.'); from cells.library import built, CELLS; print(' '.join(c for c in built() if CELLS[c]['inputs']))")
GDS := $(foreach c,$(CELLS),build/gds/$(LIB)__$(c).gds)
# run a step and print its wall time: $(call timed,NAME,COMMAND)
timed = t=$$(date +%s); $(2); rc=$$?; echo "[time] $(1) $$(( $$(date +%s) - t )) s"; exit $$rc

.PHONY: all venv cells rc lib lib-check views update-views reports signoff test platform block lclayout clean datasheets compare study study-quick mac
all: cells views lib reports

venv: .venv/.done
.venv/.done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

## cells: one GDS per cell from its script, and the merged library GDS
cells: $(GDS) build/gds/$(LIB).gds
# every script: a cell may draw a sibling's (draw.sibling: fa_2 and cmp42_1 use fa_1's)
build/gds/$(LIB)__%.gds: cells/%/layout.py $(wildcard cells/*/layout.py) layout/draw.py tech/template.py .venv/.done
	@echo "[layout] $(LIB)__$*"
	@$(PY) $< $@
build/gds/$(LIB).gds: $(GDS) layout/merge.py
	@$(PY) -m layout.merge $@ $(GDS)

## views: merged LEF, technology LEFs, Verilog, written to build/views/.
## The committed copies in views/ are refreshed only by `make update-views`;
## `make test` checks that they equal the regenerated ones.
VIEWS := build/views/$(LIB).lef build/views/$(LIB).tlef build/views/$(LIB).v
views: $(VIEWS)
build/views/$(LIB).lef: $(GDS) views/lef.py views/gdsutil.py cells/library.py
	@$(PY) -m views.lef $@ $(CELLS)
build/views/$(LIB).tlef build/views/$(LIB)_full.tlef: views/tlef.py views/lef.py .venv/.done
	@$(PY) -m views.tlef build/views/$(LIB).tlef build/views/$(LIB)_full.tlef
# specify delays from the Liberty just characterized (build/views), so a new
# cell gets its model in the same `make`
build/views/$(LIB).v: views/verilog.py cells/library.py .venv/.done lib
	@$(PY) -m views.verilog $@ --lib-tt build/views/$(LIB)__tt_025C_1v80.lib \
	  --lib-ss build/views/$(LIB)__ss_100C_1v60.lib \
	  --lib-ff build/views/$(LIB)__ff_n40C_1v95.lib $(CELLS)

## rc: Magic R+C netlist of every cell (build/signoff/<cell>/<cell>.rc.spice)
RC := $(foreach c,$(CELLS),build/signoff/$(LIB)__$(c)/$(LIB)__$(c).rc.spice)
rc: $(RC)
build/signoff/$(LIB)__%.rc.spice: $(GDS)
	@$(PY) -m signoff.pex $(notdir $*)

## lib: Liberty tt, ss and ff from our ngspice runs on the R+C netlists
## (build/views/*.lib; skipped when the input stamp <lib>.inputs matches)
LIBS := $(LIB)__tt_025C_1v80.lib $(LIB)__ss_100C_1v60.lib $(LIB)__ff_n40C_1v95.lib
lib: rc
	@$(call timed,liberty,$(PY) -m char.run --corner tt ss ff --if-changed --out-dir build/views)

## lib-check: the Liberty files against ngspice benches written apart from char/
## (signoff/libcheck.py; make test runs it through tests/test_libcheck.py)
lib-check: lib
	@$(PY) -m signoff.libcheck $(addprefix build/views/,$(LIBS)) --report reports/lib_check.md

update-views: $(VIEWS) lib
	cp $(VIEWS) $(addprefix build/views/,$(LIBS)) views/

## reports: pin access, area, layout method
reports: reports/pin_access.md reports/area.md reports/kit_xor.md
reports/kit_xor.md: $(GDS) signoff/kit_xor.py
	@$(PY) -m signoff.kit_xor --report $@ $(CELLS)
reports/pin_access.md: $(GDS) views/pin_access.py
	@$(PY) -m views.pin_access $(INPUT_CELLS) --report $@
reports/area.md: $(GDS) views/area.py cells/library.py
	@$(PY) -m views.area $@ $(CELLS)

## signoff: DRC (Magic, KLayout) in three contexts, LVS, R+C extraction, simulation
signoff: cells
	@$(PY) -m signoff.run_all $(CELLS)

## test: sign-off loop, then the unit and damage tests, the every-cell block,
## and one utilization (65 %) of the MAC routed, simulated and signed off.
## The block and the MAC point run side by side (OpenROAD keeps ~1.3 cores
## busy), on the platform made first (flow.platform rewrites a file only
## when it changes, through a rename)
test: all
	@$(call timed,signoff,$(PY) -m signoff.run_all $(CELLS))
	@$(call timed,lef-check,$(PY) -m views.lef_check build/views/$(LIB).lef)
	@$(call timed,kit-xor,$(PY) -m signoff.kit_xor $(CELLS))
	@$(call timed,pytest,OMP_NUM_THREADS=1 OMP_WAIT_POLICY=passive $(PY) -m pytest -q -n $(NPROC) --dist loadgroup -m "not block and not mac" tests)
	@$(PY) -m flow.platform build/platform/$(LIB)
	@$(call timed,block+mac-point,BLOCK_NUM_CORES=2 $(PY) -m pytest -q -p no:cacheprovider -m block tests/test_block.py & b=$$!; \
	  $(PY) -m pytest -q -p no:cacheprovider -m mac tests/test_mac.py; m=$$?; wait $$b; k=$$?; [ $$m = 0 ] && [ $$k = 0 ])

## datasheets: one page + picture per cell in docs/datasheets/ from the committed Liberty
## files and the GDS; `make test` checks the committed pages equal the regenerated ones
datasheets: cells
	@$(PY) -m views.datasheet docs/datasheets $(CELLS)

## compare: sky130_cl7 against sky130_fd_sc_hd, reports/vs_hd.md (one ngspice per cell and corner)
compare: cells
	@$(call timed,compare,$(PY) -m compare.run -j 3)

## study: the DETFF study (issue #5) - build/study/ (results, PNGs) and reports/detff_study.md
study: cells
	@$(call timed,study,$(PY) -m study.run --jobs $(NPROC) --reuse detffs_1 detffm_1 detffp_1 dff_1 dfxtp_1)
## study-quick: its reduced CI version (tests/test_study.py runs it under make test)
study-quick: cells
	@$(call timed,study-quick,$(PY) -m study.run --quick --jobs 2 --loads 20 detffs_1 dfxtp_1 && $(PY) -m study.check build/study/results_quick.json)

## platform: the OpenROAD-flow-scripts platform in build/platform/sky130_cl7
platform: cells views
	@$(PY) -m flow.platform build/platform/$(LIB)

## block: the every-cell block through ORFS (build/flow/allcells) and its
## sign-off (DRC Magic + KLayout, LVS, STA, router pin access); `make test` runs it too
block: cells views
	@$(call timed,block,$(PY) -m pytest -q -m block tests/test_block.py)

## mac: the MAC utilization sweep, sky130_cl7 and sky130_fd_sc_hd -> reports/mac.md
mac: platform
	@$(call timed,mac,$(PY) -m flow.mac.sweep --libs cl7,hd --utils 50:90:5 --jobs 2 --cores 2 --report)

## lclayout: LibreCell lclayout 0.0.18 on the inverters and buffers (own venv:
## it needs the klayout 0.28 module); output in build/lclayout/<cell>/, pin
## access of its cells printed.  Not part of `all`: see reports/layout_method.md.
LC_CELLS := inv_1 inv_2 inv_4 buf_2 buf_4
.venv-lc/.done:
	python3 -m venv .venv-lc
	.venv-lc/bin/pip install -q lclayout==0.0.18 klayout==0.28.17.post1 gdstk==1.0.2
	touch $@
lclayout: .venv-lc/.done
	@for c in $(LC_CELLS); do \
	  p=$$([ $$c = inv_1 ] || echo --placement sources-out); \
	  .venv-lc/bin/python layout/lclayout_run.py $$c --fresh $$p > build/lclayout-$$c.log 2>&1 \
	    && mkdir -p build/lclayout-gds && cp build/lclayout/$$c/sky130_cl7__$$c.gds build/lclayout-gds/ \
	    && echo "[lclayout] $$c: build/lclayout/$$c/sky130_cl7__$$c.gds" || echo "[lclayout] $$c: FAILED (build/lclayout-$$c.log)"; \
	done
	@$(PY) -m views.pin_access --gds-dir build/lclayout-gds $(LC_CELLS) || true

clean:
	rm -rf build
