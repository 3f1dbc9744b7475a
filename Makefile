CONFIG := signoff/mahlok.toml
BENCHES := pulse dc ac loopbreak stb wakeup noise supply operating range ambient acquire trim
PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
PDK_ROOT ?= /opt/pdk

.PHONY: all test pytest gds lef rules plot-layout plots model-records span-record characteristics crossings range-switch ambient-overrange signoff clean $(BENCHES:%=tt-%)

# WHOLE FRONT END AT TT
all: gds
	@$(MAKE) --no-print-directory $(BENCHES:%=tt-%)
	@for bench in $(BENCHES); do head -n 1 build/tt/$$bench.log; done

$(BENCHES:%=tt-%): tt-%:
	@mkdir -p build/tt
	signoff sim $(CONFIG) $* --corner tt --samples 0 --out build/tt/$* -j 1 > build/tt/$*.log 2>&1 || { cat build/tt/$*.log; exit 1; }

# DRAWN CELLS AND THEIR ABSTRACTS
CELLS := mahlok_core mahlok_bias mahlok_trimdac

gds:
	@mkdir -p build/gds
	@for cell in $(CELLS); do echo "$(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds"; \
	  $(PYTHON_EXE) layout/$$cell.py build/gds/$$cell.gds || exit 1; done

# Magic's LEF abstract of each cell added to the core; magic exits 0 on a script error, so the file is judged.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LEF_CELLS := mahlok_bias mahlok_trimdac

lef: gds
	@mkdir -p build/lef
	@for cell in $(LEF_CELLS); do rm -f build/lef/$$cell.lef; \
	  CELL=$$cell GDS=build/gds/$$cell.gds LEF=build/lef/$$cell.lef \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/$$cell.log 2>&1; \
	  grep -q "^END $$cell" build/lef/$$cell.lef 2>/dev/null || { cat build/lef/$$cell.log; echo "no LEF for $$cell"; exit 1; }; \
	  echo "build/lef/$$cell.lef"; done

rules: gds
	$(PYTHON) -m layout.rules $(CELLS:%=build/gds/%.gds)

plot-layout: gds
	@for cell in $(CELLS); do $(PYTHON_EXE) layout/plot_cell.py build/gds/$$cell.gds doc/$$cell.png || exit 1; done

# DATASHEET PLOTS, OUTSIDE CI
plots: gds plot-layout
	$(PYTHON) doc/plots.py

# MODEL RECORDS, OUTSIDE CI
# A failed sample does not stop the target: the records list it.
RECORD_MODEL := signoff sim $(CONFIG) model --corner tt --samples 40
RECORD_HOT := signoff sim $(CONFIG) model --corner tt --at temp=125 --samples 0
RECORD_TRIM := signoff sim $(CONFIG) trim --corner tt --samples 40

model-records: gds
	@rm -rf build/records && mkdir -p build/records
	-$(RECORD_MODEL) --out build/records/model -j 4 > build/records/model.log 2>&1
	-$(RECORD_HOT) --out build/records/hot -j 1 > build/records/hot.log 2>&1
	-$(RECORD_TRIM) --out build/records/trim -j 4 > build/records/trim.log 2>&1
	$(PYTHON) -m mahlok.records --model build/records/model/spec/model --hot build/records/hot/spec/model \
	  --trim build/records/trim/spec/trim --model-command "$(RECORD_MODEL)" --hot-command "$(RECORD_HOT)" \
	  --trim-command "$(RECORD_TRIM)" --out doc

# TRIM SPAN AT ITS THINNEST POINT, OUTSIDE CI
# Slow MOS at 125 C and 1.08 V with fast resistors, a corner of signoff/records/span.toml alone.
RECORD_SPAN := signoff sim signoff/records/span.toml trim --corner slow_hot_bcs --samples 40

span-record: gds
	@mkdir -p build/records
	$(RECORD_SPAN) --out build/records/span -j 4 > build/records/span.log 2>&1 || { cat build/records/span.log; exit 1; }
	@grep "mismatch:" build/records/span.log

# CHARACTERISTICS TABLE OF THE DATASHEET, FROM THE LAST make signoff
characteristics:
	$(PYTHON) doc/characteristics.py build/signoff doc/datasheet.rst

# RANGE CROSSINGS, OUTSIDE CI
crossings:
	@mkdir -p build/crossings
	$(PYTHON) -m crossings.run --out build/crossings --report doc/crossings.rst

# RANGE SWITCHES ALONE, OUTSIDE CI
range-switch:
	@mkdir -p build/rangeswitch
	@for corner in tt slow_cold; do \
	  signoff sim $(CONFIG) rangeswitch --corner $$corner --samples 0 --out build/rangeswitch/$$corner -j 1 \
	    > build/rangeswitch/$$corner.log 2>&1 || { cat build/rangeswitch/$$corner.log; exit 1; }; \
	  head -n 1 build/rangeswitch/$$corner.log; done

# AMBIENT FALLING BACK FROM BEYOND THE SERVO'S MAXIMUM, OUTSIDE CI
ambient-overrange: gds
	@mkdir -p build/overrange
	@for corner in tt slow_cold slow_hot fast_hot; do \
	  signoff sim $(CONFIG) overrange --corner $$corner --samples 0 --out build/overrange/$$corner -j 1 \
	    > build/overrange/$$corner.log 2>&1 || { cat build/overrange/$$corner.log; exit 1; }; \
	  head -n 1 build/overrange/$$corner.log; done

# TESTS AND SIGN-OFF
test: pytest rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: gds lef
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
