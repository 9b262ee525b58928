SIGNOFF ?= signoff
CONFIG  ?= signoff/alrif.toml
BENCH   ?= function
CORNER  ?= tt
PYTHON  ?= python3

.PHONY: all function test bench signoff lock

all: function

# MAIN JOB
function:
	$(SIGNOFF) sim $(CONFIG) function --corner tt

test:
	$(PYTHON) -m pytest -q tests

# ONE BENCH AT ONE CORNER
bench:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff:
	$(SIGNOFF) run $(CONFIG)

# LOCKED LIMITS
lock:
	rsync -rl --exclude pending ../shared/lock/ .
