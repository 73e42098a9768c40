# homstack

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
BENCHES = tone sp pcomp idle
JUNCTIONS = build/junctions.sp

.PHONY: all install tt test unit signoff gmid clean crossings mismatch vswr

all: tt

# The project itself is never installed: posts and tests import the tree they run in.
install:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

$(JUNCTIONS): design/junctions.py
	$(PYTHON) design/junctions.py $@

# the whole amplifier at one corner, every bench
tt: install $(JUNCTIONS)
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/homstack.toml $$bench --corner $(CORNER) --samples 0 || exit 1; \
	done

unit: install
	$(PYTHON) -m pytest -v tests

signoff: $(JUNCTIONS)
	$(SIGNOFF) run signoff/homstack.toml
	$(SIGNOFF) run signoff/stack.toml

test: unit signoff

gmid:
	$(PYTHON) design/gmid.py

# records outside CI, each written into doc/records.rst
crossings mismatch vswr: install $(JUNCTIONS)
	SIGNOFF=$(SIGNOFF) $(PYTHON) records/$@.py

clean:
	rm -rf build
