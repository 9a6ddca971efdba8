# scrim-pipe

SIGNOFF  ?= signoff
CONFIG   := signoff/scrim_pipe.toml
CORNERS  := tt ss_cold ff_hot

.PHONY: test tcltest mutants phase-load layout signoff converter ripple reference rtl blocks crossed plots cpu-periods lock clean

# whole test: measurement code, then sign-off
test: tcltest mutants signoff

tcltest:
	tclsh tests/all.tcl

# planted measurement bugs, each applied to a copy
mutants:
	tclsh tests/mutants.tcl

# stage one's drawn MDAC, from its Magic script into build/layout
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mdac1.tcl

# every configuration in signoff/, the drawn cell first
signoff: layout
	status=0; \
	for config in signoff/mdac1.toml $(CONFIG); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# refresh the copy of the locked limits (CI uses the committed copy)
lock:
	@if [ -d ../shared/lock ]; then rsync -rl --exclude pending ../shared/lock/ .; fi

# converter at the typical corner, printing its period count and then its SNDR
RUNS := build/signoff/scrim_pipe.sim.converter/spec/converter/tt
converter:
	@$(SIGNOFF) sim $(CONFIG) converter --corner tt & pid=$$!; \
	tail --pid=$$pid -n +1 -F $(RUNS)/command.log 2>/dev/null | grep --line-buffered '^period' & \
	wait $$pid

ripple:
	$(SIGNOFF) sim $(CONFIG) supply_ripple --corner tt

# the converter through calibration, at its own tolerance and at reltol 1e-5,
# compared sample by sample and decision by decision (REFERENCE_PERIODS=12
# for a short check)
REFERENCE_PERIODS ?= 52
REFERENCE_RUNS := build/runs/reference
reference:
	SCRIM_PERIODS=$(REFERENCE_PERIODS) SCRIM_REFERENCE=0 $(SIGNOFF) sim $(CONFIG) converter --corner tt --out $(REFERENCE_RUNS)/run & run=$$!; \
	SCRIM_PERIODS=$(REFERENCE_PERIODS) SCRIM_REFERENCE=1 $(SIGNOFF) sim $(CONFIG) converter --corner tt --out $(REFERENCE_RUNS)/tight & tight=$$!; \
	wait $$run; status=$$?; wait $$tight || status=1; exit $$status
	tclsh scripts/reference.tcl $(REFERENCE_RUNS)/run/spec/converter/tt $(REFERENCE_RUNS)/tight/spec/converter/tt

rtl:
	tclsh benches/rtl.tcl

# every block bench at one corner (CORNER=tt by default)
CORNER ?= tt
BLOCK_BENCHES := mdac1_settle mdac1_loop loops startup comp comp_stage switch_ron bias clkgen flash
blocks:
	for bench in $(BLOCK_BENCHES); do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; \
	done

# each block's shortest bench at the crossed corners, -40 and 85 C (outside CI)
CROSSED_BENCHES := comp comp_stage flash clkgen bias switch_ron mdac1_loop mdac1_settle
crossed:
	$(SIGNOFF) sim benches/crossed.toml $(CROSSED_BENCHES) \
	    --corner ss_hv,ff_lv,ss_rc_low,ff_rc_high --at temp=-40,85 --samples 0 -j 4 --out build/crossed

# datasheet plots from typical runs, and the layout picture
plots: layout
	$(SIGNOFF) sim $(CONFIG) converter --corner tt --out build/runs/conv_tt
	$(SIGNOFF) sim $(CONFIG) mdac1_loop --corner tt --at temp=27 --out build/runs/loop_tt
	$(SIGNOFF) sim $(CONFIG) mdac1_settle --corner tt --at temp=27 --out build/runs/settle_tt
	tclsh scripts/plots.tcl
	$(PYTHON_EXE) doc/layout_png.py

# phase loads and timing for the comparator and flash benches, from a converter run at tt
PHASE_RUN := build/phase_load/spec/phase_charge/tt
phase-load: layout
	$(SIGNOFF) sim benches/phase_load.toml phase_charge --corner tt --out build/phase_load
	cp $(PHASE_RUN)/phase_load.inc $(PHASE_RUN)/clock_phases.inc benches/

# CPU time of a 10-period converter run at each corner
cpu-periods:
	for corner in $(CORNERS); do \
	    SCRIM_PERIODS=10 $(SIGNOFF) sim $(CONFIG) converter --corner $$corner || exit 1; \
	done

clean:
	rm -rf build
