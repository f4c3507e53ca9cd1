# SUSURRO-COLUMN

CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all rtl netlists column test pytest signoff levels crossings clean layout picture

all: rtl netlists layout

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

test: pytest signoff levels

pytest:
	python3 -m pytest -q tests

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the tester's levels at PAD against the column bench's, from the last column sign-off run
levels:
	python3 -m measure levels build/signoff/column

# each block's shortest bench at the corner crossings, outside CI
crossings: all
	python3 tools/crossings.py

# drawn layouts: every leaf and charge_amp to build/gds, EXTBlock added over the rppd bodies
PYTHON_EXE ?= /opt/eda/bin/python
LAYOUT_CELLS := ota feedback_array reset_switch boost_timing charge_amp

layout:
	mkdir -p build/layout build/gds
	rm -f $(LAYOUT_CELLS:%=build/gds/%.gds)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
		layout/charge_amp.tcl </dev/null >build/layout/magic.log 2>&1
	@if grep -i error build/layout/magic.log; then echo "layout: Magic reported errors, see build/layout/magic.log"; exit 1; fi
	@for cell in $(LAYOUT_CELLS); do \
		test -f build/gds/$$cell.gds || { echo "layout: build/gds/$$cell.gds was not written"; exit 1; }; \
	done
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/extblock.py build/gds/$$cell.gds || exit 1; \
	done

# the README's picture of the drawn charge amplifier
picture: layout
	python3 tools/layout_picture.py build/gds/charge_amp.gds doc/charge_amp_layout.png

clean:
	rm -rf build
