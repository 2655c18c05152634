PYTHON ?= python3
VENV := .venv
INSTALLED := $(VENV)/.installed
SIZES := design/sizes.toml
CONFIG := signoff/tcam.toml

export PDK := ihp-sg13g2

.DEFAULT_GOAL := all
.PHONY: all venv size search build signoff test stability devices periphery comparators clean

# KIT
# Fail at parse time, before any step runs, when a goal that reads the kit has none.
ifneq ($(filter all build signoff test stability devices periphery comparators,$(or $(MAKECMDGOALS),all)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: export PDK_ROOT as the folder that holds the $(PDK) kit)
endif
ifeq ($(wildcard $(PDK_ROOT)/$(PDK)),)
$(error PDK_ROOT is $(PDK_ROOT), which has no $(PDK) folder)
endif
endif

all: size build signoff

# PYTHON ENVIRONMENT
# A pyenv shim can fail where HOME or its version file is missing, and it hides
# the system Python of the same name, so every match on PATH is tried in turn.
CAN_VENV := import sys, venv, ensurepip; sys.exit(sys.version_info < (3, 11))

$(VENV)/bin/python:
	@python=""; \
	for candidate in "$(PYTHON)" $$(for name in python3 python3.13 python3.12 python3.11; do \
	        IFS=:; for folder in $$PATH; do [ -x "$$folder/$$name" ] && echo "$$folder/$$name"; done; \
	    done); do \
	    if "$$candidate" -c '$(CAN_VENV)' >/dev/null 2>&1; then \
	        python=$$("$$candidate" -c 'import sys; print(sys.executable)'); break; \
	    fi; \
	done; \
	if [ -z "$$python" ]; then \
	    echo "make: no Python 3.11 or newer with venv and ensurepip was found; set PYTHON" >&2; exit 1; \
	fi; \
	echo "$$python -m venv $(VENV)"; \
	"$$python" -m venv $(VENV)

$(INSTALLED): pyproject.toml | $(VENV)/bin/python
	$(VENV)/bin/python -m pip install --no-cache-dir --disable-pip-version-check -e .
	touch $@

venv: $(INSTALLED)

# VIEWS AND SIGN-OFF
build: $(INSTALLED)
	$(VENV)/bin/tcam build --sizes $(SIZES) --out build

signoff: build
	@command -v signoff >/dev/null || { echo "make: the signoff command is not on PATH" >&2; exit 1; }
	signoff run $(CONFIG); status=$$?; cat signoff/pending; exit $$status

test: $(INSTALLED)
	$(VENV)/bin/python -m pytest -q

# Storage-cell margins under mismatch, 200 samples at eight corners (outside CI)
stability: $(INSTALLED)
	$(VENV)/bin/python -m tcam.stability --samples 200

# Device table of the sizing loop, every condition of the specification (outside CI)
# The predicted figures of the committed sizes, from the device table and the equations. The sizes
# file is left as it is, since the periphery circuits are built and benched on it. Each comparator
# sizing of design/comparator_sizings.toml is paired with its cheapest strobe beside the prediction.
size: $(INSTALLED)
	$(VENV)/bin/tcam size --limits signoff/tcam.limits.toml --config $(CONFIG) --sizes $(SIZES) \
	    --devices design/device_table.toml --lines design/line_caps.toml --generations 0 \
	    --comparators design/comparator_sizings.toml --report design/prediction.md --figures design/prediction.toml

# A new search of the sizing variables over the equations, which rewrites the sizes file (outside CI)
search: $(INSTALLED)
	$(VENV)/bin/tcam size --limits signoff/tcam.limits.toml --config $(CONFIG) --sizes $(SIZES) \
	    --devices design/device_table.toml --lines design/line_caps.toml --out-sizes $(SIZES) \
	    --report design/prediction.md --figures design/prediction.toml

devices: $(INSTALLED)
	$(VENV)/bin/tcam devices --limits signoff/tcam.limits.toml --sizes $(SIZES) --out design/device_table.toml

# Periphery benches at every condition they name, mismatch samples included (outside CI)
periphery: $(INSTALLED)
	$(VENV)/bin/tcam periphery --limits signoff/tcam.limits.toml --sizes $(SIZES) --lines design/line_caps.toml \
	    --prediction design/prediction.toml --report design/periphery.md

# Trial comparator sizings, offset over 40 mismatch samples against energy and delay (outside CI)
comparators: $(INSTALLED)
	$(VENV)/bin/tcam comparators --limits signoff/tcam.limits.toml --sizes $(SIZES) --lines design/line_caps.toml \
	    --devices design/device_table.toml --out design/comparator_sizings.toml

clean:
	rm -rf build
