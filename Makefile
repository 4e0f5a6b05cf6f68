# taifilt build and runs

SIGNOFF ?= signoff
CONFIG := signoff/taifilt.toml
COSIM := build/cosim/taifilt_cal_cosim.so
RTL := rtl/taifilt_cal.sv rtl/taifilt_cal_cosim.sv
MAIN := build/signoff/taifilt.sim.cutoff/spec/cutoff/tt

.PHONY: all cosim main centre flow test unit signoff blocks clean

all: main

# Build the logic for co-simulation
cosim: $(COSIM)

# vlnggen names the library after a .v source only and exits 0 on failure
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b /usr/local/share/ngspice/scripts/vlnggen $(addprefix ../../,$(RTL)) \
		> vlnggen.log 2>&1 || { tail -n 20 vlnggen.log; exit 1; }
	mv build/cosim/.so $@ || { tail -n 20 build/cosim/vlnggen.log; exit 1; }

# Calibrate and filter at typical, then plot the response
main: $(COSIM)
	$(SIGNOFF) sim $(CONFIG) cutoff --corner tt
	mkdir -p build/plots
	gnuplot -e "table='$(MAIN)/response.dat'; image='build/plots/response_tt.png'" doc/plots/response.gp
	@echo "Bode plot in build/plots/response_tt.png"

# Sweep the filter's cutoff over the code, for centring against the replica
centre:
	$(SIGNOFF) sim $(CONFIG) ac --corner tt --at trim_code=0,10,20,31
	tclsh benches/centre.tcl

# Place and route the search logic with the kit's stock flow
flow:
	tclsh flow/run.tcl

# Test the measurements and the logic
unit:
	tclsh tests/measure_test.tcl
	tclsh tests/logic/run.tcl build/logic

# Sign off every configuration
signoff: $(COSIM)
	@mkdir -p build; status=0; for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

test: unit signoff
	@echo "pending rows:"
	@cat signoff/pending

# Run the block decks of each designer at typical
blocks:
	tclsh benches/blocks/run.tcl

clean:
	rm -rf build
