# The recovery bench once more with its time step quartered, outside CI

.PHONY: recovery-reference

recovery-reference: build
	mkdir -p build/reference
	set -o pipefail; signoff sim signoff/reference/recovery.toml recovery_fine --corner ff_hot --samples 0 \
	  --out build/reference/recovery | tee build/reference/recovery.log
