# homstack

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
# every configuration, and each one's benches as it lists them
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES_OF = $(PYTHON) -c 'import sys, tomllib; print(" ".join(bench["name"] for bench in tomllib.load(open(sys.argv[1], "rb"))["bench"]))'
JUNCTIONS = build/junctions.sp
# the drawn blocks, each with layout/BLOCK.py, its configuration signoff/BLOCK.toml and its
# schematic-only leaf of well junctions
DRAWN = stack compensator driver bias
WELLS_stack = circuits/wells.sp
WELLS_compensator = circuits/compensator_wells.sp
WELLS_driver = circuits/driver_wells.sp
WELLS_bias = circuits/bias_wells.sp
# extract.py's options a block: the stack's p-well check against out; bypass MIMs keep
# Magic's plate terms
EXTRACT_stack = --reference out
EXTRACT_compensator = --keep-plates xctap
EXTRACT_driver = --keep-plates xcvcas
EXTRACT_bias = --keep-plates xcvbs xcvbd xcv4 xcg4 xcv3 xcg3 xcv2 xcg2
NETLISTS = $(DRAWN:%=build/netlist/%.spice)
# signoff extract runs on Magic's own extraction: every signed netlist key set empty
UNSIGNED = $(DRAWN:%=-D %_signed=)

.PHONY: all install tt test unit signoff gds netlist picture gmid clean crossings mismatch vswr reference-step datasheet

all: tt

# The project itself is never installed: posts and tests import the tree they run in.
install:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

$(JUNCTIONS): design/junctions.py
	$(PYTHON) design/junctions.py $@

# each drawn block, and its signed netlist: Magic's C-only extraction less its well terms,
# fingers folded
gds: $(DRAWN:%=build/gds/%.gds)
netlist: $(NETLISTS)

.SECONDEXPANSION:
# the extractions are kept for the tables in doc/extraction.rst
.SECONDARY:
build/gds/%.gds: layout/%.py $$(wildcard layout/draw.py) circuits/%.sp $$(WELLS_$$*) | install
	$(PYTHON) layout/$*.py $@

build/extracted/%.spice: build/gds/%.gds circuits/%.sp $(JUNCTIONS)
	$(SIGNOFF) extract signoff/$*.toml $* $(UNSIGNED)

build/netlist/%.spice: build/extracted/%.spice layout/extract.py $$(WELLS_$$*)
	mkdir -p $(dir $@)
	$(PYTHON) layout/extract.py $< build/gds/$*.wells.json circuits/$*.sp $(WELLS_$*) $@ --pdk-root $(PDK_ROOT) $(EXTRACT_$*)

# the layout picture in doc/
picture: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/gds/%.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=$@

# every bench of every configuration at one corner; the first that fails stops make
tt: install $(JUNCTIONS) $(NETLISTS)
	@for config in $(CONFIGS); do \
	  benches=$$($(BENCHES_OF) $$config) || exit 1; \
	  for bench in $$benches; do \
	    $(SIGNOFF) sim $$config $$bench --corner $(CORNER) --samples 0 || exit 1; \
	  done; \
	done

unit: install
	$(PYTHON) -m pytest -v tests

# every configuration; each one's verdict is printed, and a failed one fails the target
signoff: $(JUNCTIONS) $(NETLISTS)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

gmid:
	$(PYTHON) design/gmid.py

# records outside CI, each written into doc/records.rst
crossings mismatch vswr: install $(JUNCTIONS) $(NETLISTS)
	env PYTHONPATH=. SIGNOFF=$(SIGNOFF) $(PYTHON) records/$@.py

# a 10% step of the bias reference at tt and ss_hot, beside the loop bench's margins
reference-step: install $(JUNCTIONS) $(NETLISTS)
	SIGNOFF=$(SIGNOFF) $(PYTHON) records/reference_step.py

# the datasheet's tables and plots in doc/datasheet/, from whole runs of every configuration;
# each run's printout is kept for its verdict line
datasheet: install $(JUNCTIONS) $(NETLISTS)
	mkdir -p build/datasheet
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/datasheet/$$name.log 2>&1; status=$$?; \
	  cat build/datasheet/$$name.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	env PYTHONPATH=. $(PYTHON) records/datasheet.py

clean:
	rm -rf build
