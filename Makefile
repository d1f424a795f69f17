PYTHON ?= python3
CONFIG := signoff/sigstep.toml
CORNER ?= tt
VDD ?=
TEMP ?=
CORNERS := tt ss ff

.PHONY: all tables sim test pytest signoff clean help model testmode layout

all: rtl gl

-include rtl/Makefile.inc

help:
	@echo "make sim CORNER=ss VDD=1.62 TEMP=110   converter on transistors, eight DC inputs"
	@echo "make tables                            gm/ID, switch and delay tables"
	@echo "make test                              what CI runs"

tables:
	$(PYTHON) tables/sweep.py

sim: rtl
	@mkdir -p build
	@$(PYTHON) scripts/corner_args.py --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' > build/sim_args
	signoff sim $(CONFIG) converter $$(cat build/sim_args) --at inputs=8

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

test: pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "  none"

model testmode layout:
	@echo "make $@: not built yet; signoff/pending lists it" >&2; exit 1

clean:
	rm -rf build
