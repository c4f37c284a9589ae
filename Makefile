# fabcml build

PY := .venv/bin/python
VENV_STAMP := .venv/.fabcml-installed

CELLS := $(patsubst cells/%/,%,$(wildcard cells/*/))
SCHEMATICS := $(wildcard cells/*/*.spice)
SOURCES := $(wildcard fabcml/*.py)
GDS := $(CELLS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef)
VERILOG := $(CELLS:%=build/verilog/%.v)

# Cells with timing arcs, and the corner libraries that hold them
CHARACTERISED := mcml_buf_1
LIBS := build/lib/fabcml_tt.lib build/lib/fabcml_ss.lib

GROUPS := central

# Cells whose schematics hold a kit resistor
RESISTOR_CELLS := $(patsubst cells/%/,%,$(dir $(shell grep -l -i -E '^x.*[[:space:]](rppd|rhigh|rsil)[[:space:]]' cells/*/*.spice)))

.PHONY: all venv cells libs verilog netcheck pinaccess bodycheck sizing bias buf bench-route test pytest signoff $(GROUPS:%=signoff-%) clean
.DELETE_ON_ERROR:

# Require the kit
ifneq ($(MAKECMDGOALS),clean)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is empty. Set it to the folder that holds ihp-sg13g2)
endif
ifeq ($(wildcard $(PDK_ROOT)/ihp-sg13g2),)
$(error PDK_ROOT is $(PDK_ROOT), but it holds no ihp-sg13g2)
endif
endif

all: cells netcheck libs verilog

# Create the virtual environment
# The stamp is forced out of date when the environment's python no longer
# starts, which happens when the project folder is copied to another machine.
VENV_FORCE := $(if $(shell $(PY) -c 'print(1)' 2>/dev/null),,FORCE)

venv: $(VENV_STAMP)

# Only the dependencies are installed, never fabcml itself, so that a copy
# of the project runs its own fabcml/ and not the one of the original folder.
$(VENV_STAMP): pyproject.toml $(VENV_FORCE)
	@echo "venv: installing the dependencies of pyproject.toml into .venv"
	@$(PY) -c '' 2>/dev/null || python3 -m venv --clear .venv
	$(PY) -m pip install --quiet --disable-pip-version-check \
		$$($(PY) -c 'import tomllib; print(*tomllib.load(open("pyproject.toml", "rb"))["project"]["dependencies"])')
	@touch $@

FORCE:

# Build every cell
cells: $(GDS) $(LEF)

.SECONDEXPANSION:
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.spice $$(wildcard cells/$$*/*) $(SOURCES) | $(VENV_STAMP)
	@echo "build: $* into build/"
	$(PY) -m fabcml build $* --out build

# Characterise the extracted cells, with the extracted mcml_bias as their bias, into both corner libraries
libs: $(LIBS)

$(LIBS) &: $(CHARACTERISED:%=build/gds/%.gds) $(CHARACTERISED:%=build/lef/%.lef) build/gds/mcml_bias.gds \
		fabcml/characterise.py fabcml/liberty.py | $(VENV_STAMP)
	@echo "libs: extract $(CHARACTERISED) and mcml_bias, then characterise into build/lib"
	signoff extract signoff/central.toml $(CHARACTERISED) mcml_bias
	$(PY) -m fabcml.characterise $(CHARACTERISED) --out build/lib

# Write each cell's Verilog, with the path delays of the tt library where the cell has arcs
verilog: $(VERILOG)

$(CHARACTERISED:%=build/verilog/%.v): build/verilog/%.v: cells/$$*/$$*.v build/lib/fabcml_tt.lib fabcml/verilog.py | $(VENV_STAMP)
	$(PY) -m fabcml.verilog $* --source $< --lib build/lib/fabcml_tt.lib --out $@

$(filter-out $(CHARACTERISED:%=build/verilog/%.v),$(VERILOG)): build/verilog/%.v: cells/$$*/$$*.v fabcml/verilog.py | $(VENV_STAMP)
	$(PY) -m fabcml.verilog $* --source $< --out $@

# Check the schematics
netcheck: | $(VENV_STAMP)
	@echo "netcheck: gate connections in cells/*/*.spice"
	$(PY) -m fabcml.netcheck $(SCHEMATICS)

# Check pin access in OpenROAD
pinaccess: $(LEF) | $(VENV_STAMP)
	@echo "pinaccess: OpenROAD pin access on build/lef/*.lef"
	$(PY) -m fabcml.pinaccess $(LEF) --workdir build/pinaccess

# Compare resistor bodies, which sign-off's LVS leaves out, in the extracted netlists
bodycheck: $(RESISTOR_CELLS:%=build/gds/%.gds) | $(VENV_STAMP)
	@echo "bodycheck: resistor bodies of $(RESISTOR_CELLS) in signoff extract's netlists"
	signoff extract signoff/central.toml $(RESISTOR_CELLS)
	for cell in $(RESISTOR_CELLS); do \
		$(PY) -m fabcml.bodycheck $$cell build/extracted/$$cell.spice cells/$$cell/$$cell.spice || exit 1; \
	done

# Run the sizing study
sizing: $(GDS) | $(VENV_STAMP)
	@echo "sizing: extract mcml_buf_1, then benches/sizing into build/sizing and doc/sizing_tables.rst"
	signoff extract signoff/central.toml mcml_buf_1
	$(PY) benches/sizing/study.py

# Run the bias benches on its schematic
bias: | $(VENV_STAMP)
	@echo "bias: benches/bias into build/bias"
	$(PY) benches/bias/run.py

# Run the buffer benches on the extracted buffer and bias
buf: build/gds/mcml_buf_1.gds build/gds/mcml_bias.gds | $(VENV_STAMP)
	@echo "buf: extract mcml_buf_1 and mcml_bias, then benches/buf into build/buf"
	signoff extract signoff/central.toml mcml_buf_1 mcml_bias
	$(PY) benches/buf/run.py

# Time the router on one core
bench-route: | $(VENV_STAMP)
	@echo "bench-route: routing time of each cell on one core"
	$(PY) benches/route/bench.py

# Run the tests, the pin access and body checks and the sign-off
test: all
	@$(MAKE) --no-print-directory pytest
	@$(MAKE) --no-print-directory pinaccess
	@$(MAKE) --no-print-directory bodycheck
	@$(MAKE) --no-print-directory signoff

pytest: | $(VENV_STAMP)
	@echo "pytest: tests/"
	$(PY) -m pytest -q tests

signoff: $(GROUPS:%=signoff-%)

$(GROUPS:%=signoff-%): signoff-%: | $(VENV_STAMP)
	@echo "signoff: group $*"
	signoff run signoff/$*.toml

clean:
	@echo "clean: removing build/"
	rm -rf build
