# leakmux build and test

PYTHON ?= python3
VENV ?= build/venv
CONFIG := signoff/leakmux.toml

export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: venv library views extract test saff-bench clean

venv: $(VENV)/.installed

# Reinstall when the package metadata changes. The install is editable, so
# source edits need no reinstall.
$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -e .
	touch $@

# Run the tree's own source, so that a copy of the project (as signoff makes for
# each fault) builds with its own generator and not the one the venv points at.
library: venv
	PYTHONPATH=src $(VENV)/bin/python -m leakmux.cli build

# Copy the LEF just built over the committed views, after a layout change.
views: library
	cp build/lef/*.lef lef/

extract: library
	signoff extract $(CONFIG)

# Run both checks whatever the first gives, print the open items, then fail
# if either failed. pytest exit 5 (no tests collected) counts as a failure.
# They judge what `make library` built last, which takes minutes, so it is not
# rebuilt here; a missing build fails the sign-off.
test: venv
	@status=0; \
	$(VENV)/bin/pytest || { code=$$?; echo "pytest failed (exit $$code)"; status=1; }; \
	signoff run $(CONFIG) || { code=$$?; echo "signoff run failed (exit $$code)"; status=1; }; \
	echo; echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending is missing"; status=1; fi; \
	exit $$status

# Schematic bench of lm_saff_1 at ss and tt: clock-to-Q, setup, hold, drive and standby
# current, with at most four ngspice processes at a time.
saff-bench:
	$(PYTHON) benches/saff/saff_bench.py

clean:
	rm -rf build .pytest_cache src/*.egg-info
