# essotables

PYTHON ?= python3.11
VENV := .venv
JOBS ?=

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

.PHONY: models build playback test signoff clean

models: build playback

# build/built marks a build that ran to its end; the tests read what it wrote and ran
build: $(VENV)/installed
	rm -f build/built
	$(VENV)/bin/essotables build $(if $(JOBS),-j $(JOBS))
	touch build/built

playback: build
	$(VENV)/bin/essotables playback $(if $(JOBS),-j $(JOBS))

test: $(VENV)/installed
	[ -f build/built ] || $(MAKE) build
	$(VENV)/bin/pytest

signoff: models
	signoff run signoff/esso_io_1v8.toml
	signoff run signoff/esso_io_3v3.toml
	signoff run signoff/esso_hd_sample.toml

clean:
	rm -rf build
