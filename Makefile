# llasize build entry points

VENV := .venv
STAMP := $(VENV)/.installed

# Use the project's environment once it exists. The shell test runs when a
# recipe is expanded, so a recipe after setup already sees the new .venv.
PY = $(shell test -x $(VENV)/bin/python && echo $(VENV)/bin/python || echo python3)

# Sign off one config when KIT or BLOCK is given, else every config
ifneq ($(filter command line,$(origin KIT) $(origin BLOCK)),)
SIGNOFF_CONFIGS = signoff/$(BLOCK)_$(KIT).toml
else
SIGNOFF_CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
endif

KIT ?= sky130
BLOCK ?= dtc

.DEFAULT_GOAL := all

.PHONY: setup test lock views layout picture all signoff check check-characterise characterise mc-full clean

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --upgrade pip
	$(VENV)/bin/python -m pip install -e '.[test]'
	touch $(STAMP)

$(STAMP): pyproject.toml
	$(MAKE) setup

# Fail on an empty collection too, because pytest exits 5 when it finds no tests
test: $(STAMP)
	@status=0; $(VENV)/bin/python -m pytest -v tests/ || status=$$?; \
	if [ $$status -eq 5 ]; then echo "make test: pytest collected no tests" >&2; exit 1; fi; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

views:
	$(PY) -m llasize comparator --kit $(KIT) --render designs/$(BLOCK)_$(KIT)/sizing.toml --out build/designs/$(BLOCK)_$(KIT)

layout:
	$(PY) -m llasize.layout --kit $(KIT) --block $(BLOCK)

# Picture of the built layout beside the datasheet
picture:
	$(PY) -m llasize.layout.picture --kit $(KIT) --gds build/$(BLOCK)_$(KIT)/$(BLOCK).gds --out doc/$(BLOCK)_$(KIT)_layout.png --width 420

all: views layout

signoff: $(STAMP)
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "make signoff: no sign-off config under signoff/" >&2; exit 1; }
	@for config in $(SIGNOFF_CONFIGS); do \
	  test -f $$config || { echo "make signoff: $$config does not exist" >&2; exit 1; }; \
	done
	$(MAKE) all
	@failed=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || failed=1; \
	done; exit $$failed

# Characterise the devices of KIT into data/KIT/
characterise: $(STAMP)
	$(PY) -m llasize characterise --kit $(KIT)

# Rerun one gm/ID corner and one mismatch geometry of each kit and compare them with the committed tables
check-characterise: $(STAMP)
	$(PY) -m llasize characterise --kit sky130 --check --jobs 1
	$(PY) -m llasize characterise --kit sg13g2 --check --jobs 1

# Own checks, on what signoff run wrote; run them after make signoff
WIRED_NETS = dip,din,lp,ln,tail,clkb,ltop,xp,xn,outp,outn,inp,inn
check: $(STAMP)
	@echo "== wiring report of dtc_sky130 (extracted netlist of the last signoff run)"
	$(PY) -m llasize.layout.wiring --design dtc_sky130 --require $(WIRED_NETS) --max-imbalance 0.1 --max-coupling-imbalance 0.01 \
	  --max-resistance-imbalance 0.25
	@echo "make check: own checks not built yet"
	@echo "  check-layout       pending row llasize:layout-check"
	@echo "  check-ihp-rules    pending row llasize:ihp-rules"
	@echo "  check-predictions  pending row llasize:predictions-check"

# Run the offset rows with 300 mismatch samples, outside CI; the ladder Monte Carlo is not built yet
mc-full: $(STAMP)
	$(MAKE) all
	signoff sim signoff/dtc_sky130.toml offset --samples 300

clean:
	rm -rf build *.egg-info
	find llasize tests -name __pycache__ -type d -prune -exec rm -rf {} +
