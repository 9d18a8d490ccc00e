PYTHON ?= python3
CONFIG := signoff/driqo.toml

.DEFAULT_GOAL := test

include rtl/logic.mk

.PHONY: test signoff lock-full swaps plots pending

test: logic
	$(PYTHON) -m pytest -q tests

signoff: logic
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# whole transistor deck settling from its preset, about CPU hours; its result is recorded in the README
lock-full: logic
	signoff sim $(CONFIG) loop_full --corner tt

# the settling run with one stand-in replaced at a time
swaps: logic
	signoff sim $(CONFIG) loop_swaps --corner tt

plots:
	$(PYTHON) benches/qvco_plot.py
	$(PYTHON) model/plot_lock.py build/signoff/driqo.sim.loop_full/spec/loop_full/tt/full_trace.json doc/plots/lock_transient.png
