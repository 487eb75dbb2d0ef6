# Varsub

CONFIG := signoff/varsub.toml
BENCHES := op temp_sweep line psrr supply startup_fast startup_slow startup_dc supply_step loop enable aggressor op_materials
RUN ?= the last local run
PLOT_DATA := build/signoff/varsub.sim.plots/spec/plots/tt

.PHONY: all benches plots check test signoff results

all: benches plots

benches:
	@for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

plots:
	signoff sim $(CONFIG) plots --corner tt
	python3 -m varsub.plots $(PLOT_DATA) doc

check: test signoff

results:
	python3 -m varsub.results build/signoff/varsub README.md --run "$(RUN)"

test:
	python3 -m pytest -v tests

signoff:
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run $$config || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status
