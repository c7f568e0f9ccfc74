# onpole: characterise, write Liberty, test

CORNER ?= tt_025C_1v80
WORKERS ?=
VENV := .venv
PYTHON := $(VENV)/bin/python
ONPOLE := $(VENV)/bin/onpole
LIB := build/lib/$(CORNER)/onpole_sky130_fd_sc_hd__$(CORNER).lib

# Keep NumPy to one thread a process, since the ngspice workers already fill the cores
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: lib study stages budget test

# Main job: CSM models and Liberty of the first cells at one corner
lib: $(VENV)/.installed
	$(ONPOLE) characterise --corner $(CORNER) $(if $(WORKERS),--workers $(WORKERS))
	$(ONPOLE) liberty --corner $(CORNER) $(if $(WORKERS),--workers $(WORKERS))

# Wire study and gate on the validation nets against ngspice
study: $(VENV)/.installed
	$(ONPOLE) study wire --gate $(if $(WORKERS),--workers $(WORKERS))

# Stage calculation against ngspice on the CI sample of the development stages
stages: $(VENV)/.installed
	$(ONPOLE) stage --cases tests/cases/stages/development.json --sample --truth $(if $(WORKERS),--workers $(WORKERS))

# Error budget of the CI sample of the development stages
budget: $(VENV)/.installed
	$(ONPOLE) study budget --sample $(if $(WORKERS),--workers $(WORKERS))

# Tests: pytest, the wire gate, then signoff whole; pytest's exit 5 (nothing collected) fails too
test: lib
	$(PYTHON) -m pytest tests; status=$$?; \
	if [ $$status -ne 0 ]; then echo "pytest failed with exit status $$status"; exit 1; fi
	$(MAKE) study
	$(MAKE) stages
	$(MAKE) budget
	signoff run signoff/onpole.toml

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@
