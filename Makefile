# LAWN build
PYTHON ?= python3
JOBS ?= $(shell nproc)

.PHONY: all tables decoder test signoff clean

all: decoder

tables:
	$(PYTHON) -m lawn.tables --out build/tables --jobs $(JOBS)

clean:
	rm -rf build
