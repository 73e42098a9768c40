# homstack

PYTHON ?= python3
SIGNOFF ?= signoff
CORNER ?= tt
# every configuration, and each one's benches as it lists them
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES_OF = $(PYTHON) -c 'import sys, tomllib; print(" ".join(bench["name"] for bench in tomllib.load(open(sys.argv[1], "rb"))["bench"]))'
JUNCTIONS = build/junctions.sp
GDS = build/gds/stack.gds
MAGIC = build/extracted/stack.spice
NETLIST = build/netlist/stack.spice

.PHONY: all install tt test unit signoff gds netlist picture gmid clean crossings mismatch vswr reference-step datasheet

all: tt

# The project itself is never installed: posts and tests import the tree they run in.
install:
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt

$(JUNCTIONS): design/junctions.py
	$(PYTHON) design/junctions.py $@

# the stack drawn, and its signed netlist: Magic's C-only extraction less its well terms
gds: $(GDS)
netlist: $(NETLIST)

$(GDS): layout/stack.py circuits/stack.sp | install
	$(PYTHON) layout/stack.py $@

$(MAGIC): $(GDS) circuits/stack.sp $(JUNCTIONS)
	$(SIGNOFF) extract signoff/stack.toml stack -D signed=

$(NETLIST): $(MAGIC) layout/extract.py circuits/wells.sp
	mkdir -p $(dir $@)
	$(PYTHON) layout/extract.py $(MAGIC) build/gds/stack.wells.json circuits/stack.sp circuits/wells.sp $@ --pdk-root $(PDK_ROOT)

# the layout picture in doc/
picture: $(GDS)
	klayout -zz -r layout/picture.py -rd gds=$(GDS) -rd png=doc/stack_layout.png

# every bench of every configuration at one corner; the first that fails stops make
tt: install $(JUNCTIONS) $(NETLIST)
	@for config in $(CONFIGS); do \
	  benches=$$($(BENCHES_OF) $$config) || exit 1; \
	  for bench in $$benches; do \
	    $(SIGNOFF) sim $$config $$bench --corner $(CORNER) --samples 0 || exit 1; \
	  done; \
	done

unit: install
	$(PYTHON) -m pytest -v tests

# every configuration; each one's verdict is printed, and a failed one fails the target
signoff: $(JUNCTIONS) $(NETLIST)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

test: unit signoff

gmid:
	$(PYTHON) design/gmid.py

# records outside CI, each written into doc/records.rst
crossings mismatch vswr: install $(JUNCTIONS) $(NETLIST)
	env PYTHONPATH=. SIGNOFF=$(SIGNOFF) $(PYTHON) records/$@.py

# a 10% step of the bias reference at tt and ss_hot, beside the loop bench's margins
reference-step: install $(JUNCTIONS) $(NETLIST)
	SIGNOFF=$(SIGNOFF) $(PYTHON) records/reference_step.py

# the datasheet's tables and plots in doc/datasheet/, from whole runs of both configurations;
# each run's printout is kept for its verdict line
datasheet: install $(JUNCTIONS) $(NETLIST)
	mkdir -p build/datasheet
	@for config in homstack stack; do \
	  $(SIGNOFF) run signoff/$$config.toml > build/datasheet/$$config.log 2>&1; status=$$?; \
	  cat build/datasheet/$$config.log; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
	env PYTHONPATH=. $(PYTHON) records/datasheet.py

clean:
	rm -rf build
