# scrim-pipe

SIGNOFF  ?= signoff
CONFIG   := signoff/scrim_pipe.toml
CORNERS  := tt ss_cold ff_hot

.PHONY: test tcltest layout signoff converter ripple rtl blocks cpu-periods lock clean

# whole test: measurement code, then sign-off
test: tcltest signoff

tcltest:
	tclsh tests/all.tcl

# stage one's drawn MDAC, from its Magic script into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac1.tcl

signoff: layout
	$(SIGNOFF) run $(CONFIG)

# refresh the copy of the locked limits (CI uses the committed copy)
lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ .; fi

# converter at the typical corner, printing its SNDR
converter:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt

ripple:
	$(SIGNOFF) sim $(CONFIG) supply_ripple --corner tt

rtl:
	tclsh benches/rtl.tcl

# every block bench at one corner (CORNER=tt by default)
CORNER ?= tt
blocks:
	for bench in mdac1_settle mdac1_loop loops startup comp switch_ron bias clkgen flash; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# CPU time of a 10-period converter run at each corner
cpu-periods:
	for corner in $(CORNERS); do \
	    SCRIM_PERIODS=10 $(SIGNOFF) sim $(CONFIG) converter --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
