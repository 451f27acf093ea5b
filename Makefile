# scalable-filtertune: make run (default design, benches at tt) | make test (CI gate)
PY       ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   ?= configs/default.yaml
OUT      ?= build/default
CORNERS  ?= tt

.PHONY: setup run check test test-instances views clean

setup:
	$(PY) -m pip install -q -e '.[test]'

run: setup
	filtertune generate $(CONFIG) --out $(OUT)
	filtertune check $(OUT) --corners $(CORNERS)

# The CI gate signs off the default instance; the two others (C and bias apart from it) and the
# TAM, TIM and VM sections run in test-instances, outside the 60-minute gate.
test: setup
	$(PY) -m pytest -v -rs -m "not instances"

test-instances: setup
	$(PY) -m pytest -v -rs -m instances

views: setup
	filtertune generate $(CONFIG) --out $(OUT)
	cp $(OUT)/eff1.spice $(OUT)/eff1.lef views/

clean:
	rm -rf build
