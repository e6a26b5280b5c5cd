# The model's trim yield over mismatch, outside CI.
# The model bench runs at the three corners and in 20 mismatch samples at tt, under a
# configuration of its own so that CI leaves the samples out, and the yield script draws
# 10000 parts a corner from those runs. A corner without parameters stops the yield; a sample
# without them is listed in its report.

YIELD_RUN := build/yield
YIELD_SAMPLES := 20

.PHONY: trim-yield

trim-yield: build
	MODEL_HELD_CONDITIONS=all signoff sim signoff/yield/model_samples.toml model --samples $(YIELD_SAMPLES) -j 8 --out $(YIELD_RUN) > build/yield.log 2>&1 \
	  || echo "trim-yield: some model runs failed; the yield lists the samples without parameters (build/yield.log)"
	$(PYTHON) scripts/trim_yield.py $(YIELD_RUN)/spec/model --draws 10000 --seed 1 --out doc/trim_yield.rst \
	  --command "make trim-yield"
