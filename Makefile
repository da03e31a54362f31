PYTHON_VERSION ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

LOGIC := build/logic/apatrim_cosim.vvp
RTL := rtl/apatrim_logic.sv rtl/apatrim_cosim.sv
CONFIG := signoff/apatrim.toml

.PHONY: all venv logic tables convert test signoff pending clean

all: venv logic

$(VENV)/done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/done

logic: $(LOGIC)

$(LOGIC): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

tables: venv
	$(PYTHON) sizing/tables.py

convert: all
	signoff sim $(CONFIG) convert --corner tt

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
