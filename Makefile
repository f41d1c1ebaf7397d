SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON  := build/venv/bin/python
CONFIG  := signoff/banlag.toml
CORNER  ?= tt
CODE    ?= 0x5A
NGSPICE := ngspice
VLNGGEN := $(firstword $(wildcard /usr/local/share/ngspice/scripts/vlnggen /usr/share/ngspice/scripts/vlnggen))

RTL     := rtl/banlag_ctrl.sv rtl/banlag_ctrl_cosim.sv
COSIM   := build/cosim/banlag_ctrl.so

.PHONY: all venv ctrl lint test rtl-test detector typ cal corners check signoff pending core model logic datasheet clean

all: ctrl

# PYTHON ENVIRONMENT

$(PYTHON):
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -r requirements.txt

venv: $(PYTHON)

# CONTROLLER FOR D_COSIM

$(COSIM): $(RTL)
	@test -n "$(VLNGGEN)" || { echo "ngspice's vlnggen script is missing"; exit 1; }
	rm -rf build/cosim && mkdir -p build/cosim
	cp $(RTL) build/cosim/
	cd build/cosim && $(NGSPICE) -- $(VLNGGEN) --top-module banlag_ctrl_cosim -Wno-fatal \
	    banlag_ctrl.sv banlag_ctrl_cosim.sv > vlnggen.log 2>&1 || { tail -30 vlnggen.log; exit 1; }
	grep -qx 'VL_DATA(,din,23,0)' build/cosim/_obj_dir/inputs.h
	printf 'VL_DATA(,dout_a,16,0)\nVL_DATA(,dout_b,16,0)\n' | cmp -s - <(grep VL_DATA build/cosim/_obj_dir/outputs.h) \
	    || { echo "vlnggen found another port order than spice/banlag_top.spice assumes"; exit 1; }
	mv build/cosim/.so $(COSIM)

ctrl: $(COSIM)

lint:
	verilator --lint-only -Wall rtl/banlag_ctrl.sv
	yosys -q -p "read_slang rtl/banlag_ctrl.sv; synth -top banlag_ctrl; stat" > build/ctrl_synth.log

# TESTS

test: $(PYTHON)
	$(PYTHON) -m pytest -q tests

rtl-test:
	mkdir -p build/rtl
	iverilog -g2012 -o build/rtl/tb_ctrl rtl/banlag_ctrl.sv tests/rtl/banlag_ctrl_tb.sv
	vvp -n build/rtl/tb_ctrl | tee build/rtl/tb_ctrl.log
	grep -Eq '^[0-9]+ passed, 0 failed$$' build/rtl/tb_ctrl.log

# The detector's balance point is a recorded measurement for the design review
# and gates nothing.
detector:
	@for corner in tt ss_cold; do \
	    out=$$(signoff sim $(CONFIG) detector --corner $$corner) \
	        || { echo "detector deck failed at $$corner"; exit 1; }; \
	    line=$$(grep -o 'balance_ps=[-+0-9.e]*' <<< "$$out") \
	        || { echo "detector deck printed no balance point at $$corner"; exit 1; }; \
	    cpu=$$(grep -o 'cpu_s=[0-9.]*' <<< "$$out") || cpu="cpu_s not printed"; \
	    echo "detector balance point at $$corner (recorded, gates nothing): $$line, $$cpu"; \
	done

# MAIN JOBS

cal: ctrl $(PYTHON)
	mkdir -p build/trim
	@status=0; \
	BANLAG_TRIM_OUT=$(CURDIR)/build/trim/$(CORNER).txt signoff sim $(CONFIG) timing --corner $(CORNER) --samples 0 \
	    || status=$$?; \
	grep -E '^(trim_code|cal_fail|fine_step_uncal_ps|fine_step_ps) =' build/signoff/banlag.sim.timing/spec/timing/$(CORNER)/command.log; \
	exit $$status

typ: ctrl $(PYTHON)
	@test -f build/trim/tt.txt || $(MAKE) cal CORNER=tt
	BANLAG_ALL_CODES=1 BANLAG_TRIM_FILE=$(CURDIR)/build/trim/tt.txt BANLAG_FINE=$$(( $(CODE) & 31 )) \
	    BANLAG_MARK=$$(( ($(CODE) >> 5) & 31 )) signoff sim $(CONFIG) whole --corner tt
	@sed -n '/^  K /,/^cpu_s/p' build/signoff/banlag.sim.whole/spec/whole/tt/command.log

# Coarse codes 0 to 26 at the corners that CI runs on a few codes; the logs
# are the record.
corners: ctrl $(PYTHON)
	mkdir -p build/corners
	@for corner in tt ss_hot ss_cold ff_cold; do \
	    BANLAG_ALL_CODES=1 signoff sim $(CONFIG) whole --corner $$corner --out build/corners/$$corner 2>&1 \
	        | tee build/corners/whole.$$corner.log; \
	done

# SIGN-OFF

signoff: ctrl $(PYTHON)
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

check: ctrl lint $(PYTHON)
	$(MAKE) signoff
	$(MAKE) pending
	$(MAKE) detector
	$(MAKE) rtl-test
	$(MAKE) test

# NOT BUILT YET

core model logic datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 1

clean:
	rm -rf build
