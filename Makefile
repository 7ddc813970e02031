PYTHON ?= python3
CONFIG := signoff/opaleap.toml
CORNER ?= tt
BENCH ?= response

.PHONY: run sim test unit signoff caps clean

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
