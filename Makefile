# every Python step runs in a virtual environment of its own, since a distribution's Python may refuse pip;
# it comes first on the PATH, so the command benches that signoff starts as python3 run in it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
PACKAGES := pytest numpy klayout
export PATH := $(abspath $(VENV))/bin:$(PATH)
# the layout needs the klayout module, which the EDA tree's Python carries and the environment installs
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LEAVES := core_npn core_curv core_res core_trim
CONFIGS := $(wildcard signoff/*.toml)
GENERATED := circuits/core_npn.spice circuits/core_res.spice circuits/core_trim.spice

.PHONY: all venv generate check-generated layout extract model rules pytest signoff test main trim trim-map trim-mismatch mismatch-100 mismatch-groups crossings filter clean

all: generate

# the stamp is written last, so an install that failed half way is made again
VENV_READY := $(VENV)/installed

venv: $(VENV_READY)

$(VENV_READY):
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

generate: $(VENV_READY)
	$(PYTHON) circuits/gen_core_npn.py
	$(PYTHON) circuits/gen_core_res.py
	$(PYTHON) circuits/gen_core_trim.py

# the committed netlists must be what the scripts write
check-generated: generate
	git diff --exit-code -- $(GENERATED)

# the kit's PCell library writes a preprocessed module under a fixed name in the temporary folder and removes it,
# so two layout builds at once (two planted faults, each in its own copy) raced on that file; each copy now has its own
layout: $(VENV_READY)
	mkdir -p build/tmp
	TMPDIR=$(abspath build/tmp) $(LAYOUT_PYTHON) layout/core.py

# signoff's extraction of the npn13G2 leaves, and the same with selft=0 for the whole circuit
# (taken from the self-heating configuration, since the leaves' own configurations name the result)
extract: layout
	signoff extract signoff/selfheat.toml core_npn core_curv
	$(PYTHON) layout/selft.py core_npn core_curv

# the behavioural model, which the configurations load through spice.osdi
model: build/model/ladref.osdi

build/model/ladref.osdi: model/ladref.va
	mkdir -p build/model
	openvaf $< -o $@

# the project's own LU.b and wide-line spacing measurement on every drawn leaf
rules: layout
	$(LAYOUT_PYTHON) layout/rules.py $(foreach leaf,$(LEAVES),build/gds/$(leaf).gds)

pytest: $(VENV_READY)
	$(PYTHON) -m pytest -q tests

# every configuration whole, side by side; each report is printed whole once its run ends, and a FAIL or
# ERROR (non-zero exit) stops the test, while OPEN lists what stands in signoff/pending
CONFIG_NAMES := $(filter-out corners ladref.limits,$(basename $(notdir $(wildcard signoff/*.toml))))
# the whole circuit is the longest run, so it starts first and may take every core; the others run at a lower
# priority (nice 10) and take the cores that it leaves idle, mostly while its last benches and its faults run
SIGNOFF_CORES ?= 2
# its three planted faults run side by side on a third of the cores each, and at 9 each has the three it needs to
# run its bench at every corner at once
SIGNOFF_CORES_ladref ?= 9
# the power-down configuration runs its two transient decks at three corners, and its fault the shorter again
SIGNOFF_CORES_power_down ?= 3
# every configuration starts at once, so that the short ones do not wait for a slot and end the run
SIGNOFF_PARALLEL ?= 11
SIGNOFF_NICE ?= nice -n 10
# the longest runs start first: the whole circuit, then the self-heating start-up, the two crossing trims and
# power-down
SIGNOFF_FIRST := ladref selfheat crossing_sf_wcs_hot crossing_passives_hot power_down

signoff: extract model
	@mkdir -p build/ci
	@$(MAKE) --no-print-directory -j $(SIGNOFF_PARALLEL) $(addprefix signoff-,$(SIGNOFF_FIRST) $(filter-out $(SIGNOFF_FIRST),$(CONFIG_NAMES)))
	@echo "== signoff/pending"
	@cat signoff/pending

signoff-%:
	@status=0; \
	$(if $(filter ladref,$*),,$(SIGNOFF_NICE)) signoff run -j $(or $(SIGNOFF_CORES_$*),$(SIGNOFF_CORES)) signoff/$*.toml > build/ci/$*.log 2>&1 || status=$$?; \
	flock build/ci/print.lock sh -c 'echo "== signoff run signoff/$*.toml"; cat build/ci/$*.log'; \
	exit $$status

test: check-generated rules pytest signoff

main: extract model
	signoff sim signoff/ladref.toml main --corner tt

trim: extract model
	signoff sim signoff/ladref.toml trim --corner tt

# every code of the fitted model at each corner, outside CI: the model bench's transistor runs, then the map
trim-map: extract model
	$(VENV)/bin/pip install -q --disable-pip-version-check matplotlib
	signoff sim signoff/ladref.toml model --out build/trim-map/model
	$(PYTHON) model/trim_map.py build/trim-map/model --out build/trim-map --plot doc/trim_transfer.png

# the trim search on 30 mismatch samples at tt, outside CI; --seed 7 draws samples other than the rows' own
trim-mismatch: extract model
	signoff sim signoff/ladref.toml trim --corner tt --samples 30 --seed 7 -j 3 --out build/trim-mismatch
	$(PYTHON) -m measure.trim_mismatch build/trim-mismatch > build/trim-mismatch/summary.txt
	cat build/trim-mismatch/summary.txt

# 100 mismatch samples at tt, 86 CPU minutes on the extracted core, outside CI
mismatch-100: extract model
	signoff sim signoff/ladref.toml mismatch --samples 100 --out build/mismatch-100

# noise and start-up time with an RC filter at VREF for the datasheet, outside CI
filter: extract model
	signoff sim doc/filter.toml filter_noise filter_startup --corner tt --at cfilt=10n,100n,1u --out build/filter

# the vref sigma of each device group, with every other device's mismatch off, outside CI
mismatch-groups: extract model
	$(PYTHON) -m measure.sigma_groups --samples 30 --jobs 3 --transient --out build/mismatch-groups

# each block's benches at the crossings of the specification's ranges, outside CI
crossings: extract model
	@status=0; \
	signoff run crossings/circuit.toml || status=1; \
	signoff run crossings/leaves.toml || status=1; \
	exit $$status

clean:
	rm -rf build
