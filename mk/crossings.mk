# One-off runs of the short benches at the crossings, outside CI

CROSSINGS := ss_cold_high ff_hot_low ss_passive_bcs ff_passive_wcs
CROSSING_BENCHES := ac psrr noise stab leak startup trim

.PHONY: crossings

crossings: build
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "crossings: $$bench at $$corner"; \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 \
	      > build/crossings/$$bench.$$corner.log 2>&1 || echo "crossings: $$bench at $$corner failed"; \
	  done; \
	done
