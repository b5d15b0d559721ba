# Tests of the correlation measurement, included from the project Makefile

PYTHON_EXE ?= python3

# .ci/run puts pytest here when the interpreter has none of its own.
MEAS_PYDEPS := $(abspath build/pydeps)
MEAS_PYTHON := PYTHONPATH=$(CURDIR):$(MEAS_PYDEPS)$${PYTHONPATH:+:$$PYTHONPATH} $(PYTHON_EXE)

.PHONY: meas_test

meas_test:
	@$(MEAS_PYTHON) -c 'import pytest' 2>/dev/null || { \
	  echo "meas_test: pytest is missing for $(PYTHON_EXE); .ci/run installs it into build/pydeps" >&2; exit 1; }
	$(MEAS_PYTHON) -m pytest -q -p no:cacheprovider meas/tests
