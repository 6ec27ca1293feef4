# every checkout builds and tests from its own source, through its own environment
BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
DESIGN := designs/uwb_emitter/cells.py
CONFIG := signoff/uwb_emitter.toml

.PHONY: all setup test-setup views check-netlists check-rings signoff test clean

all: views signoff

setup: $(VENV)/.setup
$(VENV)/.setup: pyproject.toml
	$(BASE_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install --quiet --editable .
	touch $@

test-setup: $(VENV)/.test-setup
$(VENV)/.test-setup: $(VENV)/.setup
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	touch $@

views: setup
	$(PYTHON) -m viefold.build $(DESIGN) --out build

check-netlists: views
	$(PYTHON) -m viefold.netcompare --config $(CONFIG) --netlists build/netlist --references ref

# fails on any failed ring, on a block whose closed rings are not as many as its records draw,
# and when build/gds holds no GDS
check-rings: views
	@set -- build/gds/*.gds; [ -f "$$1" ] || { echo "check-rings: no GDS in build/gds" >&2; exit 1; }; \
	$(PYTHON) -m viefold.ringcheck --require-zero --description $(DESIGN) "$$@"

signoff: views
	signoff run $(CONFIG)

test: test-setup views
	@cd /tmp && $(abspath $(PYTHON)) -c 'import viefold; print("viefold imported from", viefold.__path__[0])'
	$(PYTHON) -m pytest -q
	$(MAKE) check-netlists
	$(MAKE) check-rings
	signoff run $(CONFIG)

clean:
	rm -rf build
