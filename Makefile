# ----------------------------------------------------------------------------
# Makefile  benches, sign-off and review runs
# ----------------------------------------------------------------------------

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac thd60 thd15 cm mismatch power function cmloop startup pseudo sampler model

.PHONY: sim check layout layout-png datasheet temperature review mismatch300 crossings clean

# ----------------------------------------------------------------------------
# Benches at typical
# ----------------------------------------------------------------------------

sim: layout
	@status=0; \
	for bench in $(BENCHES); do \
	  samples=; [ $$bench = mismatch ] && samples="--samples 0"; \
	  signoff sim signoff/lowpass.toml $$bench --corner tt $$samples || status=1; \
	done; \
	[ $$status = 0 ] && python3 -m model.plots response build/plots/response_tt.png \
	  build/signoff/lowpass.sim.model/spec/model/tt; \
	exit $$status

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

layout:
	$${PYTHON_EXE:-python3} layout/ota.py

# Kept out of CI: doc/ota_layout.png is committed.
layout-png: layout
	$${PYTHON_EXE:-python3} layout/render.py

# ----------------------------------------------------------------------------
# Datasheet figures and curves
# ----------------------------------------------------------------------------

DATASHEET_SOURCES := circuits layout benches model signoff crossings review
POWER_RUN         := build/signoff/lowpass.power

# The commit file is written before the runs, so that the generator can
# refuse source changes that were not committed and any run older than the
# file. The spec run ends PARTIAL, or FAIL where a row fails that is not
# pending, so its status is ignored, but a run that left no values stops
# here. The power sim judges the power row at the two corners that it runs
# in place of the row's own, so its status is ignored too and the generator
# reads its logs. About 25 minutes on 3 cores.
datasheet: layout
	rm -rf build/datasheet $(POWER_RUN)
	mkdir -p build/datasheet
	{ echo "commit $$(git rev-parse --short HEAD)"; \
	  echo "design $$(git log -1 --format=%h -- $(DATASHEET_SOURCES))"; \
	  echo "simulator $$(ngspice --version | grep -o -m 1 'ngspice-[0-9][0-9.]*')"; \
	  git status --porcelain -- $(DATASHEET_SOURCES); } > build/datasheet/commit.txt
	-signoff run signoff/lowpass.toml --only spec -j 3
	@values=build/signoff/lowpass/spec/values.csv; \
	[ -f $$values ] && [ $$(wc -l < $$values) -gt 1 ] || \
	  { echo "datasheet: the spec run left no values in $$values"; exit 1; }
	-signoff sim signoff/lowpass.toml power --corner ss_cold,ff_hot -j 2 --out $(POWER_RUN)
	signoff run signoff/ota.toml -j 3
	python3 -m model.plots datasheet build/signoff/lowpass/spec/model build/datasheet doc
	python3 -m model.datasheet build/datasheet/commit.txt build/signoff/lowpass $(POWER_RUN) \
	  build/signoff/ota build/datasheet/tones.csv doc/datasheet.rst README.md

# ----------------------------------------------------------------------------
# Working temperature
# ----------------------------------------------------------------------------

TEMPERATURES := 0,10,20,27,30,40,50,60,70

# signoff sim fails wherever the sweep misses a row, so its status is ignored.
# Its report is kept beside the runs, because signoff refuses an output folder
# holding other files. The generator records a run that the report names as
# failed as no result, and fails on any other run that left no figures. The
# old runs are removed first so that none can stand in. About two minutes on
# 2 cores, and 30 minutes more for a run that hangs until signoff's time-out.
temperature: layout
	rm -rf build/temperature build/temperature.log
	-signoff sim signoff/lowpass.toml ac thd60 thd15 --corner tt --at temp=$(TEMPERATURES) \
	  -j 2 --out build/temperature 2>&1 | tee build/temperature.log
	python3 -m model.temperature build/temperature/spec build/temperature.log $(TEMPERATURES) \
	  doc/temperature.png doc/datasheet.rst

# ----------------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------------

# Every configuration runs even after one fails, so that CI shows all verdicts.
check: layout
	@[ -n "$(CONFIGS)" ] || { echo "no configuration in signoff/"; exit 1; }; \
	status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no file)"; fi; \
	exit $$status
	python3 -m pytest -q tests

# ----------------------------------------------------------------------------
# Design-review diagnostics
# ----------------------------------------------------------------------------

review:
	bash review/run.sh

# About ten minutes on 8 cores, so it stays out of CI.
mismatch300:
	signoff sim signoff/lowpass.toml mismatch --corner tt --samples 300 -j 8 --out build/mismatch300

# The shortest benches and both THD benches at the supply and temperature
# crossings, on 3 cores unless JOBS says otherwise.
crossings: layout
	bash crossings/run.sh

clean:
	rm -rf build
