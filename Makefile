export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export KLAYOUT_PATH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

VENV := .venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find jonlay -name '*.py' -o -name '*.j2')

.PHONY: all test signoff clean

all: build/.built

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $(PYTHON)

build/.built: $(PYTHON) $(SOURCES)
	$(PYTHON) -m jonlay.build --out build
	touch $@

test: $(PYTHON)
	$(PYTHON) -m pytest -q

signoff: all
	signoff run signoff/gatebias.toml

clean:
	rm -rf build spec
