CONFIG := signoff/mahlok.toml
BENCHES := pulse dc ac loopbreak stb wakeup noise supply operating trim
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all test pytest gds rules plot-layout crossings signoff clean $(BENCHES:%=tt-%)

# WHOLE FRONT END AT TT
all: gds
	@$(MAKE) --no-print-directory $(BENCHES:%=tt-%)
	@for bench in $(BENCHES); do head -n 1 build/tt/$$bench.log; done

$(BENCHES:%=tt-%): tt-%:
	@mkdir -p build/tt
	signoff sim $(CONFIG) $* --corner tt --out build/tt/$* -j 1 > build/tt/$*.log 2>&1 || { cat build/tt/$*.log; exit 1; }

# DRAWN CORE
gds:
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/mahlok_core.py build/gds/mahlok_core.gds

rules: gds
	$(PYTHON) -m layout.rules build/gds/mahlok_core.gds

plot-layout: gds
	$(PYTHON_EXE) layout/plot_core.py build/gds/mahlok_core.gds doc/mahlok_core.png

# RANGE CROSSINGS, OUTSIDE CI
crossings:
	@mkdir -p build/crossings
	$(PYTHON) -m crossings.run --out build/crossings --report doc/crossings.rst

# TESTS AND SIGN-OFF
test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds
	@mkdir -p build
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff_$$name.log 2>&1; status=$$?; \
	  cat build/signoff_$$name.log; \
	  verdict=$$(tail -n 1 build/signoff_$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || exit 1 ;; \
	    *) echo "$$config: $$verdict"; exit 1 ;; \
	  esac; \
	done

clean:
	rm -rf build spec
