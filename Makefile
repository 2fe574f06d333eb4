SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/vetsel.toml
CORNER ?= tt

.PHONY: all keyread test pytest signoff cells snm-fs clean

all: keyread

# one power-up and read-out at the chosen corner, with the 256 bits and the figures
keyread: cells
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER) --samples 0
	@grep -h "^power-up row" build/signoff/vetsel.sim.macro/spec/macro/$(CORNER)/run.log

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

clean:
	rm -rf build
