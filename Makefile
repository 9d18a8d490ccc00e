PYTHON ?= python3
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
CONFIG := signoff/driqo.toml
KLAYOUT_RUN = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz

.DEFAULT_GOAL := test

include rtl/logic.mk

.PHONY: test signoff layout lock-full swaps plots pending flow datasheet

test: logic build/layout/div2.gds build/requirements.stamp
	$(PYTHON) -m pytest -q tests

# the pinned Python packages, installed once for each change of requirements.txt
build/requirements.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the whole sign-off: the logic images and the drawn divider, then both configurations
signoff: logic layout build/requirements.stamp
	signoff run signoff/div2.toml
	signoff run -j 12 $(CONFIG)

# the drawn divider and its extraction, read by both configurations (never committed)
layout: build/layout/div2.gds build/layout/div2.spice

build/layout/div2.gds: layout/div2.py
	mkdir -p build/layout
	$(KLAYOUT_RUN) -r layout/div2.py

# Magic's extraction with its gate stripes written back as the schematic's multi-finger devices
build/layout/div2.spice: build/layout/div2.gds layout/merge_fingers.py ip/div2.sp
	signoff extract -D extracted= --out build/layout/extract --to build/layout/extract signoff/div2.toml div2
	$(PYTHON) layout/merge_fingers.py build/layout/extract/div2.spice ip/div2.sp div2 $@

pending:
	@cat signoff/pending

# the logic through the stock OpenROAD flow, about 16 minutes on one core
flow:
	signoff sim $(CONFIG) flow --corner tt -j 1 --out build/work/flow

# whole transistor deck settling from its preset for 2 us, about 8 CPU hours at tt (14.3 CPU s a ns)
lock-full: logic
	signoff sim $(CONFIG) loop_full --corner tt

# the settling run with one stand-in replaced at a time
swaps: logic
	signoff sim $(CONFIG) loop_swaps --corner tt

# the lock plot reads the settling run of the last sign-off run at tt
LOCK_TRACE ?= build/signoff/driqo/spec/loop/tt/settle_trace.json

plots: layout
	$(PYTHON) benches/qvco_plot.py
	$(KLAYOUT_RUN) -r layout/plot.py -rd gds=build/layout/div2.gds -rd png=doc/plots/div2_layout.png
	$(PYTHON) benches/loop/plot_lock.py $(LOCK_TRACE) doc/plots/lock_transient.png \
	    "settling run at tt, 5240 MHz, oscillator and dividers fitted on transistors"

# the datasheet's specification table from a sign-off run's values; RUN names that run (commit and CI run)
DRIQO_VALUES ?= build/signoff/driqo/spec/values.csv
DIV2_VALUES ?= build/signoff/div2/spec/values.csv
RUN ?=

datasheet:
	$(PYTHON) doc/datasheet_table.py --run "$(RUN)" $(DRIQO_VALUES) $(DIV2_VALUES)
