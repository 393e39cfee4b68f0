# nespi: build every layout, netlist and model from source, then sign off.

PYTHON ?= .venv/bin/python
BASE_PYTHON ?= python3
SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

CONFIG = signoff/wakeup.toml
SPIRAL_GDS = build/gds/nespi_spiral.gds
SPIRAL_INPUTS = build/gds/nespi_spiral.inputs.json
SPIRAL_MEASURED = build/spiral/nespi_spiral.measured.json
SPIRAL_MODEL = build/models/inductor.spice
SPIRAL_EXTRACTED = build/extracted/nespi_spiral.spice
PRIMITIVES = nespi_nmirror nespi_pmirror nespi_ccpair
# passive arrays and the bias as module:configuration:cell
PASSIVES = mim_array:default:nespi_mim_array mim_array:bypass:nespi_mim_bypass \
	xres_array:ptat:nespi_xres_array pnp_array:default:nespi_pnp_array
CORE = bias:default:nespi_bias detector:default:nespi_detector
HDL21_PYTHON ?= .venv-hdl21/bin/python
# hdl21 7 installs only on Python 3.7 to 3.12, so its venv takes the first of
# these that is one, whatever python3 is
HDL21_CANDIDATES ?= python3.12 python3.11 python3.10 python3.9 python3.8 python3
HDL21_ACCEPTS = -c 'import sys; sys.exit(not (3, 7) <= sys.version_info < (3, 13))'
HDL21_BASE_PYTHON ?= $(shell for p in $(HDL21_CANDIDATES); do \
	$$p $(HDL21_ACCEPTS) 2>/dev/null && { command -v $$p; break; }; done)

.PHONY: all venv spiral check-spiral cells variants check-original bench plots unit test signoff clean

all: venv spiral cells signoff

# venvs
venv: .venv/installed .venv-hdl21/installed

.venv/installed: requirements.txt pyproject.toml
	$(BASE_PYTHON) -m venv .venv
	.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	.venv/bin/pip install -q --disable-pip-version-check --no-deps -e . --config-settings editable_mode=compat
	touch $@

# A venv left by a failed or wrong-interpreter run is removed first, and again
# on failure, so that the next run starts clean.
.venv-hdl21/installed: requirements-hdl21.txt
	@test -n "$(HDL21_BASE_PYTHON)" && $(HDL21_BASE_PYTHON) $(HDL21_ACCEPTS) 2>/dev/null || { echo "make: hdl21 7 needs Python 3.7 to" \
		"3.12, and '$(HDL21_BASE_PYTHON)' is not one (tried $(HDL21_CANDIDATES)); set HDL21_BASE_PYTHON" >&2; exit 1; }
	rm -rf .venv-hdl21
	$(HDL21_BASE_PYTHON) -m venv .venv-hdl21 && \
	.venv-hdl21/bin/pip install -q --disable-pip-version-check -r requirements-hdl21.txt || \
	{ rm -rf .venv-hdl21; exit 1; }
	touch $@

# spiral: the build reads only the measured GDS, so a faulted copy still builds.
# The venvs are order-only, so that an existing one is never rebuilt here.
# The nespi command refuses outputs inside build/ unless --into-build is given.
spiral: | .venv/installed
	$(PYTHON) -m nespi spiral gds --into-build -o $(SPIRAL_GDS)
	$(PYTHON) -m nespi spiral measure $(SPIRAL_GDS) --into-build -o $(SPIRAL_MEASURED)
	$(PYTHON) -m nespi spiral model --geometry $(SPIRAL_MEASURED) --into-build \
		--spice $(SPIRAL_MODEL) --extracted $(SPIRAL_EXTRACTED)

check-spiral: | .venv/installed
	$(PYTHON) -m nespi spiral check $(SPIRAL_MEASURED) $(SPIRAL_INPUTS) $(SPIRAL_GDS)

# primitives: layout in .venv, schematic from Hdl21 in .venv-hdl21
cells: | .venv/installed .venv-hdl21/installed
	for cell in $(PRIMITIVES); do \
		$(PYTHON) -m nespi.cells $$cell -o build/gds/$$cell.gds && \
		$(HDL21_PYTHON) -m nespi.netlists $$cell -o build/netlists/$$cell.spice || exit 1; \
	done
	for item in $(PASSIVES) $(CORE); do \
		module=$${item%%:*}; cell=$${item##*:}; config=$${item#*:}; config=$${config%%:*}; \
		$(PYTHON) -m nespi.cells.$$module --config $$config -o build/gds/$$cell.gds && \
		$(HDL21_PYTHON) -m nespi.netlists.$$module --config $$config -o build/netlists/$$cell.spice || exit 1; \
	done

# the generators away from their defaults, through DRC and LVS
VARIANTS = tests/cases/primitive_variants.toml
variants: | .venv/installed .venv-hdl21/installed
	$(PYTHON) -m nespi.cells.variants $(VARIANTS) --gds build/variants/gds
	$(HDL21_PYTHON) -m nespi.cells.variants $(VARIANTS) --netlists build/variants/netlists
	$(PYTHON) -m nespi.original build/variants/gds/*.gds
	$(SIGNOFF) run signoff/primitives.toml --only drc,lvs

# no cell of the kit's sky130_fd_pr library in any GDS we build
check-original: spiral cells
	$(PYTHON) -m nespi.original build/gds/*.gds

# sizer and Greenhouse timing, printed only
bench: venv
	$(PYTHON) -m nespi.spiral.bench

# L and Q against frequency, and the match over the MiM corners, under doc/
plots: venv
	$(PYTHON) -m nespi.views.spiral_plots --folder doc

# tests and sign-off
unit: venv
	$(PYTHON) -m pytest -q tests

test: unit variants signoff

# the GDS check stands in for the spiral's LVS, so it must pass before signoff
signoff: spiral cells check-spiral check-original
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
