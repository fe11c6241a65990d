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

build: $(VENV)/installed
	$(VENV)/bin/essotables build $(if $(JOBS),-j $(JOBS))

playback: build
	$(VENV)/bin/essotables playback $(if $(JOBS),-j $(JOBS))

test: $(VENV)/installed
	$(VENV)/bin/pytest

signoff: models
	signoff run signoff/esso_io_1v8.toml
	signoff run signoff/esso_io_3v3.toml
	signoff run signoff/esso_hd_sample.toml

clean:
	rm -rf build
