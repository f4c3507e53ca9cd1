# SUSURRO-COLUMN

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl netlists column test pytest signoff crossings clean

all: rtl netlists

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -s sequencer -o $@ $<

# generated netlists, from their committed scripts
netlists:
	python3 cells/feedback_array.py
	python3 benches/column_deck.py
	python3 benches/weights_ic.py

# the whole column at typical: the 17-count transfer and its INL
column: all
	signoff sim signoff/column.toml column --corner typical

test: pytest signoff

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# each block's shortest bench at the corner crossings, outside CI
crossings: all
	python3 tools/crossings.py

clean:
	rm -rf build
