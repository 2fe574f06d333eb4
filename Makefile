SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/vetsel.toml
CORNER ?= tt
# a whole-macro run holds about 3 GB, so the parallel runs are bounded by memory as well as cores
JOBS ?= $(shell awk -v cores=$$(nproc) '/MemTotal/ { jobs = int($$2 / 3400000); if (jobs > cores) jobs = cores; if (jobs < 1) jobs = 1; print jobs }' /proc/meminfo)

.PHONY: all keyread test pytest signoff cells gds snm-fs drv drv-hold crossings clear-order clean

all: keyread

# power-up and read-out at the chosen corner for two mismatch draws (two devices), with the figures
# and the first device's 256 bits. A missed row is reported and does not fail the target; a
# simulation that failed does.
keyread: cells gds
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER) --samples 2 > build/keyread.log 2>&1; status=$$?; \
	cat build/keyread.log; \
	if grep -q "runs failed\|not measured\|SIGNOFF ERROR" build/keyread.log || ! grep -q "^row " build/keyread.log; then \
		echo "keyread: the simulation failed"; exit 1; \
	fi; \
	grep -h "^power-up row\|^read-back row" build/signoff/vetsel.sim.macro/spec/macro/$(CORNER)_sample_1/run.log \
		|| { echo "keyread: no key in the run log"; exit 1; }; \
	missed=$$(sed -n 's/^row \([^,]*\), missed.*/\1/p' build/keyread.log | tr '\n' ' '); \
	if [ -n "$$missed" ]; then echo "keyread: rows missed: $$missed"; \
	elif [ $$status -ne 0 ]; then echo "keyread: signoff sim failed"; exit 1; \
	else echo "keyread: every row met"; fi

cells: cells/array.spice

cells/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

# drawn array; Magic exits 0 after a Tcl error, so the GDS, written last, is checked instead
gds: build/gds/array.gds

build/gds/array.gds: layout/array.tcl
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/array.tcl \
		< /dev/null > build/gds/array.log 2>&1
	@test -s $@ || { tail -n 20 build/gds/array.log; exit 1; }
	@grep "DRC" build/gds/array.log

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells gds
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run -j $(JOBS) $$config || exit 1; \
	done

# least read SNM lobe over 30 samples of the critical row at fs_hot (design review R9)
snm-fs: cells gds
	$(SIGNOFF) sim $(CONFIG) snm --corner fs_hot --samples 30

# DRV of the critical row against its butterflies, one run at the chosen corner
drv: cells gds
	$(SIGNOFF) sim $(CONFIG) drv --corner $(CORNER) --samples 0

# transient DRV against the butterflies at four holds, tt and ss_cold, outside CI; the least hold that
# agrees within one step at tt is the production hold
DRV_HOLDS := 2e-5,2e-4,2e-3,2e-2
DRV_SAMPLES ?= 0
drv-hold: cells gds
	@mkdir -p build
	@$(SIGNOFF) sim $(CONFIG) drv --corner tt,ss_cold --samples $(DRV_SAMPLES) --at hold=$(DRV_HOLDS) -j 2 \
		--out build/drv_hold > build/drv_hold.log 2>&1; status=$$?; \
	printf "%-28s %10s %10s %8s\n" run hold_s err_steps rdy_early; \
	for run in build/drv_hold/spec/drv/*/; do \
		hold=$$(sed -n 's/^hold \([^ ]*\)$$/\1/p' $$run/run.log | head -n 1); \
		steps=$$(sed -n 's/^err_steps = //p' $$run/post.log 2>/dev/null); \
		early=$$(sed -n 's/^rdy_early = //p' $$run/post.log 2>/dev/null); \
		printf "%-28s %10s %10s %8s\n" $$(basename $$run) "$${hold:-none}" "$${steps:-failed}" "$${early:-failed}"; \
	done; \
	if [ $$status -ne 0 ]; then cat build/drv_hold.log; echo "drv-hold: signoff sim failed"; exit 1; fi

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
# and the macro once at typical devices, 0 C and 1.98 V (design review T12)
CROSSING_BENCHES := retention loop ret_entry periph sense snm read leakage drv
CROSSING_CORNERS := ss_cold_hv,ff_hot_lv,ff_hot_rc_high,ss_cold_rc_low
crossings: cells gds
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) --samples 0 -j 4 --out build/crossings
	$(SIGNOFF) sim benches/crossings.toml macro --corner tt_cold_hv --samples 1 --out build/crossings_macro

# an entry to power-down with PD and CLR rising together, against the datasheet's order, at tt
# outside CI: the crowbar through the header and the strong VDDA clamp, and the header gate's swing
clear-order: cells gds
	$(SIGNOFF) sim benches/cases.toml clear_order --corner tt --samples 0 --out build/clear_order

clean:
	rm -rf build
