# oxide-keeper-bench: `make study` builds, checks, extracts and simulates every cell and writes
# the views and the study report; `make test` runs the whole check suite (CI runs only that).
# Both go through the flow's make rules (mk/flow.mk): every step of every cell is a file under
# build/, made once, reused while current, independent steps side by side on JOBS cores.
PY      ?= python3
VENV    ?= .venv
VPY     := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
FLOW    := $(MAKE) --no-print-directory -f mk/flow.mk KB="$(VPY) -m keeperbench"

.PHONY: install study checks test bench release clean

$(VENV)/.installed: pyproject.toml
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -e '.[test,plot]'
	touch $@

install: $(VENV)/.installed

study: install
	$(FLOW) -j$(JOBS) study

checks: install
	$(FLOW) -j$(JOBS) checks

# The flow's targets first (a failed step is reported by the tests that read its target), then
# the tests: assertions on those targets, and the damaged copies, which stay tests of their own.
test: install
	-$(FLOW) -k -j$(JOBS) checks
	$(VPY) -m pytest -n $(JOBS) --dist loadfile -q $(PYTEST_ARGS)

# The release bundle (views and reports, version from pyproject.toml); refused, with one line
# naming the rows, while reports/unmet.toml lists a figure not yet met.
release: install
	$(VPY) -m keeperbench.release

bench: install
	$(VPY) -m keeperbench.bench --jobs $(JOBS)

clean:
	rm -rf build
