# SECAL: the main job and the tests.
#   make              the `blocks` bench at tt: every leaf measured in transistors, the model
#                     locked around the real RTL with those figures, the figures printed
#   make test         the sign-off run of every bench at every corner (signoff run), then the
#                     open items of signoff/pending
#   make loop         the whole transistor loop at one corner (CORNER=tt)
#   make detector     the detector deck under mismatch at one corner
#   make logic        the RTL's own tests
#   make model        the model alone on its synthetic table (development)
CORNER ?= tt
CONFIG := signoff/secal.toml
export TMPDIR := /tmp

.PHONY: all blocks loop detector logic model test pending clean

all: blocks

blocks loop detector:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

logic:
	python3 tests/run_logic.py

model:
	python3 model/run.py --synthetic --dir build/model-synthetic

test:
	signoff run $(CONFIG)
	@$(MAKE) --no-print-directory pending

pending:
	@echo "--- signoff/pending: open items ---"
	@cat signoff/pending

clean:
	rm -rf build
