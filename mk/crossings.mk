# One-off runs of the short benches at the crossings, outside CI.
# 'make -j4 crossings' runs the four crossings side by side, one core each.

CROSSINGS := ss_cold_high ff_hot_low ss_passive_bcs ff_passive_wcs
CROSSING_BENCHES := ac psrr noise stab leak startup trim

.PHONY: crossings $(addprefix crossing-,$(CROSSINGS))

crossings: $(addprefix crossing-,$(CROSSINGS))

$(addprefix crossing-,$(CROSSINGS)): crossing-%: build
	mkdir -p build/crossings
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 \
	  -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1 \
	  || echo "crossings: a bench at $* failed; see build/crossings/$*.log"
