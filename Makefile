PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)

CELLS := unit_cell guard_ring guard_ring_ptap matched_pair matched_pair_nmos matched_pair_wide mirror_array unit_array
PYTHON_EXE ?= /opt/eda/bin/python3

# mirror arrays and guard rings that each cell must hold
RINGS_unit_cell := 0 0
RINGS_guard_ring := 0 1
RINGS_guard_ring_ptap := 0 1
RINGS_matched_pair := 0 0
RINGS_matched_pair_nmos := 0 0
RINGS_matched_pair_wide := 0 0
RINGS_mirror_array := 1 1
RINGS_unit_array := 1 1
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all gds netlists lvs-taps check-rings offsets sizing attempts tables cost finger-width test signoff clean
.DELETE_ON_ERROR:

all: gds netlists

gds: $(GDS)
netlists: $(NETLISTS)

build/gds/%.gds: layout/%.tcl lib/*.tcl sizing/sizes.tcl
	@mkdir -p build/gds build/mag
	@rm -f $@
	$(MAGIC) layout/$*.tcl < /dev/null > build/gds/$*.log 2>&1 || { tail -20 build/gds/$*.log; exit 1; }
	@test -s $@

build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/*.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1 || { cat build/netlist/$*.log; exit 1; }
	@test -s $@

TAPS := guard_ring guard_ring_ptap

lvs-taps: $(TAPS:%=build/gds/%.gds) $(TAPS:%=build/netlist/%.spice)
	tclsh check/tap_lvs.tcl $(TAPS)

check-rings: $(GDS)
	@status=0; \
	$(foreach cell,$(CELLS),$(PYTHON_EXE) check/rings.py --arrays $(word 1,$(RINGS_$(cell))) \
	    --rings $(word 2,$(RINGS_$(cell))) build/gds/$(cell).gds || status=1; ) \
	exit $$status

sizing:
	tclsh sizing/bank.tcl

attempts:
	tclsh sizing/bank.tcl -attempts

tables:
	tclsh sizing/tables.tcl

build/extracted/unit_cell.spice: build/gds/unit_cell.gds build/netlist/unit_cell.spice
	signoff extract signoff/bank.toml unit_cell

cost: build/extracted/unit_cell.spice
	tclsh sizing/cost.tcl $<

# the unit offsets need an extracted array; CI passes the netlist that signoff run leaves
OFFSETS_NETLIST ?= build/extracted/unit_array.spice

build/extracted/unit_array.spice: build/gds/unit_array.gds build/netlist/unit_array.spice
	signoff extract signoff/bank.toml unit_array

offsets: $(OFFSETS_NETLIST)
	tclsh bench/unit_offsets.tcl -work build/offsets $(OFFSETS_NETLIST)

finger-width:
	@mkdir -p build/finger_width
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit build/finger_width/
	cd build/finger_width && OMP_NUM_THREADS=1 ngspice -b ../../sizing/finger_width.sp > run.log 2>&1
	grep "^finger " build/finger_width/run.log

test: all lvs-taps check-rings
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/bank.toml

clean:
	rm -rf build
