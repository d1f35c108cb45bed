# SECAL: the main job and the tests.
#   make              the main job: the `blocks` bench at tt - every leaf measured in transistors,
#                     the model locked around the real RTL with those figures, every row printed,
#                     met or missed; it fails only when a simulation fails
#   make unit         the measurement scripts' own tests (tests/test_*.py)
#   make test         the unit tests, the ring's layout, its own sign-off (signoff/ring.toml: DRC, LVS, extraction,
#                     ring_ceiling), the sign-off run of every bench at every corner (signoff run
#                     signoff/secal.toml), then the open items of signoff/pending and the benches'
#                     wall times; both verdicts are printed, and either failing fails the target
#   make layout       the ring's GDS (layout/ring.py -> build/layout/ring.gds), which every
#                     configuration extracts; make layout-png redraws docs/img/ring_layout.png
#   make loop         bench loop at one corner (CORNER=tt): the settling run and the step comparison
#   make transistor   bench transistor at one corner: the transistor run started in lock
#   make stress       bench stress at one corner: the band and vernier switches' voltages
#   make loop-cold    the whole transistor loop's cold start at one corner, outside CI (hours a
#                     corner): benches/secal.py cold in build/loop-cold/CORNER, schematic ring
#   make detector     the detector deck under mismatch at one corner
#   make logic        the RTL's own tests
#   make model        the model alone on its synthetic table (development)
#   make flow         the logic's OpenROAD flow and its checks (bench flow) in build/flow
#   make crossings    each block's shortest bench at the crossings (slow and cold, fast and hot at
#                     the low supply, passives against typical transistors), outside CI
CORNER ?= tt
CONFIG := signoff/secal.toml
# The sign-off run takes four benches at once: each command bench runs two ngspice processes,
# so four fill the machine's 8 cores. At six, bench loop's ring fit took 44 minutes instead of 26
# and the bench neared its time-out.
SIGNOFF_JOBS ?= 4
export TMPDIR := /tmp

.PHONY: all unit blocks loop transistor stress loop-cold detector logic model flow layout layout-png crossings test pending schedule clean
RING_GDS := build/layout/ring.gds

# The main job prints each row of the bench as signoff judges it. A missed row is a result, not a
# failure of the job: the job fails when the bench itself failed (a simulation failed, so the bench
# did not reach its last line, its wall time) or signoff could not run it.
all: layout
	@signoff sim $(CONFIG) blocks --corner $(CORNER); rc=$$?; \
	log=build/signoff/secal.sim.blocks/spec/blocks/$(CORNER)/command.log; \
	if [ $$rc -ne 0 ] && [ -f $$log ] && grep -q '^bench blocks wall time' $$log; then \
	  echo "main job: every simulation of bench blocks ran at $(CORNER); the rows marked missed above stand in signoff/pending"; \
	  exit 0; \
	fi; exit $$rc

blocks loop transistor stress detector: layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

loop-cold:
	python3 benches/secal.py cold --corner $(CORNER) --dir build/loop-cold

logic:
	python3 tests/run_logic.py

model:
	python3 model/run.py --synthetic --dir build/model-synthetic

flow:
	python3 flow/run.py

layout:
	python3 layout/ring.py --gds $(RING_GDS)

crossings: layout
	python3 benches/crossings.py

layout-png:
	python3 layout/ring.py --gds $(RING_GDS) --png docs/img/ring_layout.png

unit:
	python3 -m unittest discover -s tests -p 'test_*.py'

test: layout
	@rc=0; \
	$(MAKE) --no-print-directory unit || rc=1; \
	signoff run signoff/ring.toml || rc=1; \
	signoff run -j $(SIGNOFF_JOBS) $(CONFIG) || rc=1; \
	$(MAKE) --no-print-directory pending schedule; \
	exit $$rc

pending:
	@echo "--- signoff/pending: open items ---"
	@cat signoff/pending

schedule:
	@echo "--- wall time of each bench run (from the benches' own logs) ---"
	@python3 tests/schedule.py build/signoff/secal

clean:
	rm -rf build
