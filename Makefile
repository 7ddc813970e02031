PYTHON ?= python3
CONFIG := signoff/opaleap.toml
CORNER ?= tt
BENCH ?= response

.PHONY: run sim test unit signoff caps clean drift trim-check

# response bench at one corner, figures printed
run:
	signoff sim $(CONFIG) response --corner tt

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# capacitor table of the ladder, from the z-domain synthesis
caps:
	$(PYTHON) ip/ladder_caps.py

clean:
	rm -rf build spec

# drift transients of the stretch row, 20 samples, outside CI
drift:
	signoff sim $(CONFIG) trim -D drift=yes --out build/signoff/drift

# trim bench once with half the time step and a tenth of the tolerance
trim-check:
	signoff sim $(CONFIG) trim --samples 2 -D trim_step=5n -D trim_reltol=1e-4 --out build/signoff/trim_check
