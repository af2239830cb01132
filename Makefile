# Sasra: the project's commands. `make lock` runs the transistor loop (the main job), `make test` the tests.
# Every simulation goes through the sign-off tool `signoff` (one bench at one corner with `signoff sim`);
# only the last line SIGNOFF PASS of `make signoff` is a sign-off.

SHELL := /bin/bash
CONFIG := signoff/sasra.toml
CORNERS := tt_0p70v_25c ss_0p665v_100c ff_0p735v_0c
N ?= 16
CORNER ?= tt_0p70v_25c
export TMPDIR := /tmp

.PHONY: help deps lock fast ring model test signoff check-args rtl-test py-test wireload crossings

help:
	@echo "make lock   [N=12..18] [CORNER=name]  the transistor loop (typical, N = 16 by default): figures and lock PNG"
	@echo "make fast   [N=12..18]                the same loop on behavioural blocks with the real logic"
	@echo "make ring   [CORNER=name]             ring tuning at 0 and 100 C: range, band overlap, tuning PNG at typical"
	@echo "make model  [N=12..18] [CORNER=name]  the phase-domain model on the whole logic: jitter budget, lock time, thermal ramp (typical, N = 16 by default; about 25 min)"
	@echo "make bringup [CORNER=name]            the C bring-up code through DPI on the model: reset to lock, a forced loss, relock (N = 16; about 5 min)"
	@echo "make datasheet RUN=\"...\"               doc/datasheet.md from the last whole sign-off run (build/signoff/sasra-nominal), naming it RUN"
	@echo "make test                             the project's tests (what .ci/run calls)"
	@echo "make signoff                          the whole sign-off: signoff run $(CONFIG)"
	@echo "make wireload [NOMINAL=folder]        the wire-load study (outside CI, about 200 min): doc/wireload.md"
	@echo "make crossings [CROSS_JOBS=3]         each block's shortest bench at the four crossings (outside CI): doc/crossings.md"
	@echo "corners: $(CORNERS)"

deps:
	@python3 -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

check-args: deps
	@case "$(N)" in 12|13|14|15|16|17|18) ;; \
	  *) echo "make: N=$(N) is not a divide ratio of Sasra: N is an integer from 12 to 18" >&2; exit 2;; esac
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "make: there is no corner '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2;; esac
	@command -v signoff >/dev/null || { echo "make: the sign-off tool 'signoff' is not on PATH; Sasra needs it" >&2; exit 2; }

# The loop bench (three decks side by side after the detector's mismatch runs and the model's step fits): a row
# not met ends signoff sim non-zero (signoff/pending says which); the plot is still copied, then that status returned.
lock: check-args
	@status=0; signoff sim $(CONFIG) loop --corner $(CORNER) --at ndiv=$(N) || status=$$?; \
	  png=$$(ls -t build/signoff/sasra-nominal.sim.loop/spec/loop/*/lock_transient.png 2>/dev/null | head -1); \
	  test -n "$$png" || { echo "make: the loop bench wrote no lock transient" >&2; exit 1; }; \
	  cp "$$png" doc/plots/lock_transient_$(CORNER)_n$(N).png && echo "lock transient: doc/plots/lock_transient_$(CORNER)_n$(N).png"; \
	  step=$$(ls -t build/signoff/sasra-nominal.sim.loop/spec/loop/*/step_response.png 2>/dev/null | head -1); \
	  if [ -n "$$step" ]; then cp "$$step" doc/plots/step_response_$(CORNER)_n$(N).png && echo "step response: doc/plots/step_response_$(CORNER)_n$(N).png"; \
	  else echo "make: the loop bench wrote no step response" >&2; status=1; fi; \
	  if [ $$status -ne 0 ]; then echo "make: signoff sim ended with status $$status: a row above is not met or not measured (signoff/pending says why)" >&2; fi; \
	  exit $$status

fast: check-args
	signoff sim $(CONFIG) loop_fast --corner $(CORNER) --at ndiv=$(N)

ring: check-args
	signoff sim $(CONFIG) ring --corner $(CORNER)
	@csv=$$(ls -t build/signoff/sasra-nominal.sim.ring/spec/ring/$(CORNER)*/*.csv 2>/dev/null | head -1); \
	  test -n "$$csv" || { echo "make: the ring bench wrote no table" >&2; exit 1; }; \
	  if [ "$(CORNER)" = tt_0p70v_25c ]; then python3 benches/plot_ring.py build/signoff/sasra-nominal.sim.ring/spec/ring doc/plots/ring_tuning_tt.png; fi

# The model bench runs the whole logic: the preset start (bandwidth, jitter, realigned-cycle peak), the cold
# start (lock_us) and the 1 ms thermal ramp (ramp_*), about 22 minutes of wall time at typical with two ngspice processes.
# A row not met ends signoff sim non-zero: the plot is still copied, then that status returned.
model: check-args
	@status=0; signoff sim $(CONFIG) model --corner $(CORNER) --at ndiv=$(N) || status=$$?; \
	  png=$$(ls -t build/signoff/sasra-nominal.sim.model/spec/model/*/phase_noise.png 2>/dev/null | head -1); \
	  test -n "$$png" || { echo "make: the model bench wrote no phase-noise plot" >&2; exit 1; }; \
	  cp "$$png" doc/plots/phase_noise_$(CORNER)_n$(N).png && echo "phase noise: doc/plots/phase_noise_$(CORNER)_n$(N).png"; \
	  if [ $$status -ne 0 ]; then echo "make: signoff sim ended with status $$status: a row above is not met or not measured (signoff/pending says why)" >&2; fi; \
	  exit $$status

# The C bring-up bench (rows bringup_lock and bringup_recover, N = 16 only): the model fitted at the corner,
# the product's logic sasra_top with the C code's bus master through d_cosim; the C code's reports go to the log.
.PHONY: bringup
bringup: check-args
	signoff sim $(CONFIG) bringup --corner $(CORNER) --at ndiv=16

# The datasheet's tables from the last whole sign-off run (`make signoff` or .ci/run); RUN names that run in it.
.PHONY: datasheet
datasheet:
	@test -n "$(RUN)" || { echo "make: name the sign-off run that the datasheet's figures come from: make datasheet RUN=\"...\"" >&2; exit 2; }
	python3 doc/datasheet.py build/signoff/sasra-nominal --run "$(RUN)"

rtl-test:
	@out=$$(bash tb/run.sh) || { echo "make: the RTL bench did not run" >&2; exit 1; }; \
	  echo "$$out"; echo "$$out" | tail -1 | grep -qx 'failures = 0' || { echo "make: the RTL bench has failures" >&2; exit 1; }

py-test:
	python3 -m pytest -q tests

test: deps rtl-test py-test

signoff:
	signoff run $(CONFIG)

# ---- The wire-load study (issue 7; outside CI) ---------------------------------------------------------------
# The two extra variants of the one configuration as whole sign-off runs (signoff run -D wire=double, then
# -D wire=bbpd_rmux, each in build/signoff/sasra-WIRE), then doc/wireload.md from their figures beside the
# nominal run's (build/signoff/sasra-nominal from `make signoff` or CI; NOMINAL=folder takes another run's).
# Each variant's run costs about what CI's sign-off does (98 minutes on the 8-core machine in CI's run of
# 2026-12-21): about 200 minutes in all. A variant's run that misses rows ends with status 1 and the study
# lists them; any other failure of a run (a configuration error, a crash) stops here.
NOMINAL ?= build/signoff/sasra-nominal
NOMINAL_LABEL ?= the nominal run in $(NOMINAL)
WIRE_VARIANTS := double bbpd_rmux

wireload: deps
	@test -f $(NOMINAL)/spec/values.csv || { echo "make: $(NOMINAL) holds no nominal run (make signoff, or NOMINAL=folder)" >&2; exit 2; }
	@rev=$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- blocks benches model rtl signoff || echo ' with uncommitted changes'); \
	  labels=(); runs=(--run "nominal=$(NOMINAL)"); \
	  for wire in $(WIRE_VARIANTS); do \
	    echo "== wire-load variant $$wire: signoff run $(CONFIG) -D wire=$$wire"; \
	    status=0; signoff run $(CONFIG) -D wire=$$wire -j $$(nproc) || status=$$?; \
	    if [ $$status -gt 1 ]; then echo "make: the $$wire run ended with status $$status" >&2; exit $$status; fi; \
	    labels+=(--label "$$wire=make wireload, signoff run -D wire=$$wire, $$(date -u +%Y-%m-%d), commit $$rev"); \
	    runs+=(--run "$$wire=build/signoff/sasra-$$wire"); \
	  done; \
	  python3 benches/wireload_report.py --config $(CONFIG) --out doc/wireload.md "$${runs[@]}" \
	    --label "nominal=$(NOMINAL_LABEL)" "$${labels[@]}"

# ---- The crossings (review DR-24; outside CI) -------------------------------------------------------------------
# Each block's shortest bench (outbuf, refbuf, ring, div, dac, bbpd) once at each crossing: ss at 0.665 V and
# 0 C, ff at 0.665 V and 100 C, ss with rscale and cscale 0.8, ff with 1.2; 24 signoff sim runs in CROSS_OUT, at
# most CROSS_JOBS ngspice processes at once (dac and bbpd run two each), then doc/crossings.md from them. A run
# already claimed in CROSS_OUT is not started again. A run that misses a row ends non-zero; the table says which.
# Measured (2026-12-22, one or two runs at a time beside other work): 48 minutes of wall time for the 24 runs one
# after another (a run: outbuf 5 s, refbuf 0.6 minutes, ring 2.3 to 4.9, div 1.5 to 1.9, dac 1.3 to 2.7, bbpd 3.8
# to 4.3); at CROSS_JOBS=3 about 25 minutes (an estimate, not a run).
CROSS_OUT ?= build/crossings
CROSS_JOBS ?= 3

crossings: deps
	@command -v signoff >/dev/null || { echo "make: the sign-off tool 'signoff' is not on PATH; Sasra needs it" >&2; exit 2; }
	@status=0; python3 benches/crossings.py run --out $(CROSS_OUT) --jobs $(CROSS_JOBS) || status=$$?; \
	  python3 benches/crossings.py report --out $(CROSS_OUT) --doc doc/crossings.md || exit $$?; \
	  if [ $$status -ne 0 ]; then echo "make: a crossing run ended non-zero: doc/crossings.md says which" >&2; fi; \
	  exit $$status
