# beryl-lock: the receiver slice. `make help` lists the targets.
PY ?= python3
CORNER ?= tt

.PHONY: help bench
help:
	@echo "make bench B=NAME [CORNER=tt]   run benches/NAME.sp, a block's own deck, at one corner"

bench:
	@test -n "$(B)" || { echo "give B=NAME"; exit 2; }
	$(PY) -m beryl.bench benches/$(B).sp --corner $(CORNER)
