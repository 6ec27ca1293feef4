PYTHON ?= python3
DESIGN := designs/uwb_emitter/cells.py
CONFIG := signoff/uwb_emitter.toml
CELLS := $(shell sed -n 's/^cells = \[\(.*\)\]/\1/p' $(CONFIG) | tr -d '",')

.PHONY: all setup test-setup views netlists check-netlists signoff test clean

all: views signoff

setup: build/.setup
build/.setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable .
	mkdir -p build && touch $@

test-setup: build/.test-setup
build/.test-setup: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p build && touch $@ build/.setup

views: setup
	$(PYTHON) -m viefold.build $(DESIGN) --out build

check-netlists: views
	@for cell in $(CELLS); do \
	  $(PYTHON) -m viefold.netcompare build/netlist/$$cell.spice ref/$$cell.spice $$cell || exit 1; \
	done

signoff: views
	signoff run $(CONFIG)

test: test-setup views
	$(PYTHON) -m pytest -q
	$(MAKE) check-netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
