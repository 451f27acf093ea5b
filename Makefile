# scalable-filtertune: make run (default design, benches at tt) | make test (CI gate)
PY       ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   ?= configs/default.yaml
OUT      ?= build/default
CORNERS  ?= tt

.PHONY: setup run check test views clean

setup:
	$(PY) -m pip install -q -e '.[test]'

run: setup
	filtertune generate $(CONFIG) --out $(OUT)
	filtertune check $(OUT) --corners $(CORNERS)

test: setup
	$(PY) -m pytest -v -rs

views: setup
	filtertune generate $(CONFIG) --out $(OUT)
	cp $(OUT)/eff1.spice $(OUT)/eff1.lef views/

clean:
	rm -rf build
