SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/vetsel.toml
CORNER ?= tt

.PHONY: all keyread test pytest signoff cells snm-fs drv clean

all: keyread

# power-up and read-out at the chosen corner for two mismatch draws (two devices), with the figures
# and the first device's 256 bits
keyread: cells
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER) --samples 2
	@grep -h "^power-up row" build/signoff/vetsel.sim.macro/spec/macro/$(CORNER)_sample_1/run.log

cells: cells/array.spice

cells/array.spice: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cells
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit 1; \
	done

# least read SNM lobe over 30 samples of the critical row at fs_hot (design review R9)
snm-fs: cells
	$(SIGNOFF) sim $(CONFIG) snm --corner fs_hot --samples 30

# DRV of the critical row against its butterflies, one run at the chosen corner
drv: cells
	$(SIGNOFF) sim benches/drv.toml drv --corner $(CORNER) --samples 0

clean:
	rm -rf build
