# homstack

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
BENCHES = tone sp pcomp idle

.PHONY: all install tt test unit signoff gmid clean

all: tt

install:
	$(PYTHON) -m pip install --no-cache-dir -q -e ".[test]"

# the whole amplifier at one corner, every bench
tt: install
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/homstack.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

unit: install
	$(PYTHON) -m pytest -v tests

signoff:
	$(SIGNOFF) run signoff/homstack.toml
	$(SIGNOFF) run signoff/stack.toml

test: unit signoff

gmid:
	$(PYTHON) design/gmid.py

clean:
	rm -rf build
