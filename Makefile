# ventrack build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := ea track bias pass divider
NETLISTS := $(LEAVES:%=build/%.spice)
CONFIGS := $(wildcard signoff/*.toml)

# xschem keeps its state under HOME; give it a private one so a clean HOME works
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all netlists test signoff pytest demo clean

all: netlists

netlists: $(NETLISTS)

build/%.spice: xschem/%.sch
	@mkdir -p build $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o build -N $*.spice $< > build/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not netlist $*"; cat build/$*.xschem.log; exit 1; }

# the tests: sign-off on every configuration, the measurement code, then what is open
test: all
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	python3 -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

# the regulator started up and regulating at typical
demo: all
	signoff sim signoff/ventrack.toml regulation --corner tt

clean:
	rm -rf build
