PYTHON ?= python3
CONFIG := signoff/sigstep.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?=
TEMP ?=
CORNERS := tt ss ff

.PHONY: all gds tables sim test pytest signoff clean help model testmode layout crossings calibration-draws draws-check sim-args model-args testmode-args picture plots sweep

all: rtl gl gds

# cdac2's drawn array, which every bench that holds cdac2 simulates extracted
gds:
	$(PYTHON) layout/cdac2.py

-include rtl/Makefile.inc
-include flow/Makefile.inc

help:
	@echo "make sim CORNER=ss VDD=1.62 TEMP=110   converter on transistors, eight DC inputs"
	@echo "make testmode CORNER=ff                test mode on transistors: delta and calibration code"
	@echo "make model CORNER=ss                   the model over 20 draws: SNDR, DNL and INL"
	@echo "make tables                            gm/ID, switch and delay tables"
	@echo "make layout                            cdac2 drawn, DRC, LVS and the extracted array simulated"
	@echo "make crossings                         block benches at the range's crossings, into doc/crossings.rst"
	@echo "make calibration-draws DRAWS=60        a longer mismatch run of the calibration bench at tt"
	@echo "make test                              what CI runs"

tables:
	$(PYTHON) tables/sweep.py

# the operating point is checked before anything is built
sim-args testmode-args:
	@mkdir -p build
	@$(PYTHON) scripts/corner_args.py --target $(@:-args=) --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' > build/$@

model-args:
	@mkdir -p build
	@$(PYTHON) scripts/corner_args.py --target model --corner '$(CORNER)' > /dev/null
	@echo "--corner $(CORNER)" > build/$@
	@case '$(DRAWS)' in ''|*[!0-9]*|0) echo "make model: DRAWS=$(DRAWS) is not a whole number above 0" >&2; exit 2;; esac

sim: sim-args all
	signoff sim $(CONFIG) converter $$(cat build/sim-args) --at overrange=0 --at inputs=8

testmode: testmode-args all
	signoff sim $(CONFIG) testmode $$(cat build/testmode-args) --out build/testmode

# The model bench simulates its blocks at the corner in each draw, so a draw takes about two minutes.
model: DRAWS = 20
model: model-args all
	signoff sim $(CONFIG) model $$(cat build/model-args) --samples $(DRAWS) -j $(JOBS) --out build/model
	$(PYTHON) model/summary.py build/model/spec/model $(CORNER)

# the residual gain error against r, with noise, from the first draw of make model
sweep:
	@test -d build/model/spec/model/$(CORNER)_sample_1 || { echo "make sweep: run make model CORNER=$(CORNER) first" >&2; exit 2; }
	$(PYTHON) model/sweep.py build/model/spec/model/$(CORNER)_sample_1 --corner $(CORNER) -o build/model/sweep_$(CORNER).txt

# outside CI: block benches at the range's crossings, and a longer mismatch run of the calibration
crossings: all
	$(PYTHON) scripts/crossings.py --jobs 4

DRAWS ?= 60
JOBS ?= 8
calibration-draws: draws-check all
	signoff sim $(CONFIG) calibration --corner tt --samples $(DRAWS) -j $(JOBS) --out build/calibration-draws

pytest:
	$(PYTHON) -m pytest -q tests

draws-check:
	@case '$(DRAWS)' in ''|*[!0-9]*|0) echo "make calibration-draws: DRAWS=$(DRAWS) is not a whole number above 0" >&2; exit 2;; esac

# every configuration runs, and the target fails if any of them does
signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: pytest signoff
	@echo "open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$' || echo "  none"

layout: gds
	signoff run signoff/cdac2.toml

# the datasheet's plots from one signoff run's output, for example RUN=build/signoff/sigstep
RUN ?= build/signoff/sigstep
LABEL ?=
plots:
	@test -n '$(LABEL)' || { echo "make plots: give LABEL, the run that the plots come from" >&2; exit 2; }
	$(PYTHON) scripts/plots.py $(RUN) --label '$(LABEL)' -o doc

# doc/cdac2_layout.png, the drawn array as KLayout shows it
picture: gds
	klayout -zz -r layout/png.py -rd gds=build/layout/cdac2.gds -rd png=doc/cdac2_layout.png

clean:
	rm -rf build
