# scalable-filtertune: make run (default design, benches at tt) | make test (CI gate)
PY       ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
CONFIG   ?= configs/default.yaml
OUT      ?= build/default
CORNERS  ?= tt

.PHONY: setup run test views clean

setup:
	$(PY) -m pip install -q -e '.[test]'

# check exits 1 when a row fails (the table says which; spec/unmet.yaml says why), 2 when a
# bench cannot run: only the second stops the job
run: setup
	filtertune generate $(CONFIG) --out $(OUT)
	filtertune check $(OUT) --corners $(CORNERS); test $$? -le 1

# The landing gate: every test (the default section, the two instances apart from it in C and
# bias, the TAM, TIM and VM sections, the PLL at every corner). Under CI=true (.ci/run) a
# missing tool fails and a skipped, xfailed or deselected test fails the run.
test: setup
	$(PY) -m pytest -v -rs

views: setup
	filtertune generate $(CONFIG) --out $(OUT)
	cp $(OUT)/eff1.spice $(OUT)/eff1.lef $(OUT)/eff1.va views/

clean:
	rm -rf build
